.subckt band_bank node b0 b1 b2 b3 b4 vdd vss
* CAPACITORS
* The values are binary in their on/off step, not in C. An open bit still loads
* node through its switch drain and wire, which hides most of a small capacitor.
C0 node x0 {0.458f*cap_scale}
C1 node x1 {0.798f*cap_scale}
C2 node x2 {1.490f*cap_scale}
C3 node x3 {2.862f*cap_scale}
C4 node x4 {5.601f*cap_scale}

* SWITCHES
Nsw0 x0 b0 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; one fin, 2 ps with C0
Nsw1 x1 b1 vss vss nmos_lvt l=20n nfin=1 asej={1*0.9e-15} adej={1*0.9e-15} psej={1*66n} pdej={1*66n} ; one fin, 3 ps with C1
Nsw2 x2 b2 vss vss nmos_lvt l=20n nfin=2 asej={2*0.9e-15} adej={2*0.9e-15} psej={2*66n} pdej={2*66n} ; about 0.7 fF a fin from here up
Nsw3 x3 b3 vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n} ; about 0.7 fF a fin
Nsw4 x4 b4 vss vss nmos_lvt l=20n nfin=8 asej={8*0.9e-15} adej={8*0.9e-15} psej={8*66n} pdej={8*66n} ; about 0.7 fF a fin

* WIRE
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_x4 x4 vss {0.15f*wire_scale}
.ends band_bank
