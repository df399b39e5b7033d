Gibrax bias block: ring biases against vctrl, the preset divider, and the gate charge of one fin

.option rshunt=1e10
.csparam supply={vdd}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vctrl vctrl 0 0.3

Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias

* STAGE CURRENTS
* A ring stage with its inputs switched and both outputs held at mid-supply gives the
* currents that move a ring node through its crossing.
Vhigh high 0 {vdd}
Vout_p out_p 0 {vdd/2}
Vout_n out_n 0 {vdd/2}
Xstage high 0 out_p out_n vbn vbp vdd 0 ring_stage

* GATE CHARGE
* A 4+4 fin inverter loaded by its copy, its input swung by an ideal ramp. The charge that the
* ramp delivers over one rising swing, per fin, stands for the gate load of one lvt fin.
.subckt charge_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
.ends charge_inv
Vgate gate 0 pwl(0 0 100p 0 130p {vdd})
Xgate gate gate_out vdd 0 charge_inv
Xgate_load gate_out gate_load vdd 0 charge_inv

.control
set noaskquit

* RING BIASES
dc vctrl 0.05 0.55 0.01
let points = length(v(vctrl))
let k = 0
while k lt points
  let figure = v(vctrl)[k]
  echo "bias_vctrl_v_$&k = $&figure"
  let figure = v(vbn)[k]
  echo "bias_vbn_v_$&k = $&figure"
  let figure = v(vbp)[k]
  echo "bias_vbp_v_$&k = $&figure"
  let figure = -i(vout_p)[k]*1e6
  echo "stage_dn_ua_$&k = $&figure"
  let figure = i(vout_n)[k]*1e6
  echo "stage_up_ua_$&k = $&figure"
  let k = k + 1
end
destroy $curplot

* PRESET
* With preset high the divider and its switch pull vctrl toward their level. The
* level is where no current flows, and the slope gives the source resistance.
alter vpreset dc = $&supply
dc vctrl 0.25 0.40 0.01
let current = -i(vctrl)
let slope = (current[15] - current[0])/(v(vctrl)[15] - v(vctrl)[0])
let level = v(vctrl)[0] - current[0]/slope
let resistance = 1e-3/slope
echo "preset_level_v = $&level"
echo "preset_res_kohm = $&resistance"
destroy $curplot
alter vpreset dc = 0

* GATE CHARGE
tran 0.5p 300p
let charge = -1
meas tran charge integ i(vgate) from=90p to=290p
let per_fin = -charge/(8*supply)*1e15
echo "fin_charge_ff = $&per_fin"
.endc
.end
