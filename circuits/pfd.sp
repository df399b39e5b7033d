.subckt pfd ref fb selb pen fup fdn up upb dn dnb vdd vss

* REPLICA OF THE DIVIDER FB GATE
* ref passes the same NAND2 and inverter as fb does in the divider, with ref on the n device next
* to vss where the divider has p3, so both set gates see the same edge. The stack midpoint carries
* no wire load because the divider gate has none there.
Nref_nand_na ref_nand vdd ref_mid vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; window input tied high
Nref_nand_nb ref_mid ref vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of the divider gate
Nref_nand_pa ref_nand ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of the divider gate
Nref_nand_pb ref_nand vdd vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; off, kept for its drain load
Nref_inv_n ref_gated ref_nand vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of the fb inverter
Nref_inv_p ref_gated ref_nand vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; copy of the fb inverter

* WINDOW AND ENABLE
Nwin_n win selb vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; feeds the step gates only
Nwin_p win selb vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; feeds the step gates only
Npen_b_n pen_b pen vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static level
Npen_b_p pen_b pen vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static level
Nopen_na open selb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; ends both pulses when the window closes
Nopen_nb open pen_b vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; static level
Nopen_pa open_mid pen_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; static level
Nopen_pb open selb open_mid vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; opens the set gates 15 ps after selb falls

* UP FLOP
* The arm node charges whenever the clock is low and is cleared only by reset, so a flop is ready
* as soon as the window opens. The window gates the set NAND instead of holding the flop in reset.
Nup_arm_p up_arm ref_gated vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; re-arms in the low half of ref
Nup_arm_n up_arm rst_late vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; clears the arm within the reset pulse
Nup_set_na up_setb ref_gated up_set_m1 vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; three in series into the merge and reset gates
Nup_set_nb up_set_m1 up_arm up_set_m2 vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; three in series
Nup_set_nc up_set_m2 open vss vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; three in series
Nup_set_pa up_setb ref_gated vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; set node release
Nup_set_pb up_setb up_arm vdd vdd pmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; 6 fins: fast release of the loaded set node keeps reset under 40 ps at ss
Nup_set_pc up_setb open vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; ends the pulse at window close

* DN FLOP
Ndn_arm_p dn_arm fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as up side
Ndn_arm_n dn_arm rst_late vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as up side
Ndn_set_na dn_setb fb dn_set_m1 vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as up side
Ndn_set_nb dn_set_m1 dn_arm dn_set_m2 vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as up side
Ndn_set_nc dn_set_m2 open vss vss nmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as up side
Ndn_set_pa dn_setb fb vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as up side
Ndn_set_pb dn_setb dn_arm vdd vdd pmos_lvt l=20n nfin=6 asej={6*0.9e-15} adej={6*0.9e-15} psej={6*66n} pdej={6*66n} ; as up side
Ndn_set_pc dn_setb open vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; as up side

* RESET
* The pull-up is split into two stacks of opposite order, so reset comes equally fast whichever
* flop sets last.
Nrst_pa rst_mid_a up_setb vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; fast reset edge
Nrst_pb rst dn_setb rst_mid_a vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; fast reset edge
Nrst_pc rst_mid_b dn_setb vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; fast reset edge
Nrst_pd rst up_setb rst_mid_b vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; fast reset edge
Nrst_na rst up_setb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; release is not timing critical
Nrst_nb rst dn_setb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; release is not timing critical

* RESET DELAY
* Two inverters hold reset back by about 8 ps, so the shortest pulses reach full swing. Without
* them the charge of a pulse grows faster than its width near zero offset. The pulse length is
* tuned with the set node pull-ups instead. It spreads 1.8 times from ff to ss, so tt sits near
* 28 ps to keep every corner within 20 to 40 ps.
Nrst_delay1_n rst_b rst vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; part of the 28 ps minimum pulse at tt
Nrst_delay1_p rst_b rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; part of the 28 ps minimum pulse at tt
Nrst_delay2_n rst_late rst_b vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; drives both arm clears
Nrst_delay2_p rst_late rst_b vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; drives both arm clears

* FREQUENCY STEPS
Nfup_na fup_winb fup fup_mid vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static level, edges follow the window
Nfup_nb fup_mid win vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; window edge
Nfup_pa fup_winb fup vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; static level
Nfup_pb fup_winb win vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; window edge
Nfdn_na fdn_winb fdn fdn_mid vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; as fup
Nfdn_nb fdn_mid win vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; as fup
Nfdn_pa fdn_winb fdn vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; as fup
Nfdn_pb fdn_winb win vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; as fup

