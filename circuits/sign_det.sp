.subckt sign_det p n ref refb sel early valid vdd vss

* WINDOW
Narm_b_n arm_b sel vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: the 2+2 load div16 drives on win
Narm_b_p arm_b sel vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: the 2+2 load div16 drives on win
Narm_n arm arm_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: clocks the early flip-flop and the delay
Narm_p arm arm_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: clocks the early flip-flop and the delay
* The valid path is clocked two inverters after the mutex, because the complement
* buffers lag their inputs by about 20 ps. This centres the valid window on sel.
Nlate_b_n late_b arm vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: delay for the valid path
Nlate_b_p late_b arm vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: delay for the valid path
Nlate_n late late_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: delay for the valid path
Nlate_p late late_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: delay for the valid path

* INPUT INVERTERS
Np_inv_n p_inv p vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on p
Np_inv_p p_inv p vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on p
Nn_inv_n n_inv n vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on n
Nn_inv_p n_inv n vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on n
Nref_inv_n ref_inv ref vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on ref
Nref_inv_p ref_inv ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on ref
Nrefb_inv_n refb_inv refb vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on refb
Nrefb_inv_p refb_inv refb vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: half a tap unit on refb
Nn_buf_n n_buf n_inv vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: fast complement edge into the request gate
Nn_buf_p n_buf n_inv vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: fast complement edge into the request gate
Nrefb_buf_n refb_buf refb_inv vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: fast complement edge into the request gate
Nrefb_buf_p refb_buf refb_inv vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: fast complement edge into the request gate

* REQUESTS
* The true and the complement path both pull the request up, which averages the mismatch
* of their input devices. The complement path has one inverter more, on both sides alike.
Nring_gate ring_top arm_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: small share of the request delay
Nring_true_p ring_req p_inv ring_top vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: equal weight with the complement path
Nring_comp_p ring_req n_buf ring_top vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: equal weight with the true path
Nring_true_n ring_req p_inv vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: only holds the request low before the edge
Nring_comp_n ring_req n_buf vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: only holds the request low before the edge
Nring_hold ring_req arm_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slow release keeps the flip-flops' hold margin
Nref_gate ref_top arm_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: small share of the request delay
Nref_true_p ref_req ref_inv ref_top vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: equal weight with the complement path
Nref_comp_p ref_req refb_buf ref_top vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: equal weight with the true path
Nref_true_n ref_req ref_inv vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: only holds the request low before the edge
Nref_comp_n ref_req refb_buf vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: only holds the request low before the edge
Nref_hold ref_req arm_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slow release keeps the flip-flops' hold margin

* MUTEX
Nring_win_n ring_first_b ring_req ring_stack vss nmos_slvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins slvt: resolves 0.1 ps within the window at ss
Nring_lock_n ring_stack ref_first_b vss vss nmos_slvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins slvt: as the upper device
Nring_win_p ring_first_b ring_req vdd vdd pmos_slvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins slvt: resets after the window
Nring_lock_p ring_first_b ref_first_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins slvt: pulls the loser back up
Nref_win_n ref_first_b ref_req ref_stack vss nmos_slvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins slvt: resolves 0.1 ps within the window at ss
Nref_lock_n ref_stack ring_first_b vss vss nmos_slvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins slvt: as the upper device
Nref_win_p ref_first_b ref_req vdd vdd pmos_slvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins slvt: resets after the window
Nref_lock_p ref_first_b ring_first_b vdd vdd pmos_slvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins slvt: pulls the loser back up
Nring_first_n ring_first ring_first_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: equal loads on both mutex outputs
Nring_first_p ring_first ring_first_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: equal loads on both mutex outputs
Nref_first_n ref_first ref_first_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: equal loads on both mutex outputs
Nref_first_p ref_first ref_first_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: equal loads on both mutex outputs

