Gibrax pump steps: bias, pfd and cp at every icp code
* The model bench sets vctrl_hold (the ring's 4 GHz vctrl) and window (half an output period).

* SOLVER
* Every operating point here needs gmin stepping, so the plain Newton attempt is skipped. The
* inner nodes of the pfd's stacks have no DC path with both devices off, and at ff and -40 C the
* operating point fails without a 10 Gohm shunt on every node, as in the detector's bench.
.option noopiter rshunt=1e10

* SUPPLY
Vdd vdd 0 {vdd}

* STATIC CONTROLS
Ven en_src 0 {vdd}
Ren en_src en 1k
Vpreset preset_src 0 dc 0
Rpreset preset_src preset 1k
Vpen pen_src 0 0
Rpen pen_src pen 1k
Vicp0 icp0_src 0 0
Vicp1 icp1_src 0 0
Vicp2 icp2_src 0 0
Ricp0 icp0_src icp0 1k
Ricp1 icp1_src icp1 1k
Ricp2 icp2_src icp2 1k

* DETECTOR INPUTS
* pen is low, so the reference and fb inputs only have to rest.
Vref ref_src 0 0
Rref ref_src ref 1k
Vfb fb_src 0 0
Rfb fb_src fb 1k

* FREQUENCY STEPS
* The controller holds fup for a whole reference cycle and the window cuts one step out of it.
* fup spans the first window and fdn the second.
Vfup fup_src 0 dc 0 pwl(0 0 40p 0 60p {vdd} 340p {vdd} 360p 0)
Rfup fup_src fup 1k
Vfdn fdn_src 0 dc 0 pwl(0 0 400p 0 420p {vdd} 700p {vdd} 720p 0)
Rfdn fdn_src fdn 1k

* WINDOWS
* Half an output period wide at the 50% points, with 25 ps edges as div16 gives them.
Vselb selb_src 0 dc {vdd} pwl(0 {vdd} 100p {vdd} 125p 0 {100p+window} 0 {125p+window} {vdd}
+ 460p {vdd} 485p 0 {460p+window} 0 {485p+window} {vdd})
Rselb selb_src selb 1k
Cw_selb selb 0 {0.15f*wire_scale*inject_wire_scale}

* DEVICES UNDER TEST
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias
Xpfd ref fb selb pen fup fdn up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vbn_cp vbp_cp vctrl vdd 0 cp

* VCTRL HOLD
* Open (1e15 ohm) in the transients, so vctrl integrates from its initial condition. The
* current runs close it to 1 ohm. Iprobe carries only the AC test current.
Vhold hold 0 {vctrl_hold}
Rhold hold vctrl 1e15
Iprobe 0 vctrl dc 0 ac 1
.ic v(vctrl)={vctrl_hold}

.control
* Vectors that outlive a run are kept in the const plot, since every analysis starts a new plot.
let vsupply = @vdd[dc]
set vsupply = "$&vsupply"
let missed = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let step_up = 0
let step_dn = 0
let iup = 0
let idn = 0
let index = 0
let preset = 0
let capacitance = 0

* STEPS
while const.code lt 8
  let const.bit0 = (const.code - 2*floor(const.code/2))*const.vsupply
  let const.bit1 = (floor(const.code/2) - 2*floor(const.code/4))*const.vsupply
  let const.bit2 = floor(const.code/4)*const.vsupply
  alter vicp0 dc = $&const.bit0
  alter vicp1 dc = $&const.bit1
  alter vicp2 dc = $&const.bit2
  tran 1p 800p 0 2p
  let v_before = -1
  let v_middle = -1
  let v_after = -1
  meas tran v_before find v(vctrl) at=30p > /dev/null
  meas tran v_middle find v(vctrl) at=390p > /dev/null
  meas tran v_after find v(vctrl) at=790p > /dev/null
  if (v_before lt 0) or (v_middle lt 0) or (v_after lt 0)
    let const.missed = const.missed + 1
  end
  let const.step_up = (v_middle - v_before)*1e3
  let const.step_dn = (v_after - v_middle)*1e3
  destroy $curplot
  echo "step_up_mv_$&const.code = $&const.step_up"
  echo "step_dn_mv_$&const.code = $&const.step_dn"
  let const.code = const.code + 1
end

* CURRENTS
* The servo matches the pump's sources only while both flow into the dump node, so a switch
* held on in DC drives it to its rail. Each current is read in a transient instead, into the
* 1 ohm hold with the window open, 100 to 200 ps after fup (then fdn) turns its switch on.
* The up current then drifts by about 1% per 100 ps as the servo leaves its balance.
alter rhold = 1
alter @vselb[pwl] = [ 0 0 2n 0 ]
alter @vfup[pwl] = [ 0 0 100p 0 120p $vsupply 500p $vsupply 520p 0 ]
alter @vfdn[pwl] = [ 0 0 600p 0 620p $vsupply 1n $vsupply 1.02n 0 ]
let const.code = 0
while const.code lt 8
  let const.bit0 = (const.code - 2*floor(const.code/2))*const.vsupply
  let const.bit1 = (floor(const.code/2) - 2*floor(const.code/4))*const.vsupply
  let const.bit2 = floor(const.code/4)*const.vsupply
  alter vicp0 dc = $&const.bit0
  alter vicp1 dc = $&const.bit1
  alter vicp2 dc = $&const.bit2
  tran 1p 1.1n 0 2p
  let iup = -1
  let idn = 1
  meas tran iup avg i(vhold) from=200p to=300p > /dev/null
  meas tran idn avg i(vhold) from=700p to=800p > /dev/null
  if (iup le 0) or (idn ge 0)
    let const.missed = const.missed + 1
  end
  let const.iup = iup*1e6
  let const.idn = -idn*1e6
  destroy $curplot
  echo "up_ua_$&const.code = $&const.iup"
  echo "dn_ua_$&const.code = $&const.idn"
  let const.code = const.code + 1
end
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vicp2 dc = 0

* PRESET
* Pump idle and the hold open, so only the preset divider sets vctrl.
alter rhold = 1e15
alter vpreset dc = $vsupply
op
let const.preset = v(vctrl)
destroy $curplot
echo "preset_v = $&const.preset"
alter vpreset dc = 0

* CAPACITANCE
* The 1 ohm hold is real, so the imaginary part of the node admittance is the capacitance alone.
alter rhold = 1
ac lin 1 10meg 10meg
let admittance = 1/v(vctrl)
let const.capacitance = imag(admittance)/(2*pi*10e6)*1e12
destroy $curplot
echo "cap_pf = $&const.capacitance"

if const.missed = 0
  echo "reached = 1"
else
  echo "pump: $&const.missed transients stopped early"
end
.endc
.end
