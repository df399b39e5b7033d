.subckt trim in t0 t1 t2 t3 t4 t5 t6 out outb vdd vss
* DRIVER
Ndriver_n delay in vss vss nmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; 3 fins: 0.49 ps a code against the 2-fin bank unit
Ndriver_p delay in vdd vdd pmos_lvt l=20n nfin=3 asej={3*0.9e-15} adej={3*0.9e-15} psej={3*66n} pdej={3*66n} ; 3 fins: delay recovers well inside the half period at code 127

* LOAD BANK
* A set bit grounds its plate, so the channel under delay inverts while delay is high and slows the falling
* edge. Every bit is the bit 0 cell scaled in fins, which keeps the steps equal across the carries.
* MOS capacitors are used instead of ideal ones because their channel charge falls at ss as the
* driver weakens, which holds the step near 0.5 ps at every corner.
Ncap0 plate0 delay plate0 vss nmos_lvt l=40n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins at 40n: one unit of load
Ncap1 plate1 delay plate1 vss nmos_lvt l=40n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 2 units
Ncap2 plate2 delay plate2 vss nmos_lvt l=40n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; 4 units
Ncap3 plate3 delay plate3 vss nmos_lvt l=40n nfin=16 asej={16*0.9e-15} adej={16*0.9e-15} psej={16*66n} pdej={16*66n} ; 8 units
Ncap4 plate4 delay plate4 vss nmos_lvt l=40n nfin=32 asej={32*0.9e-15} adej={32*0.9e-15} psej={32*66n} pdej={32*66n} ; 16 units
Ncap5 plate5 delay plate5 vss nmos_lvt l=40n nfin=64 asej={64*0.9e-15} adej={64*0.9e-15} psej={64*66n} pdej={64*66n} ; 32 units
Ncap6 plate6 delay plate6 vss nmos_lvt l=40n nfin=128 asej={128*0.9e-15} adej={128*0.9e-15} psej={128*66n} pdej={128*66n} ; 64 units

* PLATE DRIVERS
Nplate0_n plate0 t0 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin a unit: channel charge settles in about 1 ps
Nplate0_p plate0 t0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin a unit: holds the cleared plate at vdd
Nplate1_n plate1 t1 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; scaled with its capacitor
Nplate1_p plate1 t1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; scaled with its capacitor
Nplate2_n plate2 t2 vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; scaled with its capacitor
Nplate2_p plate2 t2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; scaled with its capacitor
Nplate3_n plate3 t3 vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; scaled with its capacitor
Nplate3_p plate3 t3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; scaled with its capacitor
Nplate4_n plate4 t4 vss vss nmos_lvt l=20n nfin=16 asej={16*0.9e-15} adej={16*0.9e-15} psej={16*66n} pdej={16*66n} ; scaled with its capacitor
Nplate4_p plate4 t4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*0.9e-15} adej={16*0.9e-15} psej={16*66n} pdej={16*66n} ; scaled with its capacitor
Nplate5_n plate5 t5 vss vss nmos_lvt l=20n nfin=32 asej={32*0.9e-15} adej={32*0.9e-15} psej={32*66n} pdej={32*66n} ; scaled with its capacitor
Nplate5_p plate5 t5 vdd vdd pmos_lvt l=20n nfin=32 asej={32*0.9e-15} adej={32*0.9e-15} psej={32*66n} pdej={32*66n} ; scaled with its capacitor
Nplate6_n plate6 t6 vss vss nmos_lvt l=20n nfin=64 asej={64*0.9e-15} adej={64*0.9e-15} psej={64*66n} pdej={64*66n} ; scaled with its capacitor
Nplate6_p plate6 t6 vdd vdd pmos_lvt l=20n nfin=64 asej={64*0.9e-15} adej={64*0.9e-15} psej={64*66n} pdej={64*66n} ; scaled with its capacitor

* RESTORE
Nrestore_n restore delay vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: small fixed load on delay
Nrestore_p restore delay vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: small fixed load on delay
Nsplit_n split restore vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: edge at split independent of code
Nsplit_p split restore vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: edge at split independent of code

* PHASE SPLITTER
* The pass gate, the invert stage and both keeper pairs together set the skew between out and outb,
* and so does the input stage they drive. Judge a resize with the shaper as the load, because plain
* inverters in its place read the skew 0.3 to 0.5 ps wider.
Npass_n split vdd pass vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: matches the invert stage
Npass_p split vss pass vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: matches the invert stage
Ninvert_n invert split vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: matches the pass gate
Ninvert_p invert split vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; 2 fins: matches the pass gate
Nkeep_pass_n pass invert vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: couples the pair, weak against the 2-fin drive
Nkeep_pass_p pass invert vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: couples the pair, weak against the 2-fin drive
Nkeep_invert_n invert pass vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: couples the pair, weak against the 2-fin drive
Nkeep_invert_p invert pass vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: couples the pair, weak against the 2-fin drive

* OUTPUTS
Nout_n out pass vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: the shaper restores the ring edge after it
Nout_p out pass vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: the shaper restores the ring edge after it
Noutb_n outb invert vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: same as out
Noutb_p outb invert vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; 4 fins: same as out
Nkeep_out_n out outb vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: pulls the output crossings together
Nkeep_out_p out outb vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: pulls the output crossings together
Nkeep_outb_n outb out vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: pulls the output crossings together
Nkeep_outb_p outb out vdd vdd pmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; 1 fin: pulls the output crossings together

* WIRES
Cw_delay delay vss {0.15f*wire_scale}
Cw_plate0 plate0 vss {0.15f*wire_scale}
Cw_plate1 plate1 vss {0.15f*wire_scale}
Cw_plate2 plate2 vss {0.15f*wire_scale}
Cw_plate3 plate3 vss {0.15f*wire_scale}
Cw_plate4 plate4 vss {0.15f*wire_scale}
Cw_plate5 plate5 vss {0.15f*wire_scale}
Cw_plate6 plate6 vss {0.15f*wire_scale}
Cw_restore restore vss {0.15f*wire_scale}
Cw_split split vss {0.15f*wire_scale}
Cw_pass pass vss {0.15f*wire_scale}
Cw_invert invert vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}
.ends trim
