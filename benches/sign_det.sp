Sign detector: flip point, resolution and window on the ring's and the shaper's pairs
.include circuits/ring.sp
.include circuits/ref_shaper.sp

* The inner node of a series stack has no DC path when both of its devices are off, and
* the operating point then fails at ff. A 10 GOhm shunt on every node gives it one.
.option rshunt=1e10 klu

.param band=11 vctrl=0.30 edge=30p
.param c0=0.75n c1=1.5n c2=2.25n c3=3n c4=3.75n c5=4.5n c6=5.25n c7=6n
.param c8=6.75n c9=7.5n c10=8.25n c11=9n c12=9.75n c13=10.5n c14=11.25n
.param r0=0.6n r1=1.35n r2=2.1n r3=2.85n r4=3.6n r5=4.35n r6=5.1n r7=5.85n
.param r8=6.6n r9=7.35n r10=8.1n r11=8.85n r12=9.6n r13=10.35n r14=11.1n

.subckt bench_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin=n asej={n*0.9e-15} adej={n*0.9e-15} psej={n*66n} pdej={n*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=p asej={p*0.9e-15} adej={p*0.9e-15} psej={p*66n} pdej={p*66n}
Cw y vss {0.15f*wire_scale}
.ends bench_inv

.subckt tap_load node vdd vss
Nn vss node vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Np vdd node vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Cw node vss {0.3f*wire_scale}
.ends tap_load

* SELECT DRIVER
* Two inverters give the window about 20 ps edges, as div16 gives win.
.subckt edge_driver in out vdd vss
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nlast_n out mid vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Nlast_p out mid vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n}
Cmid mid vss {0.15f*wire_scale}
Cout out vss {0.3f*wire_scale}
.ends edge_driver

* SYNCHRONISER INPUT
.subckt sync_input in vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n}
Np out in vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n}
Cout out vss {0.15f*wire_scale}
.ends sync_input

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vdet vdd_det 0 {vdd}
Vss vss 0 0
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Rlow vss low 1k
Vvctrl vctrl_source 0 {vctrl}
Rvctrl vctrl_source vctrl 1k
Vband0 band0_source 0 {vdd*(band-2*floor(band/2))}
Vband1 band1_source 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2_source 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3_source 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 band4_source 0 {vdd*floor(band/16)}
Rband0 band0_source band0 1k
Rband1 band1_source band1 1k
Rband2 band2_source band2 1k
Rband3 band3_source band3 1k
Rband4 band4_source band4 1k

