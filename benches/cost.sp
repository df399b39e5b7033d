BSIM-CMG device-step cost: 25-stage inverter ring, 50 devices
.include header_tt.sp

.subckt cost_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n}
.ends

vdd vdd 0 {vdd}
x1 n1 n2 vdd 0 cost_inv
x2 n2 n3 vdd 0 cost_inv
x3 n3 n4 vdd 0 cost_inv
x4 n4 n5 vdd 0 cost_inv
x5 n5 n6 vdd 0 cost_inv
x6 n6 n7 vdd 0 cost_inv
x7 n7 n8 vdd 0 cost_inv
x8 n8 n9 vdd 0 cost_inv
x9 n9 n10 vdd 0 cost_inv
x10 n10 n11 vdd 0 cost_inv
x11 n11 n12 vdd 0 cost_inv
x12 n12 n13 vdd 0 cost_inv
x13 n13 n14 vdd 0 cost_inv
x14 n14 n15 vdd 0 cost_inv
x15 n15 n16 vdd 0 cost_inv
x16 n16 n17 vdd 0 cost_inv
x17 n17 n18 vdd 0 cost_inv
x18 n18 n19 vdd 0 cost_inv
x19 n19 n20 vdd 0 cost_inv
x20 n20 n21 vdd 0 cost_inv
x21 n21 n22 vdd 0 cost_inv
x22 n22 n23 vdd 0 cost_inv
x23 n23 n24 vdd 0 cost_inv
x24 n24 n25 vdd 0 cost_inv
x25 n25 n1 vdd 0 cost_inv
c1 n1 0 0.2f
.ic v(n1)=0

.control
tran 1p 4n 0 1p uic
meas tran period trig v(n10) val=0.35 rise=2 targ v(n10) val=0.35 rise=4
let timepoints = length(time)
echo "devices = 50"
echo "timepoints = $&timepoints"
rusage everything
.endc
.end
