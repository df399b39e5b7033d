.subckt band_bank_model node b0 b1 b2 b3 b4 vdd vss
Coff node vss {band_cap_off}

* SWITCHED CAPACITANCE
* All five bits share one capacitor whose far plate follows node for the part switched off.
* A ddt() current source was tried first and gave about 2 % less delay than a real capacitor.
Bshare share vss v = (band_cap_b0*(v(b0,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + band_cap_b1*(v(b1,vss) > v(vdd,vss)/2 ? 1 : 0) + band_cap_b2*(v(b2,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + band_cap_b3*(v(b3,vss) > v(vdd,vss)/2 ? 1 : 0) + band_cap_b4*(v(b4,vss) > v(vdd,vss)/2 ? 1 : 0))
+ /(band_cap_b0 + band_cap_b1 + band_cap_b2 + band_cap_b3 + band_cap_b4)
Cbank node plate {band_cap_b0 + band_cap_b1 + band_cap_b2 + band_cap_b3 + band_cap_b4}
Bplate plate vss v = v(node,vss)*(1 - v(share))

.ends band_bank_model
