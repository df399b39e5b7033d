.subckt tspc_ff d clk clr q vdd vss

* INPUT STAGE
Npd1 xa d vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: x has the low half cycle to settle
Npc1 x clk xa vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, in series with Npd1
Nnd1 x d vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: x drives one gate

* PRECHARGE STAGE
Npr2 ya clr vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: no precharge while cleared
Npc2 y clk ya vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: precharge has the low half cycle
Nnx2 y x yb vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: y must fall ahead of the output stage
Nnc2 yb clk vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, in series with Nnx2
Nnr2 y clr vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: holds y low while cleared

* OUTPUT STAGE
* A rising clock that leaves z high still pulls it toward vdd/2 until y has fallen,
* so z stays inside the cell and only the inverted q is used.
Npy3 z y vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: z drives one inverter
Nnc3 z clk za vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: weaker than the y pull-down, keeps the dip short
Nny3 za y vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, in series with Nnc3
Npq q z vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: next stage, one inverter and a decode gate
Nnq q z vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin

* WIRE
Cw_x x vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_z z vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}

* START STATE
* z floats while the clock is low, and with ten such nodes ngspice finds no operating
* point. Every flop therefore starts cleared unless the deck sets z itself.
.ic v(z)={vdd}
.ends tspc_ff
