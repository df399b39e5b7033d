Sign detector: flip point, resolution and window

* The inner node of a series stack has no DC path when both of its devices are off, and
* the operating point then fails at ff. A 10 GOhm shunt on every node gives it one.
.option rshunt=1e10

* RING-LIKE DRIVER
* Two inverters and a replica of the rest of the net give about 20 ps edges at tt.
.subckt edge_driver in out vdd vss
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nlast_n out mid vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nlast_p out mid vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nrest_n rest out vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Nrest_p rest out vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Cmid mid vss {0.15f*wire_scale}
Crest rest vss {0.15f*wire_scale}
Cout out vss {0.3f*wire_scale}
.ends edge_driver

* SYNCHRONISER INPUT
.subckt sync_input in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n}
Np out in vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n}
Cout out vss {0.15f*wire_scale}
.ends sync_input

* SUPPLIES
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}
Vss vss 0 0

* STIMULUS
* The ring runs at 4 GHz with a rising p edge at every multiple of 250 ps. A window
* is opened around the edge at 0.25 ns and then around every nanosecond. The reference
* edge sits at the offset listed for each window, and window 0 carries the offset
* "shift" for the search of the flip point.
.param shift=0 edge=20p
.param o1=20p o2=-20p o3=10p o4=-10p o5=5p o6=-5p o7=2p o8=-2p o9=1p o10=-1p o11=0.5p o12=-0.5p
.param o13=90p o14=-90p
Vp p_src 0 pulse(0 {vdd} {250p-edge/2} {edge} {edge} {125p-edge} 250p)
Vn n_src 0 pulse({vdd} 0 {250p-edge/2} {edge} {edge} {125p-edge} 250p)
Vsel sel_src 0 pwl(0 0
+ {0.1875n-edge/2} 0 {0.1875n+edge/2} {vdd} {0.3125n-edge/2} {vdd} {0.3125n+edge/2} 0
+ {0.9375n-edge/2} 0 {0.9375n+edge/2} {vdd} {1.0625n-edge/2} {vdd} {1.0625n+edge/2} 0
+ {1.9375n-edge/2} 0 r={0.9375n-edge/2})
Vref ref_src 0 pwl(0 0
+ {0.25n+shift-edge/2} 0 {0.25n+shift+edge/2} {vdd} {0.55n-edge/2} {vdd} {0.55n+edge/2} 0
+ {1n+o1-edge/2} 0 {1n+o1+edge/2} {vdd} {1.5n-edge/2} {vdd} {1.5n+edge/2} 0
+ {2n+o2-edge/2} 0 {2n+o2+edge/2} {vdd} {2.5n-edge/2} {vdd} {2.5n+edge/2} 0
+ {3n+o3-edge/2} 0 {3n+o3+edge/2} {vdd} {3.5n-edge/2} {vdd} {3.5n+edge/2} 0
+ {4n+o4-edge/2} 0 {4n+o4+edge/2} {vdd} {4.5n-edge/2} {vdd} {4.5n+edge/2} 0
+ {5n+o5-edge/2} 0 {5n+o5+edge/2} {vdd} {5.5n-edge/2} {vdd} {5.5n+edge/2} 0
+ {6n+o6-edge/2} 0 {6n+o6+edge/2} {vdd} {6.5n-edge/2} {vdd} {6.5n+edge/2} 0
+ {7n+o7-edge/2} 0 {7n+o7+edge/2} {vdd} {7.5n-edge/2} {vdd} {7.5n+edge/2} 0
+ {8n+o8-edge/2} 0 {8n+o8+edge/2} {vdd} {8.5n-edge/2} {vdd} {8.5n+edge/2} 0
+ {9n+o9-edge/2} 0 {9n+o9+edge/2} {vdd} {9.5n-edge/2} {vdd} {9.5n+edge/2} 0
+ {10n+o10-edge/2} 0 {10n+o10+edge/2} {vdd} {10.5n-edge/2} {vdd} {10.5n+edge/2} 0
+ {11n+o11-edge/2} 0 {11n+o11+edge/2} {vdd} {11.5n-edge/2} {vdd} {11.5n+edge/2} 0
+ {12n+o12-edge/2} 0 {12n+o12+edge/2} {vdd} {12.5n-edge/2} {vdd} {12.5n+edge/2} 0
+ {13n+o13-edge/2} 0 {13n+o13+edge/2} {vdd} {13.5n-edge/2} {vdd} {13.5n+edge/2} 0
+ {14n+o14-edge/2} 0 {14n+o14+edge/2} {vdd} {14.5n-edge/2} {vdd} {14.5n+edge/2} 0)
Vrefb refb_src 0 pwl(0 {vdd}
+ {0.25n+shift-edge/2} {vdd} {0.25n+shift+edge/2} 0 {0.55n-edge/2} 0 {0.55n+edge/2} {vdd}
+ {1n+o1-edge/2} {vdd} {1n+o1+edge/2} 0 {1.5n-edge/2} 0 {1.5n+edge/2} {vdd}
+ {2n+o2-edge/2} {vdd} {2n+o2+edge/2} 0 {2.5n-edge/2} 0 {2.5n+edge/2} {vdd}
+ {3n+o3-edge/2} {vdd} {3n+o3+edge/2} 0 {3.5n-edge/2} 0 {3.5n+edge/2} {vdd}
+ {4n+o4-edge/2} {vdd} {4n+o4+edge/2} 0 {4.5n-edge/2} 0 {4.5n+edge/2} {vdd}
+ {5n+o5-edge/2} {vdd} {5n+o5+edge/2} 0 {5.5n-edge/2} 0 {5.5n+edge/2} {vdd}
+ {6n+o6-edge/2} {vdd} {6n+o6+edge/2} 0 {6.5n-edge/2} 0 {6.5n+edge/2} {vdd}
+ {7n+o7-edge/2} {vdd} {7n+o7+edge/2} 0 {7.5n-edge/2} 0 {7.5n+edge/2} {vdd}
+ {8n+o8-edge/2} {vdd} {8n+o8+edge/2} 0 {8.5n-edge/2} 0 {8.5n+edge/2} {vdd}
+ {9n+o9-edge/2} {vdd} {9n+o9+edge/2} 0 {9.5n-edge/2} 0 {9.5n+edge/2} {vdd}
+ {10n+o10-edge/2} {vdd} {10n+o10+edge/2} 0 {10.5n-edge/2} 0 {10.5n+edge/2} {vdd}
+ {11n+o11-edge/2} {vdd} {11n+o11+edge/2} 0 {11.5n-edge/2} 0 {11.5n+edge/2} {vdd}
+ {12n+o12-edge/2} {vdd} {12n+o12+edge/2} 0 {12.5n-edge/2} 0 {12.5n+edge/2} {vdd}
+ {13n+o13-edge/2} {vdd} {13n+o13+edge/2} 0 {13.5n-edge/2} 0 {13.5n+edge/2} {vdd}
+ {14n+o14-edge/2} {vdd} {14n+o14+edge/2} 0 {14.5n-edge/2} 0 {14.5n+edge/2} {vdd})