* RING
* The ring runs free with injection off, so that moving the reference does not move it. The
* dummy leg keeps p3's load as it is in the injected cycle. Its taps carry the loads of the top.
Xbias vctrl low high high low low vbn vbp vbn_cp vbp_cp vdd vss bias
Xring ref_pfd_s ref_pfd_sb low high vbn vbp band0 band1 band2 band3 band4 p1 n1 p2 n2 p3 n3 vdd vss ring
Xload_p1 p1 vdd vss tap_load
Xload_n1 n1 vdd vss tap_load
Xload_p2 p2 vdd vss tap_load
Xload_n2 n2 vdd vss tap_load
Xdivider_p3 p3 fb_gate vdd vss bench_inv n=2 p=2 ; div16's fb gate
Xdivider_n3 n3 count_clock vdd vss bench_inv n=2 p=1 ; div16's clock inverter
.ic v(xring.p0)=0 v(xring.n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0

* REFERENCE PATH
* ref_in rises at r_k for window k and falls 0.25 ns later. The shaper taps the ring's bias
* lines, as on the top.
Vref ref_source 0 pwl(0 0
+ {r0-edge/2} 0 {r0+edge/2} {vdd} {r0+0.25n-edge/2} {vdd} {r0+0.25n+edge/2} 0
+ {r1-edge/2} 0 {r1+edge/2} {vdd} {r1+0.25n-edge/2} {vdd} {r1+0.25n+edge/2} 0
+ {r2-edge/2} 0 {r2+edge/2} {vdd} {r2+0.25n-edge/2} {vdd} {r2+0.25n+edge/2} 0
+ {r3-edge/2} 0 {r3+edge/2} {vdd} {r3+0.25n-edge/2} {vdd} {r3+0.25n+edge/2} 0
+ {r4-edge/2} 0 {r4+edge/2} {vdd} {r4+0.25n-edge/2} {vdd} {r4+0.25n+edge/2} 0
+ {r5-edge/2} 0 {r5+edge/2} {vdd} {r5+0.25n-edge/2} {vdd} {r5+0.25n+edge/2} 0
+ {r6-edge/2} 0 {r6+edge/2} {vdd} {r6+0.25n-edge/2} {vdd} {r6+0.25n+edge/2} 0
+ {r7-edge/2} 0 {r7+edge/2} {vdd} {r7+0.25n-edge/2} {vdd} {r7+0.25n+edge/2} 0
+ {r8-edge/2} 0 {r8+edge/2} {vdd} {r8+0.25n-edge/2} {vdd} {r8+0.25n+edge/2} 0
+ {r9-edge/2} 0 {r9+edge/2} {vdd} {r9+0.25n-edge/2} {vdd} {r9+0.25n+edge/2} 0
+ {r10-edge/2} 0 {r10+edge/2} {vdd} {r10+0.25n-edge/2} {vdd} {r10+0.25n+edge/2} 0
+ {r11-edge/2} 0 {r11+edge/2} {vdd} {r11+0.25n-edge/2} {vdd} {r11+0.25n+edge/2} 0
+ {r12-edge/2} 0 {r12+edge/2} {vdd} {r12+0.25n-edge/2} {vdd} {r12+0.25n+edge/2} 0
+ {r13-edge/2} 0 {r13+edge/2} {vdd} {r13+0.25n-edge/2} {vdd} {r13+0.25n+edge/2} 0
+ {r14-edge/2} 0 {r14+edge/2} {vdd} {r14+0.25n-edge/2} {vdd} {r14+0.25n+edge/2} 0)
Rref ref_source ref_in 50
Xbuffer ref_in ref_pfd ref_trim ref_clk vdd vss ref_buf
Xclock_pin ref_clk clock_pin vdd vss bench_inv n=10 p=10 ; about 1 fF of gate
Xtrim ref_trim low low low low low low high ref_t ref_tb vdd vss trim
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp band0 band1 band2 band3 band4 vdd vss ref_shaper
Xtrim_pfd ref_pfd low low low low low low high ref_pfd_t ref_pfd_tb vdd vss trim
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp band0 band1 band2 band3 band4 vdd vss ref_shaper

* INJECTION LOAD
* In the window the mux's injection legs hang on ref_inj while its ring inputs switch with
* it, as in lock. A second mux on a bias block of its own gives ref_inj that load, with the
* PFD's reference pair standing in for p3 and n3.
Xload_bias vctrl low high high low low load_vbn load_vbp load_vbn_cp load_vbp_cp vdd vss bias
Xload_mux ref_pfd_s ref_pfd_sb ref_inj ref_injb win winb load_p0 load_n0 load_vbn load_vbp vdd vss inj_mux
Xload_band_p0 load_p0 band0 band1 band2 band3 band4 vdd vss band_bank
Xload_band_n0 load_n0 band0 band1 band2 band3 band4 vdd vss band_bank

* WINDOW
* Window k is 125 ps wide and centred on c_k, a rising crossing of p3 and n3. It also
* selects the load mux.
Vwin win_source 0 pwl(0 0
+ {c0-62.5p-edge/2} 0 {c0-62.5p+edge/2} {vdd} {c0+62.5p-edge/2} {vdd} {c0+62.5p+edge/2} 0
+ {c1-62.5p-edge/2} 0 {c1-62.5p+edge/2} {vdd} {c1+62.5p-edge/2} {vdd} {c1+62.5p+edge/2} 0
+ {c2-62.5p-edge/2} 0 {c2-62.5p+edge/2} {vdd} {c2+62.5p-edge/2} {vdd} {c2+62.5p+edge/2} 0
+ {c3-62.5p-edge/2} 0 {c3-62.5p+edge/2} {vdd} {c3+62.5p-edge/2} {vdd} {c3+62.5p+edge/2} 0
+ {c4-62.5p-edge/2} 0 {c4-62.5p+edge/2} {vdd} {c4+62.5p-edge/2} {vdd} {c4+62.5p+edge/2} 0
+ {c5-62.5p-edge/2} 0 {c5-62.5p+edge/2} {vdd} {c5+62.5p-edge/2} {vdd} {c5+62.5p+edge/2} 0
+ {c6-62.5p-edge/2} 0 {c6-62.5p+edge/2} {vdd} {c6+62.5p-edge/2} {vdd} {c6+62.5p+edge/2} 0
+ {c7-62.5p-edge/2} 0 {c7-62.5p+edge/2} {vdd} {c7+62.5p-edge/2} {vdd} {c7+62.5p+edge/2} 0
+ {c8-62.5p-edge/2} 0 {c8-62.5p+edge/2} {vdd} {c8+62.5p-edge/2} {vdd} {c8+62.5p+edge/2} 0
+ {c9-62.5p-edge/2} 0 {c9-62.5p+edge/2} {vdd} {c9+62.5p-edge/2} {vdd} {c9+62.5p+edge/2} 0
+ {c10-62.5p-edge/2} 0 {c10-62.5p+edge/2} {vdd} {c10+62.5p-edge/2} {vdd} {c10+62.5p+edge/2} 0
+ {c11-62.5p-edge/2} 0 {c11-62.5p+edge/2} {vdd} {c11+62.5p-edge/2} {vdd} {c11+62.5p+edge/2} 0
+ {c12-62.5p-edge/2} 0 {c12-62.5p+edge/2} {vdd} {c12+62.5p-edge/2} {vdd} {c12+62.5p+edge/2} 0
+ {c13-62.5p-edge/2} 0 {c13-62.5p+edge/2} {vdd} {c13+62.5p-edge/2} {vdd} {c13+62.5p+edge/2} 0
+ {c14-62.5p-edge/2} 0 {c14-62.5p+edge/2} {vdd} {c14+62.5p-edge/2} {vdd} {c14+62.5p+edge/2} 0)
Vwinb winb_source 0 pwl(0 {vdd}
+ {c0-62.5p-edge/2} {vdd} {c0-62.5p+edge/2} 0 {c0+62.5p-edge/2} 0 {c0+62.5p+edge/2} {vdd}
+ {c1-62.5p-edge/2} {vdd} {c1-62.5p+edge/2} 0 {c1+62.5p-edge/2} 0 {c1+62.5p+edge/2} {vdd}
+ {c2-62.5p-edge/2} {vdd} {c2-62.5p+edge/2} 0 {c2+62.5p-edge/2} 0 {c2+62.5p+edge/2} {vdd}
+ {c3-62.5p-edge/2} {vdd} {c3-62.5p+edge/2} 0 {c3+62.5p-edge/2} 0 {c3+62.5p+edge/2} {vdd}
+ {c4-62.5p-edge/2} {vdd} {c4-62.5p+edge/2} 0 {c4+62.5p-edge/2} 0 {c4+62.5p+edge/2} {vdd}
+ {c5-62.5p-edge/2} {vdd} {c5-62.5p+edge/2} 0 {c5+62.5p-edge/2} 0 {c5+62.5p+edge/2} {vdd}
+ {c6-62.5p-edge/2} {vdd} {c6-62.5p+edge/2} 0 {c6+62.5p-edge/2} 0 {c6+62.5p+edge/2} {vdd}
+ {c7-62.5p-edge/2} {vdd} {c7-62.5p+edge/2} 0 {c7+62.5p-edge/2} 0 {c7+62.5p+edge/2} {vdd}
+ {c8-62.5p-edge/2} {vdd} {c8-62.5p+edge/2} 0 {c8+62.5p-edge/2} 0 {c8+62.5p+edge/2} {vdd}
+ {c9-62.5p-edge/2} {vdd} {c9-62.5p+edge/2} 0 {c9+62.5p-edge/2} 0 {c9+62.5p+edge/2} {vdd}
+ {c10-62.5p-edge/2} {vdd} {c10-62.5p+edge/2} 0 {c10+62.5p-edge/2} 0 {c10+62.5p+edge/2} {vdd}
+ {c11-62.5p-edge/2} {vdd} {c11-62.5p+edge/2} 0 {c11+62.5p-edge/2} 0 {c11+62.5p+edge/2} {vdd}
+ {c12-62.5p-edge/2} {vdd} {c12-62.5p+edge/2} 0 {c12+62.5p-edge/2} 0 {c12+62.5p+edge/2} {vdd}
+ {c13-62.5p-edge/2} {vdd} {c13-62.5p+edge/2} 0 {c13+62.5p-edge/2} 0 {c13+62.5p+edge/2} {vdd}
+ {c14-62.5p-edge/2} {vdd} {c14-62.5p+edge/2} 0 {c14+62.5p-edge/2} 0 {c14+62.5p+edge/2} {vdd})
Xwin_drive win_source win vdd vss edge_driver
Xwinb_drive winb_source winb vdd vss edge_driver
Cw_win win vss {0.15f*wire_scale*inject_wire_scale}
Cw_winb winb vss {0.15f*wire_scale*inject_wire_scale}

* DEVICE UNDER TEST
Xdet p3 n3 ref_inj ref_injb win early valid vdd_det vss sign_det
Xearly_sync early vdd vss sync_input
Xvalid_sync valid vdd vss sync_input

.control
* Loop state lives in the const plot, so every vector the runs keep is declared before the
* first analysis. Measures write to /dev/null so that only the figures are printed.
let periods = vector(2)
let band_code = 11
let failed = 0
let centres = vector(15)
let latencies = vector(15)
let sources = vector(15)
let pass = 0
let offsets = vector(15)
let targets = vector(15)
let right = vector(15)
let low = -1.2e-12
let high = 1.2e-12
let low_late = 0
let stage = 0
let run_index = 0
let value = 0
let shift = 0
let late = 0
let stop_flip = 0
let read_flip = 0
let stop = 0
let ring_ghz = 0
let ring_moved = 0
let job = 0

let targets[0] = 0
let targets[1] = 20e-12
let targets[2] = -20e-12
let targets[3] = 10e-12
let targets[4] = -10e-12
let targets[5] = 5e-12
let targets[6] = -5e-12
let targets[7] = 2e-12
let targets[8] = -2e-12
let targets[9] = 1e-12
let targets[10] = -1e-12
let targets[11] = 0.4e-12
let targets[12] = -0.4e-12
let targets[13] = 90e-12
let targets[14] = -90e-12

* BAND NEAREST 4 GHZ
* Bands 5 and 21 at 0.30 V, the ring's period taken as linear in the code.
while job lt 2
  let band_code = 5 + 16*job
  alterparam band = $&band_code
  reset
  tran 2p 1.6n 0 2p
  let ring_diff = v(p3) - v(n3)
  let first = -1
  let second = -1
  meas tran first when ring_diff=0 rise=1 from=0.6n > /dev/null
  meas tran second when ring_diff=0 rise=2 from=0.6n > /dev/null
  if (first gt 0) * (second gt 0)
    let value = second - first
  else
    let value = -1
  end
  destroy $curplot
  let periods[job] = value
  let job = job + 1
end
if (periods[0] gt 0) * (periods[1] gt periods[0])
  let band_code = floor(5 + 16*(250e-12 - periods[0])/(periods[1] - periods[0]) + 0.5)
  let band_code = max(min(band_code, 31), 0)
else
  let failed = failed + 1
  echo "no band found for 4 GHz"
end
alterparam band = $&band_code

* PLACEMENT
* Each window's ring crossing and the reference path's delay from ref_in to the crossing of
* ref_inj and ref_injb are read from a run with the nominal times, then once more with the
* reference placed. The second pass is needed because the load mux's window and the
* shaper's bias tap make both depend on where the reference lands. Both passes and the
* windows run stay at a 1 ps step. At 2 ps the 0.4 ps windows landed 0.08 ps elsewhere at
* ff, because the placement there still moves with the pass before it.
let k = 0
while k lt 15
  let centres[k] = 0.75e-9 + 0.75e-9*k
  let sources[k] = centres[k] - 150e-12
  let k = k + 1
end
let pass = 0
while pass lt 2
  reset
  tran 1p 11.85n 0 1p
  let ring_diff = v(p3) - v(n3)
  let ref_diff = v(ref_inj) - v(ref_injb)
  let k = 0
  while k lt 15
    let from = centres[k] - 125e-12
    let source = sources[k]
    let centre = -1
    let crossing = -1
    meas tran centre when ring_diff=0 rise=1 from=$&from > /dev/null
    meas tran crossing when ref_diff=0 rise=1 from=$&source > /dev/null
    let delay = crossing - source
    if (centre lt 0) + (crossing lt 0) + (delay gt 0.24e-9)
      let failed = failed + 1
      echo "placement failed at window $&k"
    end
    let centres[k] = centre
    let latencies[k] = delay
    let k = k + 1
  end
  let first = -1
  let second = -1
  meas tran first when ring_diff=0 rise=1 from=2n > /dev/null
  meas tran second when ring_diff=0 rise=2 from=2n > /dev/null
  if (first lt 0) + (second lt 0)
    let failed = failed + 1
  end
  let ring_ghz = 1e-9/(second - first)
  destroy $curplot

  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let value = centres[$index]
    alterparam c$index = $&value
    let value = centres[$index] + targets[$index] - latencies[$index]
    let sources[$index] = value
    alterparam r$index = $&value
  end
  let pass = pass + 1
end

* FLIP POINT
* Bisection on window 0 alone, at a 1 ps step, since at 2 ps the flip moved about 0.05 ps. The
* bracket ends (1.2 ps either side) are run first and must give opposite signs. Where both
* give the same sign, the bracket is extended to 8 ps on that side and its new end is run.
* The sign is read at the early port after the close.
let stop_flip = centres[0] + 200e-12
let read_flip = centres[0] + 190e-12
while (stage lt 4) * (run_index lt 16)
  let shift = (low + high)/2
  if stage eq 0
    let shift = low
  end
  if stage eq 1
    let shift = high
  end
  if stage eq 2
    let shift = high
    if low_late
      let shift = low
    end
  end
  let value = centres[0] + shift - latencies[0]
  alterparam r0 = $&value
  reset
  tran 1p $&stop_flip 0 1p
  let half = 0.5*v(vdd)[0]
  let early_flip = -1
  meas tran early_flip find v(early) at=$&read_flip > /dev/null
  if early_flip lt -0.5
    let failed = failed + 1
  end
  let late = early_flip gt half
  destroy $curplot
  let run_index = run_index + 1

  * bracket
  if stage eq 0
    let low_late = late
    let stage = 1
    continue
  end
  if stage eq 1
    let stage = 3
    if late eq low_late
      let stage = 2
      if late
        let high = low
        let low = -8e-12
      else
        let low = high
        let high = 8e-12
      end
    end
    if low_late * (1 - late)
      let stage = 4
      let failed = failed + 1
      echo "the flip point lies outside the bracket"
    end
    continue
  end
  if stage eq 2
    let stage = 3
    if late eq low_late
      let stage = 4
      let failed = failed + 1
      echo "the flip point lies outside the bracket"
    end
    continue
  end

  * halving, to a bracket under 0.04 ps
  if late
    let high = shift
  else
    let low = shift
  end
  if (high - low) lt 0.04e-12
    let stage = 4
  end
end
if stage lt 4
  let failed = failed + 1
  echo "the flip search ran out of runs"
end

* flip point read at the pairs' crossings, and at mid-supply beside it
let shift = (low + high)/2
let value = centres[0] + shift - latencies[0]
alterparam r0 = $&value
reset
tran 1p $&stop_flip 0 1p
let half = 0.5*v(vdd)[0]
let ring_diff = v(p3) - v(n3)
let ref_diff = v(ref_inj) - v(ref_injb)
let from = centres[0] - 125e-12
let ring_cross = -1
let ref_cross = -1
let p3_rise = -1
let n3_fall = -1
let ref_rise = -1
let refb_fall = -1
meas tran ring_cross when ring_diff=0 rise=1 from=$&from > /dev/null
meas tran ref_cross when ref_diff=0 rise=1 from=$&from > /dev/null
meas tran p3_rise when v(p3)=$&half rise=1 from=$&from > /dev/null
meas tran n3_fall when v(n3)=$&half fall=1 from=$&from > /dev/null
meas tran ref_rise when v(ref_inj)=$&half rise=1 from=$&from > /dev/null
meas tran refb_fall when v(ref_injb)=$&half fall=1 from=$&from > /dev/null
if (ring_cross lt 0) + (ref_cross lt 0) + (p3_rise lt 0) + (n3_fall lt 0) + (ref_rise lt 0) + (refb_fall lt 0)
  let failed = failed + 1
end
let offset_ps = (ref_cross - ring_cross)*1e12
let offset_mid_supply_ps = (ref_rise - p3_rise)*1e12
let ring_skew_ps = (p3_rise - n3_fall)*1e12
let ref_skew_ps = (ref_rise - refb_fall)*1e12

* edges from 10 to 90%
let level_low = 0.2*half
let level_high = 1.8*half
let p3_low = -1
let p3_high = -1
let n3_high = -1
let n3_low = -1
let ref_low = -1
let ref_high = -1
let refb_high = -1
let refb_low = -1
meas tran p3_low when v(p3)=$&level_low rise=1 from=$&from > /dev/null
meas tran p3_high when v(p3)=$&level_high rise=1 from=$&from > /dev/null
meas tran n3_high when v(n3)=$&level_high fall=1 from=$&from > /dev/null
meas tran n3_low when v(n3)=$&level_low fall=1 from=$&from > /dev/null
meas tran ref_low when v(ref_inj)=$&level_low rise=1 from=$&from > /dev/null
meas tran ref_high when v(ref_inj)=$&level_high rise=1 from=$&from > /dev/null
meas tran refb_high when v(ref_injb)=$&level_high fall=1 from=$&from > /dev/null
meas tran refb_low when v(ref_injb)=$&level_low fall=1 from=$&from > /dev/null
if (p3_low lt 0) + (p3_high lt 0) + (n3_high lt 0) + (n3_low lt 0) + (ref_low lt 0) + (ref_high lt 0) + (refb_high lt 0) + (refb_low lt 0)
  let failed = failed + 1
end
let p3_rise_edge_ps = (p3_high - p3_low)*1e12
let n3_fall_edge_ps = (n3_low - n3_high)*1e12
let ref_rise_edge_ps = (ref_high - ref_low)*1e12
let refb_fall_edge_ps = (refb_low - refb_high)*1e12
if failed eq 0
  echo "offset_ps = $&offset_ps"
  echo "offset_mid_supply_ps = $&offset_mid_supply_ps"
  echo "ring_skew_ps = $&ring_skew_ps"
  echo "ref_skew_ps = $&ref_skew_ps"
  echo "p3_rise_edge_ps = $&p3_rise_edge_ps"
  echo "n3_fall_edge_ps = $&n3_fall_edge_ps"
  echo "ref_rise_edge_ps = $&ref_rise_edge_ps"
  echo "refb_fall_edge_ps = $&refb_fall_edge_ps"
else
  echo "ERROR: flip search incomplete"
end
destroy $curplot

* WINDOWS
* Window 0 has the reference on the ring's crossing. Within 50 ps the window must see both
* edges, and the two misses at 90 ps must not be valid.
let value = centres[0] - latencies[0]
alterparam r0 = $&value
let stop = 12e-9
reset
tran 1p $&stop 0 1p
let half = 0.5*v(vdd)[0]
let ring_diff = v(p3) - v(n3)
let ref_diff = v(ref_inj) - v(ref_injb)
let early_right = 0
let valid_right = 0
let missing = 0
let k = 0
while k lt 15
  let ring_from = centres[k] - 125e-12
  let ref_from = centres[k] - 300e-12
  let after_close = centres[k] + 162.5e-12
  let before_next = centres[k] + 500e-12
  if k lt 14
    let before_next = centres[k+1] - 100e-12
  end
  let ring_edge = -1
  let ref_edge = -1
  let early_a = -1
  let early_b = -1
  let valid_a = -1
  let valid_b = -1
  meas tran ring_edge when ring_diff=0 rise=1 from=$&ring_from > /dev/null
  meas tran ref_edge when ref_diff=0 rise=1 from=$&ref_from > /dev/null
  meas tran early_a find v(early) at=$&after_close > /dev/null
  meas tran early_b find v(early) at=$&before_next > /dev/null
  meas tran valid_a find v(valid) at=$&after_close > /dev/null
  meas tran valid_b find v(valid) at=$&before_next > /dev/null
  if (ring_edge lt 0) + (ref_edge lt 0) + (early_a lt -0.5) + (early_b lt -0.5) + (valid_a lt -0.5) + (valid_b lt -0.5)
    let missing = missing + 1
    echo "window $&k not reached"
  end
  let offset = ref_edge - ring_edge
  let ring_moved = max(ring_moved, abs(ring_edge - centres[k]))
  let offsets[k] = offset
  let want_early = offset gt 0
  let want_valid = abs(offset) lt 50e-12
  let early_ok = ((early_a gt half) eq want_early) * ((early_b gt half) eq want_early)
  let valid_ok = ((valid_a gt half) eq want_valid) * ((valid_b gt half) eq want_valid)
  if want_valid
    let early_right = early_right + early_ok
  end
  let valid_right = valid_right + valid_ok
  let right[k] = early_ok * valid_ok
  let k = k + 1
end

* Least offset decided right on both signs, with every larger offset right too. Windows 1
* to 12 hold the pairs in falling order.
let resolution_ps = 1000
let k = 1
while k lt 13
  if right[k] * right[k+1]
    let resolution_ps = 1e12*max(abs(offsets[k]), abs(offsets[k+1]))
    let k = k + 2
  else
    let k = 13
  end
end
let smallest_offset_ps = 1e12*offsets[11]
let smallest_negative_ps = 1e12*offsets[12]

let level = 0.2*v(vdd)[0]
let from = centres[4] - 125e-12
meas tran edge_low when v(p3)=$&level rise=1 from=$&from > /dev/null
let level = 0.8*v(vdd)[0]
meas tran edge_high when v(p3)=$&level rise=1 from=$&from > /dev/null
let input_edge_ps = (edge_high - edge_low)*1e12
let supply_power = -v(vdd_det)*i(vdet)
let from = centres[1]
let to = centres[14]
meas tran power_w avg supply_power from=$&from to=$&to > /dev/null
let power_uw = power_w*1e6

if (missing eq 0) * (failed eq 0)
  echo "band = $&band_code"
  echo "ring_ghz = $&ring_ghz"
  echo "early_right = $&early_right"
  echo "valid_right = $&valid_right"
  echo "resolution_ps = $&resolution_ps"
  echo "smallest_offset_ps = $&smallest_offset_ps"
  echo "smallest_negative_ps = $&smallest_negative_ps"
  echo "input_edge_ps = $&input_edge_ps"
  echo "power_uw = $&power_uw"
  let ring_moved_ps = ring_moved*1e12
  echo "ring_moved_ps = $&ring_moved_ps"
else
  echo "ERROR: $&missing windows were not reached, $&failed runs failed"
end
.endc
.end
