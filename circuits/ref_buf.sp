.subckt ref_buf ref_in ref_pfd ref_trim ref_clk vdd vss
* INPUT
Ninput_n ref_bar ref_in vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: fan-out of 2.3 into the branches
Ninput_p ref_bar ref_in vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: fan-out of 2.3 into the branches

* BRANCHES
Npfd_n ref_pfd ref_bar vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 5 ps edge into a trim input
Npfd_p ref_pfd ref_bar vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 5 ps edge into a trim input
Ntrim_n ref_trim ref_bar vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; same as the pfd branch
Ntrim_p ref_trim ref_bar vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; same as the pfd branch
Nclk_n ref_clk ref_bar vss vss nmos_lvt l=20n nfin=5 asej={5*0.9e-15} adej={5*0.9e-15} psej={5*66n} pdej={5*66n} ; 5 fins: delay of the trim branches into about 1 fF
Nclk_p ref_clk ref_bar vdd vdd pmos_lvt l=20n nfin=5 asej={5*0.9e-15} adej={5*0.9e-15} psej={5*66n} pdej={5*66n} ; 5 fins: delay of the trim branches into about 1 fF

* WIRES
Cw_ref_in ref_in vss {1f*wire_scale}
Cw_ref_bar ref_bar vss {0.15f*wire_scale}
Cw_ref_pfd ref_pfd vss {0.15f*wire_scale}
Cw_ref_trim ref_trim vss {0.15f*wire_scale}
Cw_ref_clk ref_clk vss {0.15f*wire_scale}
.ends ref_buf