* DEVICE UNDER TEST
Xp_drv p_src p vdd vss edge_driver
Xn_drv n_src n vdd vss edge_driver
Xref_drv ref_src ref vdd vss edge_driver
Xrefb_drv refb_src refb vdd vss edge_driver
Xsel_drv sel_src sel vdd vss edge_driver
Cw_sel sel vss {0.15f*wire_scale*inject_wire_scale}
Xdet p n ref refb sel early valid vdd_det vss sign_det
Xearly_sync early vdd vss sync_input
Xvalid_sync valid vdd vss sync_input

.control
* Loop state lives in shell variables because every run starts a new plot. Measures
* write to /dev/null so that only the figures are printed.
set low = -4e-12
set high = 4e-12
set done = 0

* FLIP POINT
* Bisection on window 0 alone, after checking that the bracket ends give opposite
* signs. The sign is read at the early port after the close.
foreach end $low $high
  alterparam shift = $end
  reset
  tran 1p 0.45n 0 1p
  let half = 0.5*v(vdd)[0]
  let early_end = -1
  meas tran early_end find v(early) at=0.44n > /dev/null
  if (early_end gt half) eq ($end gt 0)
    let done = $done + 1
    set done = "$&done"
  end
end
repeat 12
  let centre = ($low + $high)/2
  set centre = "$&centre"
  alterparam shift = $centre
  reset
  tran 1p 0.45n 0 1p
  let half = 0.5*v(vdd)[0]
  let early_flip = -1
  meas tran early_flip find v(early) at=0.44n > /dev/null
  if early_flip gt half
    set high = $centre
  else
    set low = $centre
  end
  if early_flip gt -0.5
    let done = $done + 1
    set done = "$&done"
  end
