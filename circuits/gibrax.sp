.subckt gibrax ref_in clk_out b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 icp0 icp1 icp2 align inj_en pen fup fdn
+ preset en early valid div q0 q1 q2 q3 q4 q5 q6 q7 ref_clk vctrl vdd vss

* REFERENCE PATH
xref_buf ref_in ref_pfd ref_trim ref_clk vdd vss ref_buf
xtrim ref_trim t0 t1 t2 t3 t4 t5 t6 ref_t ref_tb vdd vss trim
xshape ref_t ref_tb ref_inj ref_injb vbn vbp b0 b1 b2 b3 b4 vdd vss ref_shaper
xtrim_pfd ref_pfd vss vss vss vss vss vss vdd ref_pfd_t ref_pfd_tb vdd vss trim
xshape_pfd ref_pfd_t ref_pfd_tb ref_pfd_s ref_pfd_sb vbn vbp b0 b1 b2 b3 b4 vdd vss ref_shaper

* The PFD's reference carries what the mux and the detector put on ref_inj, so
* that it keeps the same edge.
Nd_pfd_p vdd ref_pfd_s vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; mux injection leg and detector input
Nd_pfd_n vss ref_pfd_s vss vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; mux injection leg and detector input
Nd_pfdb_p vdd ref_pfd_sb vdd vdd pmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; as ref_pfd_s, and the pfd gate
Nd_pfdb_n vss ref_pfd_sb vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; as ref_pfd_s, and the pfd gate

* OSCILLATOR
xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd vss bias
xring ref_inj ref_injb sel selb vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd vss ring
xdiv16 p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd vss div16

* TRACKING LOOP
xpfd ref_pfd_s fb winb pen fup fdn up upb dn dnb vdd vss pfd
xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd vss cp
xsign_det p3 n3 ref_inj ref_injb win early valid vdd vss sign_det

* OUTPUT
xoutbuf p2 n2 clk_out vdd vss outbuf
.ends gibrax
