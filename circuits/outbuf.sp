.subckt outbuf inp inn out vdd vss

* INPUT INVERTERS
Ninp_n inp_inv inp vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: one tap unit on p2
Ninp_p inp_inv inp vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: one tap unit on p2
Ninn_n inn_inv inn vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: one tap unit on n2
Ninn_p inn_inv inn vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: one tap unit on n2

* CROSS-COUPLED PAIR
* The pair pulls inp_inv and inn_inv through mid-rail together, so the duty cycle
* follows the crossing of p2 and n2 and not the threshold of one inverter.
Nhold_a_n inp_inv inn_inv vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half the input stage, aligns without stalling it
Nhold_a_p inp_inv inn_inv vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half the input stage
Nhold_b_n inn_inv inp_inv vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half the input stage, aligns without stalling it
Nhold_b_p inn_inv inp_inv vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half the input stage

* OUTPUT STAGE
Nout_n out inp_inv vss vss nmos_lvt l=20n nfin=10 asej={10*0.9e-15} adej={10*0.9e-15} psej={10*66n} pdej={10*66n} ; 10 fins: 8 ps fall at ss into the 64-fin switch and 1 fF
Nout_p out inp_inv vdd vdd pmos_lvt l=20n nfin=12 asej={12*0.9e-15} adej={12*0.9e-15} psej={12*66n} pdej={12*66n} ; 12 fins: rise matched to the fall

* WIRES
Cw_inp_inv inp_inv vss {0.15f*wire_scale}
Cw_inn_inv inn_inv vss {0.15f*wire_scale}
Cw_out out vss {1f*wire_scale}
.ends outbuf
