Gibrax ring and bias: band sweep, oscillator gain and supply sensitivity
.include circuits/ring.sp

* TAP LOAD
.subckt tap_load node vdd vss
Nn vss node vss vss nmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Np vdd node vdd vdd pmos_lvt l=20n nfin=4 asej={4*0.9e-15} adej={4*0.9e-15} psej={4*66n} pdej={4*66n}
Cw node vss {0.3f*wire_scale}
.ends tap_load

* SUPPLY
Vsupply vdd 0 {vdd}

* SOLVER
.option klu

* CONTROLS
Vvctrl vctrl_src 0 0.33
Rvctrl vctrl_src vctrl 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vpreset preset_src 0 0
Rpreset preset_src preset 1k
Vicp icp_src 0 {vdd}
Ricp0 icp_src icp0 1k
Ricp1 icp_src icp1 1k
Ricp2 icp_src icp2 1k
Vb0 b0_src 0 0
Vb1 b1_src 0 0
Vb2 b2_src 0 0
Vb3 b3_src 0 0
Vb4 b4_src 0 0
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k

* INJECTION INPUTS
* Held outside the window: sel low, so both injection legs follow the ring.
Vref ref_src 0 0
Rref ref_src ref 1k
Vrefb refb_src 0 {vdd}
Rrefb refb_src refb 1k
Vsel sel_src 0 0
Rsel sel_src sel 1k
Vselb selb_src 0 {vdd}
Rselb selb_src selb 1k

* DEVICE UNDER TEST
Xbias vctrl preset en icp0 icp1 icp2 vbn vbp vbn_cp vbp_cp vdd 0 bias
Xring ref refb sel selb vbn vbp b0 b1 b2 b3 b4 p1 n1 p2 n2 p3 n3 vdd 0 ring

* LOADS
* One tap unit on every tap, as div16, sign_det and outbuf load them at most.
Xload_p1 p1 vdd 0 tap_load
Xload_n1 n1 vdd 0 tap_load
Xload_p2 p2 vdd 0 tap_load
Xload_n2 n2 vdd 0 tap_load
Xload_p3 p3 vdd 0 tap_load
Xload_n3 n3 vdd 0 tap_load

.ic v(xring.p0)=0 v(xring.n0)={vdd} v(p1)={vdd} v(n1)=0 v(p2)=0 v(n2)={vdd} v(p3)={vdd} v(n3)=0

.control
save v(p3) v(n3) i(vsupply)
let vnom=@vsupply[dc]
* The sweep covers codes 0 to 8, where a code step is the largest share of the
* frequency, both sides of the carries into b3 and b4, and code 31. The full
* 32-code sweep does not fit the CPU budget.
let codes=vector(14)
let codes[8]=8
let codes[9]=15
let codes[10]=16
let codes[11]=23
let codes[12]=24
let codes[13]=31
let fast=vector(14)*0
let slow=vector(14)*0
let fpoint=vector(2)*0
let vpoint=vector(2)*0
let fsupply=vector(3)*0
let supply_power=0
let failed=0
let band=0
let fband=0
let sband=0
let kv=0
let v4g=0
let tprev=250p
let tnow=0
let last=0