* EDGE SEEN
* A side counts as seen when its complement buffer still showed the input low as the
* window opened and its complement inverter shows it high at the close.
Nring_armed_pass_n n_buf late_b ring_armed vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch input
Nring_armed_pass_p n_buf late ring_armed vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch input
Nring_armed_b_n ring_armed_b ring_armed vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch
Nring_armed_b_p ring_armed_b ring_armed vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch
Nring_keep_n1 ring_armed late ring_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper, on inside the window
Nring_keep_n2 ring_keep_n ring_armed_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper
Nring_keep_p1 ring_armed late_b ring_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper, on inside the window
Nring_keep_p2 ring_keep_p ring_armed_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper
Nring_seen_b_n1 ring_seen_b n_inv ring_seen_b_stack vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nring_seen_b_n2 ring_seen_b_stack ring_armed vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nring_seen_b_p1 ring_seen_b n_inv vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nring_seen_b_p2 ring_seen_b ring_armed vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nref_armed_pass_n refb_buf late_b ref_armed vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch input
Nref_armed_pass_p refb_buf late ref_armed vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch input
Nref_armed_b_n ref_armed_b ref_armed vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch
Nref_armed_b_p ref_armed_b ref_armed vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: latch
Nref_keep_n1 ref_armed late ref_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper, on inside the window
Nref_keep_n2 ref_keep_n ref_armed_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper
Nref_keep_p1 ref_armed late_b ref_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper, on inside the window
Nref_keep_p2 ref_keep_p ref_armed_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: keeper
Nref_seen_b_n1 ref_seen_b refb_inv ref_seen_b_stack vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nref_seen_b_n2 ref_seen_b_stack ref_armed vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nref_seen_b_p1 ref_seen_b refb_inv vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nref_seen_b_p2 ref_seen_b ref_armed vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nboth_p1 both_stack ring_seen_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: series pair
Nboth_p2 both ref_seen_b both_stack vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: series pair
Nboth_n1 both ring_seen_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate
Nboth_n2 both ref_seen_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: logic at the reference rate

* CAPTURE FLIP-FLOPS
* The masters follow while the window is open. The early master closes about 20 ps before
* the mutex starts to reset, and the valid master two inverters later.
Nearly_master_pass_n ring_first arm early_master vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master input
Nearly_master_pass_p ring_first arm_b early_master vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master input
Nearly_master_b_n early_master_b early_master vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master
Nearly_master_b_p early_master_b early_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master
Nearly_master_keep_n1 early_master arm_b early_master_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nearly_master_keep_n2 early_master_keep_n early_master_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nearly_master_keep_p1 early_master arm early_master_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nearly_master_keep_p2 early_master_keep_p early_master_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nearly_slave_pass_n early_master_b arm_b early_slave vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave input
Nearly_slave_pass_p early_master_b arm early_slave vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave input
Nearly_slave_b_n early_slave_b early_slave vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave
Nearly_slave_b_p early_slave_b early_slave vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave
Nearly_slave_keep_n1 early_slave arm early_slave_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nearly_slave_keep_n2 early_slave_keep_n early_slave_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nearly_slave_keep_p1 early_slave arm_b early_slave_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nearly_slave_keep_p2 early_slave_keep_p early_slave_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nearly_n early early_slave vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire
Nearly_p early early_slave vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire
Nvalid_master_pass_n both late valid_master vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master input
Nvalid_master_pass_p both late_b valid_master vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master input
Nvalid_master_b_n valid_master_b valid_master vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master
Nvalid_master_b_p valid_master_b valid_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master
Nvalid_master_keep_n1 valid_master late_b valid_master_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nvalid_master_keep_n2 valid_master_keep_n valid_master_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nvalid_master_keep_p1 valid_master late valid_master_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nvalid_master_keep_p2 valid_master_keep_p valid_master_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: master keeper
Nvalid_slave_pass_n valid_master_b late_b valid_slave vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave input
Nvalid_slave_pass_p valid_master_b late valid_slave vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave input
Nvalid_slave_b_n valid_slave_b valid_slave vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave
Nvalid_slave_b_p valid_slave_b valid_slave vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave
Nvalid_slave_keep_n1 valid_slave late valid_slave_keep_n vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nvalid_slave_keep_n2 valid_slave_keep_n valid_slave_b vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nvalid_slave_keep_p1 valid_slave late_b valid_slave_keep_p vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nvalid_slave_keep_p2 valid_slave_keep_p valid_slave_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: slave keeper
Nvalid_n valid valid_slave vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire
Nvalid_p valid valid_slave vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: 1 fF synchroniser input and wire

