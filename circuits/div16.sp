.subckt div16 p3 n3 p1 n1 align inj_en sel selb win winb fb div q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* COUNTER CLOCK
* The counter is clocked from n3, so it steps on p3's falling edge, half a period away
* from the window. The first inverter loads n3 about as much as the fb gate loads p3.
Nn_clk1 count_clk_b n3 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: n3 load close to the fb gate's on p3
Np_clk1 count_clk_b n3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: n3 load close to the fb gate's on p3
Nn_clk2 count_clk count_clk_b vss vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; 6 fins: ten clock pins, 40 fins
Np_clk2 count_clk count_clk_b vdd vdd pmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; 6 fins: ten clock pins, 40 fins

* CLEAR
Nn_clr1 clear_b align vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: light load on the controller
Np_clr1 clear_b align vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: light load on the controller
Nn_clr2 clear clear_b vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; 3 fins: ten flops, 20 fins
Np_clr2 clear clear_b vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; 3 fins: ten flops, 20 fins

* JOHNSON COUNTER
X0 bitb7 count_clk clear bit0 vdd vss tspc_ff
X1 bit0 count_clk clear bit1 vdd vss tspc_ff
X2 bit1 count_clk clear bit2 vdd vss tspc_ff
X3 bit2 count_clk clear bit3 vdd vss tspc_ff
X4 bit3 count_clk clear bit4 vdd vss tspc_ff
X5 bit4 count_clk clear bit5 vdd vss tspc_ff
X6 bit5 count_clk clear bit6 vdd vss tspc_ff
X7 bit6 count_clk clear bit7 vdd vss tspc_ff

* STATE OUTPUTS
Nn_qb0 bitb0 bit0 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: one 2+2 inverter
Np_qb0 bitb0 bit0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: one 2+2 inverter
Nn_q0 q0 bitb0 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire
Np_q0 q0 bitb0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire
Nn_qb1 bitb1 bit1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb1 bitb1 bit1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q1 q1 bitb1 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q1 q1 bitb1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb2 bitb2 bit2 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb2 bitb2 bit2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q2 q2 bitb2 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q2 q2 bitb2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb3 bitb3 bit3 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb3 bitb3 bit3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q3 q3 bitb3 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q3 q3 bitb3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb4 bitb4 bit4 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb4 bitb4 bit4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q4 q4 bitb4 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q4 q4 bitb4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb5 bitb5 bit5 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb5 bitb5 bit5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q5 q5 bitb5 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q5 q5 bitb5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb6 bitb6 bit6 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_qb0
Np_qb6 bitb6 bit6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_qb0
Nn_q6 q6 bitb6 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q6 q6 bitb6 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_qb7 bitb7 bit7 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: two outputs, the count feedback and the decode
Np_qb7 bitb7 bit7 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: two outputs, the count feedback and the decode
Nn_q7 q7 bitb7 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_q0
Np_q7 q7 bitb7 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_q0
Nn_div div bitb7 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF controller clock input and wire
Np_div div bitb7 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF controller clock input and wire

* DECODE
* State 15 (00000001) is the last one before the count wraps.
Np_dec1 decode_a bit6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: three quarters of a period to settle
Np_dec2 decode bitb7 decode_a vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, in series
Nn_dec1 decode bit6 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: decode has time to spare
Nn_dec2 decode bitb7 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: decode has time to spare
Nn_inj inj_en_b inj_en vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: static level
Np_inj inj_en_b inj_en vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: static level
Np_dsel1 decode_sel_a bit6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: three quarters of a period to settle
Np_dsel2 decode_sel_b bitb7 decode_sel_a vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, in series
Np_dsel3 decode_sel inj_en_b decode_sel_b vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, in series
Nn_dsel1 decode_sel bit6 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: decode has time to spare
Nn_dsel2 decode_sel bitb7 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: decode has time to spare
Nn_dsel3 decode_sel inj_en_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: decode has time to spare

* RETIMING CLOCK
* The spare inverter on p1 matches the clock inverter on n1.
Nn_rck1 retime_clk_b n1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: small share of the n1 budget
Np_rck1 retime_clk_b n1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: small share of the n1 budget
Nn_rck2 retime_clk retime_clk_b vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: two clock pins, 10 fins
Np_rck2 retime_clk retime_clk_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: two clock pins, 10 fins
Nn_p1d p1_dummy p1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: as Nn_rck1
Np_p1d p1_dummy p1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: as Np_rck1

