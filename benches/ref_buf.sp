Reference buffer branches at 250 MHz with both trims

.subckt bench_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin=n asej={n*0.9e-15} adej={n*0.9e-15} psej={n*66n} pdej={n*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=p asej={p*0.9e-15} adej={p*0.9e-15} psej={p*66n} pdej={p*66n}
.ends bench_inv

* PFD REFERENCE GATE
* NAND2 with its other input at vdd, then the inverter, as the pfd puts on its ref input.
.subckt bench_pfd_input a vdd vss
Nnand_a nand a stack vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_b stack vdd vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_pa nand a vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nnand_pb nand vdd vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Ninv_n y nand vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Ninv_p y nand vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Cw_y y vss {0.15f*wire_scale}
.ends bench_pfd_input

* SUPPLIES AND REFERENCE
* vdd_ref feeds only the buffer and the two trims, so its current is the power figure.
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 20p 30p 30p 1.97n 4n)
Rref ref_src ref_in 50

Xbuffer ref_in ref_pfd ref_trim ref_clk vdd_ref 0 ref_buf

* CONTROLLER CLOCK PIN
Xclock_pin ref_clk clock_pin vdd 0 bench_inv n=10 p=10 ; about 1 fF of gate

* TRIM AT CODE 64 WITH MUX LEG AND DETECTOR LOADS
Vtie_high tie_high_src 0 {vdd}
Rtie_high tie_high_src tie_high 1k
Rtie_low 0 tie_low 1k
Xtrim ref_trim tie_low tie_low tie_low tie_low tie_low tie_low tie_high ref_inj ref_injb vdd_ref 0 trim
Xmux_ref ref_inj mux_ref vdd 0 bench_inv n=4 p=4
Xmux_refb ref_injb mux_refb vdd 0 bench_inv n=4 p=4
Xdetector_ref ref_inj detector_ref vdd 0 bench_inv n=2 p=2
Xdetector_refb ref_injb detector_refb vdd 0 bench_inv n=2 p=2
Cw_mux_ref ref_inj 0 {0.15f*wire_scale*inject_wire_scale}
Cw_mux_refb ref_injb 0 {0.15f*wire_scale*inject_wire_scale}
Cw_detector_ref ref_inj 0 {0.15f*wire_scale*inject_wire_scale}
Cw_detector_refb ref_injb 0 {0.15f*wire_scale*inject_wire_scale}

* REPLICA TRIM AT CODE 64 WITH PFD GATE AND DUMMY
Xreplica ref_pfd tie_low tie_low tie_low tie_low tie_low tie_low tie_high pfd_ref pfd_refb vdd_ref 0 trim
Xpfd_ref pfd_ref vdd 0 bench_pfd_input
Xpfd_dummy pfd_refb vdd 0 bench_pfd_input

.control
tran 1p 8.3n
let half = v(vdd)[0]/2
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* BRANCH DELAYS ON THE SECOND CYCLE
let rise_pfd = -1
let rise_trim = -1
let rise_clk = -1
let fall_pfd = -1
let fall_trim = -1
let fall_clk = -1
meas tran rise_pfd trig v(ref_in) val=$&half rise=2 targ v(ref_pfd) val=$&half rise=2 > /dev/null
meas tran rise_trim trig v(ref_in) val=$&half rise=2 targ v(ref_trim) val=$&half rise=2 > /dev/null
meas tran rise_clk trig v(ref_in) val=$&half rise=2 targ v(ref_clk) val=$&half rise=2 > /dev/null
meas tran fall_pfd trig v(ref_in) val=$&half fall=2 targ v(ref_pfd) val=$&half fall=2 > /dev/null
meas tran fall_trim trig v(ref_in) val=$&half fall=2 targ v(ref_trim) val=$&half fall=2 > /dev/null
meas tran fall_clk trig v(ref_in) val=$&half fall=2 targ v(ref_clk) val=$&half fall=2 > /dev/null

* EDGES, 20 TO 80 PERCENT
let edge_pfd = -1
let edge_trim = -1
let edge_clk = -1
let drop_pfd = -1
let drop_trim = -1
let drop_clk = -1
meas tran edge_pfd trig v(ref_pfd) val=$&low rise=2 targ v(ref_pfd) val=$&high rise=2 > /dev/null
meas tran edge_trim trig v(ref_trim) val=$&low rise=2 targ v(ref_trim) val=$&high rise=2 > /dev/null
meas tran edge_clk trig v(ref_clk) val=$&low rise=2 targ v(ref_clk) val=$&high rise=2 > /dev/null
meas tran drop_pfd trig v(ref_pfd) val=$&high fall=2 targ v(ref_pfd) val=$&low fall=2 > /dev/null
meas tran drop_trim trig v(ref_trim) val=$&high fall=2 targ v(ref_trim) val=$&low fall=2 > /dev/null
meas tran drop_clk trig v(ref_clk) val=$&high fall=2 targ v(ref_clk) val=$&low fall=2 > /dev/null

* POWER OVER THE LAST FULL CYCLE
* The window ends in the last nanosecond, so a cut run fails here.
let supply = -v(vdd_ref)*i(vdd_ref)
let power = -1
meas tran power avg supply from=4.02n to=8.02n > /dev/null

* FIGURES
let rises = vector(3)
let falls = vector(3)
let edges = vector(6)
let rises[0] = rise_pfd
let rises[1] = rise_trim
let rises[2] = rise_clk
let falls[0] = fall_pfd
let falls[1] = fall_trim
let falls[2] = fall_clk
let edges[0] = edge_pfd
let edges[1] = edge_trim
let edges[2] = edge_clk
let edges[3] = drop_pfd
let edges[4] = drop_trim
let edges[5] = drop_clk
if (vecmin(rises) lt 0) or (vecmin(falls) lt 0) or (vecmin(edges) lt 0) or (power lt 0)
  echo "ref_buf: a measure failed, no figures"
else
  let skew_ps = max(vecmax(rises) - vecmin(rises), vecmax(falls) - vecmin(falls))*1e12
  let delay_ps = rise_trim*1e12
  let edge_ps = vecmax(edges)*1e12
  let power_uw = power*1e6
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "edge_ps = $&edge_ps"
  echo "power_uw = $&power_uw"
end
.endc
.end