end
let centre = ($low + $high)/2
set centre = "$&centre"
alterparam shift = $centre
reset
tran 1p 0.45n 0 1p
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran p_flip when v(p)=$half rise=1 > /dev/null
meas tran ref_flip when v(ref)=$half rise=1 > /dev/null
let offset_ps = (ref_flip - p_flip)*1e12
if $done eq 14
  echo "offset_ps = $&offset_ps"
else
  echo "ERROR: flip search incomplete"
end

* WINDOWS
alterparam shift = 0
reset
tran 1p 15n 0 1p
let half = 0.5*v(vdd)[0]
set half = "$&half"

* Offsets are read at the detector's pins. Within 50 ps the window must see both
* edges, and the two misses at 90 ps must not be valid.
let early_right = 0
let valid_right = 0
let right = vector(14)
let offset = vector(14)
let missing = 0
let k = 0
while k lt 14
  let centre = (k + 1)*1n
  let p_from = centre - 125p
  let ref_from = centre - 400p
  let after_close = centre + 162.5p
  let before_next = centre + 962.5p
  let p_edge = -1
  let ref_edge = -1
  let early_a = -1
  let early_b = -1
  let valid_a = -1
  let valid_b = -1
  meas tran p_edge when v(p)=$half rise=1 td=$&p_from > /dev/null
  meas tran ref_edge when v(ref)=$half rise=1 td=$&ref_from > /dev/null
  meas tran early_a find v(early) at=$&after_close > /dev/null
  meas tran early_b find v(early) at=$&before_next > /dev/null
  meas tran valid_a find v(valid) at=$&after_close > /dev/null
  meas tran valid_b find v(valid) at=$&before_next > /dev/null
  if p_edge lt 0 or ref_edge lt 0 or early_a lt -0.5 or early_b lt -0.5 or valid_a lt -0.5 or valid_b lt -0.5
    let missing = missing + 1
  end
  let offset[k] = ref_edge - p_edge
  let want_early = offset[k] gt 0
  let want_valid = abs(offset[k]) lt 50p
  let early_ok = ((early_a gt half) eq want_early) and ((early_b gt half) eq want_early)
  let valid_ok = ((valid_a gt half) eq want_valid) and ((valid_b gt half) eq want_valid)
  if want_valid
    let early_right = early_right + early_ok
  end
  let valid_right = valid_right + valid_ok
  let right[k] = early_ok and valid_ok
  let k = k + 1
end

* Least offset decided right on both signs, with every larger offset right too.
* Windows 1 to 12 hold the pairs in falling order.
let resolution_ps = 1000
let k = 0
while k lt 12
  if right[k] and right[k+1]
    let resolution_ps = 1e12*max(abs(offset[k]), abs(offset[k+1]))
    let k = k + 2
  else
    let k = 12
  end
end

let level = 0.2*v(vdd)[0]
set level = "$&level"
meas tran edge_low when v(p)=$level rise=5 > /dev/null
let level = 0.8*v(vdd)[0]
set level = "$&level"
meas tran edge_high when v(p)=$level rise=5 > /dev/null
let input_edge_ps = (edge_high - edge_low)*1e12
let supply_power = -v(vdd_det)*i(vdet)
meas tran power_w avg supply_power from=1n to=14n > /dev/null
let power_uw = power_w*1e6

if missing eq 0
  echo "early_right = $&early_right"
  echo "valid_right = $&valid_right"
  echo "resolution_ps = $&resolution_ps"
  echo "input_edge_ps = $&input_edge_ps"
  echo "power_uw = $&power_uw"
else
  echo "ERROR: $&missing windows were not reached"
end
.endc
.end