* WIRES
Cw_p p vss {0.15f*wire_scale*inject_wire_scale}
Cw_n n vss {0.15f*wire_scale*inject_wire_scale}
Cw_ref ref vss {0.15f*wire_scale*inject_wire_scale}
Cw_refb refb vss {0.15f*wire_scale*inject_wire_scale}
Cw_arm_b arm_b vss {0.15f*wire_scale}
Cw_arm arm vss {0.15f*wire_scale}
Cw_late_b late_b vss {0.15f*wire_scale}
Cw_late late vss {0.15f*wire_scale}
Cw_p_inv p_inv vss {0.15f*wire_scale}
Cw_n_inv n_inv vss {0.15f*wire_scale}
Cw_ref_inv ref_inv vss {0.15f*wire_scale}
Cw_refb_inv refb_inv vss {0.15f*wire_scale}
Cw_n_buf n_buf vss {0.15f*wire_scale}
Cw_refb_buf refb_buf vss {0.15f*wire_scale}
Cw_ring_top ring_top vss {0.15f*wire_scale}
Cw_ring_req ring_req vss {0.15f*wire_scale}
Cw_ref_top ref_top vss {0.15f*wire_scale}
Cw_ref_req ref_req vss {0.15f*wire_scale}
Cw_ring_first_b ring_first_b vss {0.15f*wire_scale}
Cw_ring_stack ring_stack vss {0.15f*wire_scale}
Cw_ref_first_b ref_first_b vss {0.15f*wire_scale}
Cw_ref_stack ref_stack vss {0.15f*wire_scale}
Cw_ring_first ring_first vss {0.15f*wire_scale}
Cw_ref_first ref_first vss {0.15f*wire_scale}
Cw_ring_armed ring_armed vss {0.15f*wire_scale}
Cw_ring_armed_b ring_armed_b vss {0.15f*wire_scale}
Cw_ring_keep_n ring_keep_n vss {0.15f*wire_scale}
Cw_ring_keep_p ring_keep_p vss {0.15f*wire_scale}
Cw_ring_seen_b ring_seen_b vss {0.15f*wire_scale}
Cw_ring_seen_b_stack ring_seen_b_stack vss {0.15f*wire_scale}
Cw_ref_armed ref_armed vss {0.15f*wire_scale}
Cw_ref_armed_b ref_armed_b vss {0.15f*wire_scale}
Cw_ref_keep_n ref_keep_n vss {0.15f*wire_scale}
Cw_ref_keep_p ref_keep_p vss {0.15f*wire_scale}
Cw_ref_seen_b ref_seen_b vss {0.15f*wire_scale}
Cw_ref_seen_b_stack ref_seen_b_stack vss {0.15f*wire_scale}
Cw_both_stack both_stack vss {0.15f*wire_scale}
Cw_both both vss {0.15f*wire_scale}
Cw_early_master early_master vss {0.15f*wire_scale}
Cw_early_master_b early_master_b vss {0.15f*wire_scale}
Cw_early_master_keep_n early_master_keep_n vss {0.15f*wire_scale}
Cw_early_master_keep_p early_master_keep_p vss {0.15f*wire_scale}
Cw_early_slave early_slave vss {0.15f*wire_scale}
Cw_early_slave_b early_slave_b vss {0.15f*wire_scale}
Cw_early_slave_keep_n early_slave_keep_n vss {0.15f*wire_scale}
Cw_early_slave_keep_p early_slave_keep_p vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}
Cw_valid_master valid_master vss {0.15f*wire_scale}
Cw_valid_master_b valid_master_b vss {0.15f*wire_scale}
Cw_valid_master_keep_n valid_master_keep_n vss {0.15f*wire_scale}
Cw_valid_master_keep_p valid_master_keep_p vss {0.15f*wire_scale}
Cw_valid_slave valid_slave vss {0.15f*wire_scale}
Cw_valid_slave_b valid_slave_b vss {0.15f*wire_scale}
Cw_valid_slave_keep_n valid_slave_keep_n vss {0.15f*wire_scale}
Cw_valid_slave_keep_p valid_slave_keep_p vss {0.15f*wire_scale}
Cw_valid valid vss {0.15f*wire_scale}
.ends sign_det