* MERGE
Nup_int_na up_int up_setb up_int_mid vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; drives buffer and pass gate
Nup_int_nb up_int_mid fup_winb vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; drives buffer and pass gate
Nup_int_pa up_int up_setb vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; full swing within the shortest pulse
Nup_int_pb up_int fup_winb vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; window-long steps
Ndn_int_na dn_int dn_setb dn_int_mid vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as up side
Ndn_int_nb dn_int_mid fdn_winb vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as up side
Ndn_int_pa dn_int dn_setb vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as up side
Ndn_int_pb dn_int fdn_winb vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; as up side

* UP OUTPUTS
* The pass gate stands in for an inverter delay, so up and upb switch together. Both drivers fall
* fast and rise slowly, so the two p switches overlap on rather than leave the source open.
Nup_buf_n up_intb up_int vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; into a 6-fin driver
Nup_buf_p up_intb up_int vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; into a 6-fin driver
Nup_pass_n up_intd vdd up_int vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; long channel, trimmed for zero offset
Nup_pass_p up_intd vss up_int vdd pmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; long channel, trimmed for zero offset
Nup_drv_n up up_intb vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; fast fall into an 8-fin switch gate
Nup_drv_p up up_intb vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; slower rise, 3 fins keep up and dn pulses equal at ss
Nupb_drv_n upb up_intd vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; fast fall into an 8-fin switch gate
Nupb_drv_p upb up_intd vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; slower rise, 3 fins keep up and dn pulses equal at ss

* DN OUTPUTS
* Mirror of the up outputs. These drivers rise fast, so the two n switches overlap on.
Ndn_buf_n dn_intb dn_int vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; into a 6-fin driver
Ndn_buf_p dn_intb dn_int vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; into a 6-fin driver
Ndn_pass_n dn_intd vdd dn_int vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as up side
Ndn_pass_p dn_intd vss dn_int vdd pmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; as up side
Ndn_drv_n dn dn_intb vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; slower fall, as the up side
Ndn_drv_p dn dn_intb vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; fast rise into an 8-fin switch gate
Ndnb_drv_n dnb dn_intd vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; slower fall, as the up side
Ndnb_drv_p dnb dn_intd vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; fast rise into an 8-fin switch gate

* WIRES
* ref_gated carries the same load as the fb net in the divider, including its select-path scaling.
Cw_ref_gated ref_gated vss {0.15f*wire_scale*inject_wire_scale}
Cw_ref_nand ref_nand vss {0.15f*wire_scale}
Cw_win win vss {0.15f*wire_scale}
Cw_pen_b pen_b vss {0.15f*wire_scale}
Cw_open open vss {0.15f*wire_scale}
Cw_open_mid open_mid vss {0.15f*wire_scale}
Cw_up_arm up_arm vss {0.15f*wire_scale}
Cw_up_setb up_setb vss {0.15f*wire_scale}
Cw_up_set_m1 up_set_m1 vss {0.15f*wire_scale}
Cw_up_set_m2 up_set_m2 vss {0.15f*wire_scale}
Cw_dn_arm dn_arm vss {0.15f*wire_scale}
Cw_dn_setb dn_setb vss {0.15f*wire_scale}
Cw_dn_set_m1 dn_set_m1 vss {0.15f*wire_scale}
Cw_dn_set_m2 dn_set_m2 vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_rst_mid_a rst_mid_a vss {0.15f*wire_scale}
Cw_rst_mid_b rst_mid_b vss {0.15f*wire_scale}
Cw_rst_b rst_b vss {0.15f*wire_scale}
Cw_rst_late rst_late vss {0.15f*wire_scale}
Cw_fup_winb fup_winb vss {0.15f*wire_scale}
Cw_fup_mid fup_mid vss {0.15f*wire_scale}
Cw_fdn_winb fdn_winb vss {0.15f*wire_scale}
Cw_fdn_mid fdn_mid vss {0.15f*wire_scale}
Cw_up_int up_int vss {0.15f*wire_scale}
Cw_up_int_mid up_int_mid vss {0.15f*wire_scale}
Cw_dn_int dn_int vss {0.15f*wire_scale}
Cw_dn_int_mid dn_int_mid vss {0.15f*wire_scale}
Cw_up_intb up_intb vss {0.15f*wire_scale}
Cw_up_intd up_intd vss {0.15f*wire_scale}
Cw_dn_intb dn_intb vss {0.15f*wire_scale}
Cw_dn_intd dn_intd vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
.ends pfd