* JOBS
* One transient runs throughout and pauses after every job to change the inputs.
* Jobs 0 to 27 sweep the codes at vctrl 0.5 V and then 0.15 V, 28 and 29 measure
* the band that best centres 4 GHz at both ends, 30 and 31 step vctrl across
* 4 GHz in that band, and 32 to 34 step the supply at 4 GHz.
let job=0
while job lt 35
  let settle=0
  let code=-1
  if job lt 28
    let code=codes[job-14*floor(job/14)]
  end
  if job = 0
    alter vvctrl dc=0.5
    let settle=0.8n
  end
  if job = 14
    alter vvctrl dc=0.15
    let settle=0.6n
  end

  * band for 4 GHz, with 1/f taken as linear in code between swept codes
  if job = 28
    let center=(fast+slow)/2
    let index=0
    while index lt 13
      let fa=center[index]
      let fb=center[index+1]
      if (fa ge 4) and (fb lt 4)
        let ca=codes[index]
        let cb=codes[index+1]
        let band=floor(ca+(cb-ca)*(0.25-1/fa)/(1/fb-1/fa)+0.5)
      end
      let index=index+1
    end
    let code=band
    alter vvctrl dc=0.5
    let settle=0.6n
  end
  if job = 29
    alter vvctrl dc=0.15
    let settle=0.6n
  end
  if job = 30
    let vguess=0.15+0.35*(4-sband)/(fband-sband)
    let vpoint[0]=vguess-0.03
    let vpoint[1]=vguess+0.03
  end
  if (job = 30) or (job = 31)
    let vset=vpoint[job-30]
    alter vvctrl dc=$&vset
    let settle=0.6n
  end
  if job = 32
    let kv=(fpoint[1]-fpoint[0])/(vpoint[1]-vpoint[0])
    let v4g=vpoint[0]+(4-fpoint[0])/kv
    let v4g=v4g+(0.1-v4g)*(v4g lt 0.1)+(0.55-v4g)*(v4g gt 0.55)
    alter vvctrl dc=$&v4g
  end
  if job gt 31
    let vset=vnom
    if job = 33
      let vset=0.95*vnom
    end
    if job = 34
      let vset=1.05*vnom
    end
    alter vsupply dc=$&vset
    let settle=0.6n
  end

  * band bits
  if code ge 0
    let level=(code-2*floor(code/2))*vnom
    alter vb0 dc=$&level
    let level=(floor(code/2)-2*floor(code/4))*vnom
    alter vb1 dc=$&level
    let level=(floor(code/4)-2*floor(code/8))*vnom
    alter vb2 dc=$&level
    let level=(floor(code/8)-2*floor(code/16))*vnom
    alter vb3 dc=$&level
    let level=floor(code/16)*vnom
    alter vb4 dc=$&level
  end

  * Run on to just past the second and third falling edges of p3 and n3 after
  * the change. The first half period after a band switch still carries the
  * charge that the switched capacitors share with the ring nodes.
  let tfrom=tnow+settle
  let stretch=1+0.05*(code-last)*(code gt last)+0.3*(job gt 27)
  let tnext=tfrom+1.6*stretch*tprev+10p
  delete all
  stop when time > $&tnext
  if job = 0
    tran 1p 200n 0 1p
  else
    resume
  end

  * n3 and p3 are mirror images, so their falling edges are T/2 apart
  let npts=length(time)
  let ta=time[0,npts-2]
  let tb=time[1,npts-1]
  let half=@vsupply[dc]/2
  let va=v(p3)[0,npts-2]
  let vb=v(p3)[1,npts-1]
  let cross=ta+(half-va)*(tb-ta)/(vb-va-1e-30)
  let downp=(va gt half) and (vb le half) and (ta ge tfrom)
  let va=v(n3)[0,npts-2]
  let vb=v(n3)[1,npts-1]
  let crossn=ta+(half-va)*(tb-ta)/(vb-va-1e-30)
  let downn=(va gt half) and (vb le half) and (ta ge tfrom)
  let edgep=1-vecmax(downp*(1-cross))
  let edgen=1-vecmax(downn*(1-crossn))
  let skip=edgep+(edgen lt edgep)*(edgen-edgep)
  let edgep=1-vecmax((downp and (ta gt skip))*(1-cross))
  let edgen=1-vecmax((downn and (ta gt skip))*(1-crossn))
  let first=edgen lt edgep
  let edge1=edgep+first*(edgen-edgep)
  let edge2=edgen+first*(edgep-edgen)
  let period=2*(edge2-edge1)
  let tnow=time[npts-1]
  if (edge2 gt tnow) or (period lt 0.3*tprev) or (period gt 2*tprev)
    let failed=failed+1
    let period=tprev
  end
  let freq=1e-9/period

  * store
  if job lt 14
    let fast[job]=freq
  end
  if (job ge 14) and (job lt 28)
    let slow[job-14]=freq
  end
  if job = 28
    let fband=freq
  end
  if job = 29
    let sband=freq
  end
  if (job = 30) or (job = 31)
    let fpoint[job-30]=freq
  end
  if job gt 31
    let fsupply[job-32]=freq
  end
  if job = 32
    let ia=i(vsupply)[0,npts-2]
    let ib=i(vsupply)[1,npts-1]
    let inside=(ta ge edge1) and (tb le edge2)
    let supply_power=-vnom*mean(inside*(ia+ib)/2*(tb-ta))*(npts-1)/(edge2-edge1)
  end
  let tprev=period
  let last=code
  let job=job+1
end

* FIGURES
* Overlap is taken between neighbouring swept codes only. vctrl_4g takes one more
* step along kv, and power is scaled by frequency, both to exactly 4.000 GHz.
if failed = 0
  let f_min_ghz=vecmin(slow)
  let f_max_ghz=vecmax(fast)
  let next=(codes[1,13]-codes[0,12]) eq 1
  let gap=(fast[1,13]-slow[0,12])/slow[0,12]*100
  let overlap_min_pct=vecmin(gap+1000*(1-next))
  let kv_ghz_per_v=kv
  let band_4g=band
  let vctrl_4g=v4g+(4-fsupply[0])/kv
  let power_uw=supply_power*1e6*4/fsupply[0]
  let ks=(fsupply[2]-fsupply[1])/fsupply[0]/0.1
  print f_min_ghz f_max_ghz overlap_min_pct kv_ghz_per_v band_4g vctrl_4g power_uw ks
else
  echo "ring: $&failed jobs missed their edges, no figures"
end
.endc
.end
