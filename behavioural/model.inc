* MODEL CONSTANTS
* Shapes and internal nodes of the behavioural blocks, not figures of the circuits.
.param model_cap=1f ; internal node of the delay models
.param edge_knee=20m ; comparator and rail knee
.param ring_leg_knee=70m ; a stage's drive against its input difference
.param logic_delay=1p ; shortest XSPICE delay, XSPICE clamps anything shorter
.param logic_edge=12p ; div16 and sign_det outputs, 20 to 80 %
.param pump_code_res=10k ; pump current passed from bias to cp, 100 uA a volt
.param mux_ring_lag=10p ; the ring path through the mux, so that the reference lag can fit a neutral point either side
