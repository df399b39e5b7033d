Gibrax loop offset: reference path, ring, div16, pfd, cp and sign_det at held codes and vctrl
* The model bench sets the codes, vctrl_hold, the reference edge (ref_rise) and stop.

.include circuits/ref_shaper.sp
.include circuits/ring.sp
.include circuits/div16.sp
.option rshunt=1e10
.csparam stop_time={stop}

.subckt load_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=20n nfin=n asej={n*0.9e-15} adej={n*0.9e-15} psej={n*66n} pdej={n*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=p asej={p*0.9e-15} adej={p*0.9e-15} psej={p*66n} pdej={p*66n}
.ends load_inv

* SUPPLY
Vdd vdd 0 {vdd}

* CODES
Ven en_src 0 {vdd}
Ren en_src en 1k
Rpreset 0 preset 1k
Vpen pen_src 0 {vdd}
Rpen pen_src pen 1k
Rfup 0 fup 1k
Rfdn 0 fdn 1k
Ralign 0 align 1k
Vinj inj_src 0 {vdd}
Rinj inj_src inj_en 1k
Vb0 b0_src 0 {band_bit0*vdd}
Vb1 b1_src 0 {band_bit1*vdd}
Vb2 b2_src 0 {band_bit2*vdd}
Vb3 b3_src 0 {band_bit3*vdd}
Vb4 b4_src 0 {band_bit4*vdd}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Vicp0 icp0_src 0 {icp_bit0*vdd}
Vicp1 icp1_src 0 {icp_bit1*vdd}
Vicp2 icp2_src 0 {icp_bit2*vdd}
Ricp0 icp0_src icp0 1k
Ricp1 icp1_src icp1 1k
Ricp2 icp2_src icp2 1k
Vtie_high tie_high_src 0 {vdd}
Rtie_high tie_high_src tie_high 1k
Rtie_low 0 tie_low 1k

* REFERENCE
* One rising edge, from rest at the operating point.
Vref ref_src 0 pwl(0 0 {ref_rise-15p} 0 {ref_rise+15p} {vdd})
Rref ref_src ref_in 50

* BIAS
Vhold hold 0 {vctrl_hold}
Rhold hold vctrl 1e15
.ic v(vctrl)={vctrl_hold}
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias

* REFERENCE PATH
* As in the top: the mux path through the trim at code 64, the PFD path through its code-64 replica,
* each with its shaper, and the dummies that give ref_pfd_s the load of ref_inj.
Xref_buf ref_in ref_pfd ref_trim ref_clk vdd 0 ref_buf
Xclock_pin ref_clk clock_pin vdd 0 load_inv n=10 p=10 ; about 1 fF of controller clock pin
Xtrim ref_trim tie_low tie_low tie_low tie_low tie_low tie_low tie_high ref_t ref_tb vdd 0 trim
Xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Xtrim_pfd ref_pfd 0 0 0 0 0 0 vdd ref_pfd_t ref_pfd_tb vdd 0 trim
Xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd 0 ref_shaper
Nd_pfd_p vdd ref_pfd_s vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as in the top
Nd_pfd_n 0 ref_pfd_s 0 0 nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as in the top
Nd_pfdb_p vdd ref_pfd_sb vdd vdd pmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; as in the top
Nd_pfdb_n 0 ref_pfd_sb 0 0 nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as in the top

* RING
* Every ring node starts at a rail, with the travelling edge in stage 1 and p3 high, so that
* div16's counter clock starts low.
Xring ref_inj ref_injb sel selb vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd 0 ring
.ic v(xring.p0)=0 v(xring.n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0

* OUTPUT
* The output buffer and its load set the ring pair's skew at p3 and n3 as in the top.
Xoutbuf p2 n2 clk_out vdd 0 outbuf
Nsample sample clk_out sample 0 nmos_lvt l=20n nfin=64 asej={64*0.9e-15} adej={64*0.9e-15} psej={64*66n} pdej={64*66n} ; converter sampling switch
Rsample sample sample_bias 50
Vsample sample_bias 0 0.35

* DIV16
* The counter starts in state 13 (bits 5 to 7 set), so its window opens on the third rising
* edge of p3. A window on the second edge reads the balance about 0.1 ps off, while the ring
* is still settling from its start.
Xdiv p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 div16
.ic v(xdiv.x0.z)={vdd} v(xdiv.x1.z)={vdd} v(xdiv.x2.z)={vdd} v(xdiv.x3.z)={vdd}
.ic v(xdiv.x4.z)={vdd} v(xdiv.x5.z)=0 v(xdiv.x6.z)=0 v(xdiv.x7.z)=0

* DETECTORS AND PUMP
Xpfd ref_pfd_s fb winb pen fup fdn up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp
Xdet p3 n3 ref_inj ref_injb win early valid vdd 0 sign_det

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop_time 0 1p
let at = stop_time - 2e-12
meas tran reached find v(vctrl) at=$&at
wrdata offset.txt v(ref_in) v(ref_inj) v(ref_injb) v(ref_pfd_s) v(p3) v(n3) v(fb) v(win) v(winb) v(vctrl) v(upb) v(dn) v(xpfd.open) v(xpfd.up_setb) v(xpfd.dn_setb) v(xdet.ring_req) v(xdet.ref_req) v(early) v(valid)
.endc
.end
