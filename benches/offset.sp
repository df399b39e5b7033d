Gibrax loop offset: reference path, fb gate, pfd, cp and sign_det around a driven ring pair
* The model bench sets the codes (band_bit0..4, icp_bit0..2), vctrl_hold, the pair's start
* (pair_delay), the reference edges (ref_rise1, ref_rise2), the windows (open1, close1, open2,
* close2) and stop. The reference runs at 1 GHz, which the trim bench's repeat at code 64 covers.

.include circuits/ref_shaper.sp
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
Vref ref_src 0 pwl(0 0 {ref_rise1-15p} 0 {ref_rise1+15p} {vdd} {ref_rise1+485p} {vdd} {ref_rise1+515p} 0
+ {ref_rise2-15p} 0 {ref_rise2+15p} {vdd})
Rref ref_src ref_in 50

* WINDOWS
* div16 gives win and sel from the same retimed window, with about 25 ps edges.
Vwin win_src 0 pwl(0 0 {open1-12.5p} 0 {open1+12.5p} {vdd} {close1-12.5p} {vdd} {close1+12.5p} 0
+ {open2-12.5p} 0 {open2+12.5p} {vdd} {close2-12.5p} {vdd} {close2+12.5p} 0)
Vwinb winb_src 0 pwl(0 {vdd} {open1-12.5p} {vdd} {open1+12.5p} 0 {close1-12.5p} 0 {close1+12.5p} {vdd}
+ {open2-12.5p} {vdd} {open2+12.5p} 0 {close2-12.5p} 0 {close2+12.5p} {vdd})
Rwin win_src win 1k
Rsel win_src sel 1k
Rwinb winb_src winb 1k
Rselb winb_src selb 1k
Cw_win win 0 {0.15f*wire_scale*inject_wire_scale}
Cw_winb winb 0 {0.15f*wire_scale*inject_wire_scale}
Cw_sel sel 0 {0.15f*wire_scale*inject_wire_scale}
Cw_selb selb 0 {0.15f*wire_scale*inject_wire_scale}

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

* RING PAIR
* Two ring stages with their band banks turn a 4 GHz source pair into p3 and n3 with the
* ring's own edges. p3 follows pa.
Vpa pa_src 0 pulse(0 {vdd} {pair_delay} 20p 20p 105p 250p)
Vna na_src 0 pulse({vdd} 0 {pair_delay} 20p 20p 105p 250p)
Rpa pa_src pa 1k
Rna na_src na 1k
Xstage2 pa na p2 n2 vbn vbp vdd 0 ring_stage
Xstage3 p2 n2 p3 n3 vbn vbp vdd 0 ring_stage
Xband_p2 p2 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n2 n2 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_p3 p3 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n3 n3 b0 b1 b2 b3 b4 vdd 0 band_bank

* MUX AND ITS STAGE
Xmux p3 n3 ref_inj ref_injb sel selb p0 n0 vbn vbp vdd 0 inj_mux
Xstage1 n0 p0 p1 n1 vbn vbp vdd 0 ring_stage
Xband_p0 p0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n0 n0 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_p1 p1 b0 b1 b2 b3 b4 vdd 0 band_bank
Xband_n1 n1 b0 b1 b2 b3 b4 vdd 0 band_bank

* DIV16 ON P3 AND N3
* Copies of div16's fb gate on p3 and of its counter clock inverters on n3. The counter
* behind the clock is left out.
Nn_fb1 fb_b win fb_a 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Nn_fb2 fb_a p3 0 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Np_fb1 fb_b p3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Np_fb2 fb_b win vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Nn_fb3 fb fb_b 0 0 nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Np_fb3 fb fb_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as div16
Cw_fb_b fb_b 0 {0.15f*wire_scale}
Cw_fb fb 0 {0.15f*wire_scale*inject_wire_scale}
Xclock1 n3 count_clk_b vdd 0 load_inv n=2 p=1 ; as div16
Xclock2 count_clk_b count_clk vdd 0 load_inv n=6 p=6 ; as div16
Cw_count_clk_b count_clk_b 0 {0.15f*wire_scale}
Cw_count_clk count_clk 0 {0.15f*wire_scale}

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
wrdata offset.txt v(ref_in) v(ref_inj) v(ref_injb) v(ref_pfd_s) v(p3) v(n3) v(fb) v(win) v(vctrl) v(upb) v(dn) v(xdet.ring_req) v(xdet.ref_req) v(early) v(valid)
.endc
.end