* RETIMING
* inj_en reaches Xrs asynchronously, which costs at most one window of sel.
Xrw decode retime_clk clear enable_win vdd vss tspc_ff
Xrs decode_sel retime_clk clear enable_sel vdd vss tspc_ff
Nn_ewb enable_win_b enable_win vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: half a period before it is used
Np_ewb enable_win_b enable_win vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: half a period before it is used
Nn_esb enable_sel_b enable_sel vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: half a period before it is used
Np_esb enable_sel_b enable_sel vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: half a period before it is used

* WINDOW GATES
* p1 and n1 switch these gates directly, on the device next to the rail, which keeps their
* load nearly the same in the selected cycle. The enables only change while p1 is low.
Nn_winb1 winb enable_win winb_a vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: opening edge into 4+4 fins and wire
Nn_winb2 winb_a p1 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, in series, within the p1 budget
Np_winb1 winb p1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: a faster close cuts into the pfd's close margin
Np_winb2 winb enable_win vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: enable side, no ring load
Np_win1 win_a n1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, in series, within the n1 budget
Np_win2 win enable_win_b win_a vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: opening edge into 4+4 fins and wire
Nn_win1 win n1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: win also ends fb, so it closes with winb
Nn_win2 win enable_win_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: enable side, no ring load
Nn_selb1 selb enable_sel selb_a vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_winb1
Nn_selb2 selb_a p1 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Nn_winb2
Np_selb1 selb p1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: closing edge into the mux's 14 select fins
Np_selb2 selb enable_sel vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Np_winb2
Np_sel1 sel_a n1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_win1
Np_sel2 sel enable_sel_b sel_a vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, as Np_win2
Nn_sel1 sel n1 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: closing edge into the mux's 14 select fins
Nn_sel2 sel enable_sel_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin, as Nn_win2
Nn_winb_load winb_dummy winb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: winb loaded like selb
Np_winb_load winb_dummy winb vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: winb loaded like selb

* FB GATE
* The pfd copies this gate on its reference input, so its sizes are fixed. p3 is on the
* NMOS next to vss.
Nn_fb1 fb_b win fb_a vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed
Nn_fb2 fb_a p3 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed
Np_fb1 fb_b p3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed
Np_fb2 fb_b win vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed
Nn_fb3 fb fb_b vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed
Np_fb3 fb fb_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins, fixed

* WIRE
Cw_count_clk_b count_clk_b vss {0.15f*wire_scale}
Cw_count_clk count_clk vss {0.15f*wire_scale}
Cw_clear_b clear_b vss {0.15f*wire_scale}
Cw_clear clear vss {0.15f*wire_scale}
Cw_bitb0 bitb0 vss {0.15f*wire_scale}
Cw_bitb1 bitb1 vss {0.15f*wire_scale}
Cw_bitb2 bitb2 vss {0.15f*wire_scale}
Cw_bitb3 bitb3 vss {0.15f*wire_scale}
Cw_bitb4 bitb4 vss {0.15f*wire_scale}
Cw_bitb5 bitb5 vss {0.15f*wire_scale}
Cw_bitb6 bitb6 vss {0.15f*wire_scale}
Cw_bitb7 bitb7 vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_q5 q5 vss {0.15f*wire_scale}
Cw_q6 q6 vss {0.15f*wire_scale}
Cw_q7 q7 vss {0.15f*wire_scale}
Cw_div div vss {0.15f*wire_scale}
Cw_decode decode vss {0.15f*wire_scale}
Cw_inj_en_b inj_en_b vss {0.15f*wire_scale}
Cw_decode_sel decode_sel vss {0.15f*wire_scale}
Cw_retime_clk_b retime_clk_b vss {0.15f*wire_scale}
Cw_retime_clk retime_clk vss {0.15f*wire_scale}
Cw_p1_dummy p1_dummy vss {0.15f*wire_scale}
Cw_enable_win_b enable_win_b vss {0.15f*wire_scale}
Cw_enable_sel_b enable_sel_b vss {0.15f*wire_scale}
Cw_winb_dummy winb_dummy vss {0.15f*wire_scale}
Cw_fb_b fb_b vss {0.15f*wire_scale}
Cw_win win vss {0.15f*wire_scale*inject_wire_scale}
Cw_winb winb vss {0.15f*wire_scale*inject_wire_scale}
Cw_sel sel vss {0.15f*wire_scale*inject_wire_scale}
Cw_selb selb vss {0.15f*wire_scale*inject_wire_scale}
Cw_fb fb vss {0.15f*wire_scale*inject_wire_scale}
.ends div16
