Ramtine false-lock detector bench: tap patterns, sampling offset, retiming gaps, power
.include header.spice
.include spice/false_lock_detector.sp

.param vreg={0.88*vdd}
.param per=250p
.param edge=10p
.param t0=20p
* tl: line delay for the pattern runs; cph: CKDIV rise minus PS fall at the ports
.param tl={per}
.param cph=0
* mode 1 is the offset sweep: CKDIV held high, P1-P4 rising and P5-P8 falling edges
* slide across PS by step per cycle, each tap covering ncyc steps from start
.param mode=0
.param start=-6p
.param step=0.75p
.param ncyc=6
.func frac(x) {x-per*floor(x/per)}
.func tdrise(k) {t0+per+start+(k-1)*ncyc*step}
.func tdfall(k) {t0+per/2+start+(k-5)*ncyc*step}
.csparam vddc={vdd}
.csparam vregc={vreg}
.csparam perc={per}
.csparam t0c={t0}
.csparam cphc={cph}
.csparam startc={start}
.csparam stepc={step}
.csparam ncycc={ncyc}

* block supplies apart from the bench drivers, so their currents are the block's power
vsup vddd 0 {vdd}
vreg vregd 0 {vreg}
vbd vddb 0 {vdd}
vbr vregb 0 {vreg}

* drivers: tap-like inverters on VREG, CKDIV's inverter on VDD
.subckt tb_driver in out sup
Np out in sup sup pmos_slvt l=20n nfin=2
Nn out in 0 0 nmos_slvt l=20n nfin=2
.ends tb_driver

* PS and taps; the sense sources give the charge each port takes
vps psi 0 pulse({vreg} 0 {t0} {edge} {edge} {per/2-edge} {per})
xdps psi psd vregb tb_driver
vsps psd ps 0
vp1 p1i 0 pulse({vreg} 0 {t0+(1-mode)*frac(1*tl/8)+mode*(tdrise(1)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp2 p2i 0 pulse({vreg} 0 {t0+(1-mode)*frac(2*tl/8)+mode*(tdrise(2)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp3 p3i 0 pulse({vreg} 0 {t0+(1-mode)*frac(3*tl/8)+mode*(tdrise(3)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp4 p4i 0 pulse({vreg} 0 {t0+(1-mode)*frac(4*tl/8)+mode*(tdrise(4)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp5 p5i 0 pulse({vreg} 0 {t0+(1-mode)*frac(5*tl/8)+mode*(tdfall(5)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp6 p6i 0 pulse({vreg} 0 {t0+(1-mode)*frac(6*tl/8)+mode*(tdfall(6)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp7 p7i 0 pulse({vreg} 0 {t0+(1-mode)*frac(7*tl/8)+mode*(tdfall(7)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
vp8 p8i 0 pulse({vreg} 0 {t0+(1-mode)*frac(8*tl/8)+mode*(tdfall(8)-t0)} {edge} {edge} {per/2-edge} {per+mode*step})
xd1 p1i p1d vregb tb_driver
xd2 p2i p2 vregb tb_driver
xd3 p3i p3 vregb tb_driver
xd4 p4i p4 vregb tb_driver
xd5 p5i p5 vregb tb_driver
xd6 p6i p6 vregb tb_driver
xd7 p7i p7 vregb tb_driver
xd8 p8i p8 vregb tb_driver
vsp1 p1d p1 0

* CKDIV: reference divided by 8; in the offset sweep it rises once and stays high,
* since a CKDIV flat from time zero left a singular matrix in the operating point
vck cki 0 pulse({vdd} 0 {t0+per/2+cph-mode*100p} {edge} {edge} {4*per-edge+mode*1u} {8*per+mode*2u})
xdck cki ckdiv vddb tb_driver

xdut ps ckdiv p1 p2 p3 p4 p5 p6 p7 p8 fld1 fld2 fld3 fld4 fld5 fld6 fld7 fld8 vddd vregd 0 false_lock_detector

* FLD outputs into about 1 fF of CKDIV-domain logic
cf1 fld1 0 {1f*cap_scale}
cf2 fld2 0 {1f*cap_scale}
cf3 fld3 0 {1f*cap_scale}
cf4 fld4 0 {1f*cap_scale}
cf5 fld5 0 {1f*cap_scale}
cf6 fld6 0 {1f*cap_scale}
cf7 fld7 0 {1f*cap_scale}
cf8 fld8 0 {1f*cap_scale}

* held register starts low, so tap 6 (high in every pattern run) shows the clock-to-Q;
* .ic here, or a guess right at the rails, leaves a singular matrix in the operating point
.nodeset v(xdut.q1)=0.05 v(xdut.q2)=0.05 v(xdut.q3)=0.05 v(xdut.q4)=0.05
.nodeset v(xdut.q5)=0.05 v(xdut.q6)=0.05 v(xdut.q7)=0.05 v(xdut.q8)=0.05
.nodeset v(xdut.qb1)={vreg-0.05} v(xdut.qb2)={vreg-0.05} v(xdut.qb3)={vreg-0.05} v(xdut.qb4)={vreg-0.05}
.nodeset v(xdut.qb5)={vreg-0.05} v(xdut.qb6)={vreg-0.05} v(xdut.qb7)={vreg-0.05} v(xdut.qb8)={vreg-0.05}

.options method=trap
.control
set wr_singlescale
let fails = 0
let vh = vddc/2
let vrh = vregc/2
let per = perc

* pattern runs: line delay T, 0.75 T, 1.25 T, each at its own CKDIV phase
* The phases put CKDIV near the falling PS edge, where the enable flop decides. The gaps
* printed are bounds over every phase; the ones measured here must not fall below them.
* Expected FLD1..FLD8, 2 = either (tap 4 and tap 8 sit on the PS edge in lock).
let tls = vector(3)
let tls[0] = 1.0
let tls[1] = 0.75
let tls[2] = 1.25
let phases = vector(3)
let phases[0] = -30e-12
let phases[1] = -22e-12
let phases[2] = -14e-12
let expect = vector(24)
let expect[0] = 0
let expect[1] = 0
let expect[2] = 0
let expect[3] = 2
let expect[4] = 1
let expect[5] = 1
let expect[6] = 1
let expect[7] = 2
let expect[8] = 0
let expect[9] = 0
let expect[10] = 0
let expect[11] = 0
let expect[12] = 0
let expect[13] = 1
let expect[14] = 1
let expect[15] = 1
let expect[16] = 0
let expect[17] = 0
let expect[18] = 0
let expect[19] = 1
let expect[20] = 1
let expect[21] = 1
let expect[22] = 0
let expect[23] = 0
let setup_worst = 1
let hold_worst = 1
let setup_meas = 1
let hold_meas = 1
let power_uw = 0
let cin_tap_ff = 0
let cin_ps_ff = 0
let offset_rise_ps = 0
let offset_fall_ps = 0
let offset_ps = 0
let icase = 0
while icase < 3
  let tlv = tls[icase]*per
  let cphv = phases[icase]
  alterparam tl = $&tlv
  alterparam cph = $&cphv
  reset
  let tck1 = t0c + per/2 + cphv
  let tstop = tck1 + 9.5*per + 80e-12
  tran 1p $&tstop 0 1p

  * FLD at the second CKDIV edge
  meas tran tc2 when v(xdut.ckd)=vh rise=2
  let tread = tc2 + 100e-12
  let errors = 0
  let code = 0
  let weight = 1
  let bits = vector(8)
  let k = 0
  while k < 8
    let kk = k + 1
    meas tran fv find v(fld$&kk) at=$&tread
    let bit = 0
    if fv > vh
      let bit = 1
    end
    let bits[k] = bit
    let code = code + bit*weight
    let weight = 2*weight
    let want = expect[8*icase + k]
    if want < 2
      let errors = errors + abs(bit - want)
    end
    let k = k + 1
  end
  let b1 = bits[0]
  let b2 = bits[1]
  let b3 = bits[2]
  let b4 = bits[3]
  let b5 = bits[4]
  let b6 = bits[5]
  let b7 = bits[6]
  let b8 = bits[7]
  if icase eq 0
    echo "T_L = 1.00 T: FLD1..FLD8 read $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8, expect 0 0 0 x 1 1 1 x"
    echo "tl100_code = $&code"
    echo "tl100_errors = $&errors"
  end
  if icase eq 1
    echo "T_L = 0.75 T: FLD1..FLD8 read $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8, expect 0 0 0 0 0 1 1 1"
    echo "tl075_code = $&code"
    echo "tl075_errors = $&errors"
  end
  if icase eq 2
    echo "T_L = 1.25 T: FLD1..FLD8 read $&b1 $&b2 $&b3 $&b4 $&b5 $&b6 $&b7 $&b8, expect 0 0 0 1 1 1 0 0"
    echo "tl125_code = $&code"
    echo "tl125_errors = $&errors"
  end
  if errors > 0
    echo "FAIL: pattern run $&icase reads wrong"
    let fails = fails + 1
  end

  * retiming gaps at the second CKDIV edge, as measured at this phase
  * The held register moves only at a gated edge plus its clock-to-Q; the last gated
  * edge is the one within a period before EN falls.
  meas tran tg1 when v(xdut.gck)=vrh rise=1 td=$&tck1
  meas tran tq6 when v(xdut.q6)=vrh rise=1
  let tcq = tq6 - tg1
  meas tran tcf when v(xdut.ckd)=vh fall=1 td=$&tck1
  meas tran tenf when v(xdut.en)=vrh fall=1 td=$&tcf
  let tlook = tenf - per
  meas tran tglast when v(xdut.gck)=vrh rise=1 td=$&tlook
  meas tran tgnext when v(xdut.gck)=vrh rise=1 td=$&tc2
  let setup_gap = tc2 - (tglast + tcq)
  let hold_gap = tgnext + tcq - tc2
  if setup_gap < setup_meas
    let setup_meas = setup_gap
  end
  if hold_gap < hold_meas
    let hold_meas = hold_gap
  end

  * worst over all CKDIV phases: the enable flop's setup time s lies between 0 and T/2,
  * so its capturing edge is at most s + T after the falling CKDIV edge and at least
  * s after the rising one; lag is its falling PS edge to the next gated edge
  meas tran ten2 when v(xdut.en)=vrh rise=1 td=$&tc2
  let tlook = ten2 - per/2
  meas tran tcap when v(xdut.psb)=vrh rise=1 td=$&tlook
  let lag = tgnext - tcap
  let setup_bound = tc2 - tcf - per/2 - lag - tcq
  let hold_bound = lag + tcq
  if setup_bound < setup_worst
    let setup_worst = setup_bound
  end
  if hold_bound < hold_worst
    let hold_worst = hold_bound
  end
  if icase eq 0
    let cq_ps = tcq*1e12
    echo "clock_to_q_ps = $&cq_ps"
  end

  * power over one CKDIV period in lock at 4.0 GHz, and the charge into P1 and PS
  if icase eq 0
    let tp0 = tck1 + per
    let tp1 = tp0 + 8*per
    meas tran ivdd avg i(vsup) from=$&tp0 to=$&tp1
    meas tran ivreg avg i(vreg) from=$&tp0 to=$&tp1
    let power_uw = -(ivdd*vddc + ivreg*vregc)*1e6
    meas tran tpr when v(p1)=vrh rise=2
    let tq0 = tpr - 30e-12
    let tq1 = tpr + 60e-12
    meas tran qp1 integ i(vsp1) from=$&tq0 to=$&tq1
    meas tran tpsr when v(ps)=vrh rise=2
    let tq0 = tpsr - 30e-12
    let tq1 = tpsr + 60e-12
    meas tran qps integ i(vsps) from=$&tq0 to=$&tq1
    let cin_tap_ff = qp1/vregc*1e15
    let cin_ps_ff = qps/vregc*1e15
  end
  let icase = icase + 1
end

* offset sweep: count the cycles each sampler read high, late in each cycle
* A sampler that lands near its offset can hold its outputs unresolved for tens of ps,
* so we read the held register just before the next edge.
alterparam mode = 1
reset
let tend = t0c + (ncycc + 1)*per
tran 1p $&tend 0 1p
let count_rise = 0
let count_fall = 0
let changes_rise = 0
let changes_fall = 0
let prev_rise = 1
let prev_fall = 0
let k = 1
while k <= 8
  let n = 1
  while n <= ncycc
    let tr = t0c + (n + 0.9)*per
    meas tran qv find v(xdut.q$&k) at=$&tr
    let bit = 0
    if qv > vrh
      let bit = 1
    end
    if k <= 4
      let count_rise = count_rise + bit
      let changes_rise = changes_rise + abs(bit - prev_rise)
      let prev_rise = bit
    else
      let count_fall = count_fall + 1 - bit
      let changes_fall = changes_fall + abs(bit - prev_fall)
      let prev_fall = bit
    end
    let n = n + 1
  end
  let k = k + 1
end

* port skew: the sweep is set at the sources, the offset is taken at the ports
meas tran tps1 when v(ps)=vrh rise=2
meas tran tp1r when v(p1)=vrh rise=1
meas tran tp5f when v(p5)=vrh fall=1
let skew_rise = tp1r - tps1 - startc
let skew_fall = tp5f - tps1 - startc
let offset_rise_ps = (startc + (count_rise - 0.5)*stepc + skew_rise)*1e12
let offset_fall_ps = (startc + (count_fall - 0.5)*stepc + skew_fall)*1e12
let offset_ps = offset_rise_ps
if abs(offset_fall_ps) > abs(offset_rise_ps)
  let offset_ps = offset_fall_ps
end
let span = 4*ncycc
if count_rise < 1 or count_rise > span - 1 or count_fall < 1 or count_fall > span - 1
  echo "FAIL: offset outside the sweep ($&count_rise and $&count_fall of $&span steps)"
  let fails = fails + 1
end
if changes_rise > 1 or changes_fall > 1
  echo "FAIL: sampler decision not monotonic in the sweep"
  let fails = fails + 1
end

* figures and checks
let setup_gap_ps = setup_worst*1e12
let hold_gap_ps = hold_worst*1e12
let setup_gap_meas_ps = setup_meas*1e12
let hold_gap_meas_ps = hold_meas*1e12
echo "offset_rise_ps = $&offset_rise_ps"
echo "offset_fall_ps = $&offset_fall_ps"
echo "offset_ps = $&offset_ps"
echo "setup_gap_ps = $&setup_gap_ps"
echo "hold_gap_ps = $&hold_gap_ps"
echo "setup_gap_meas_ps = $&setup_gap_meas_ps"
echo "hold_gap_meas_ps = $&hold_gap_meas_ps"
echo "power_uw = $&power_uw"
echo "cin_tap_ff = $&cin_tap_ff"
echo "cin_ps_ff = $&cin_ps_ff"
* Taps 3 and 5 sit about 25 ps from the PS edge in lock, so 10 ps keeps 15 ps for them.
if abs(offset_ps) > 10
  echo "FAIL: sampling offset above 10 ps"
  let fails = fails + 1
end
if setup_gap_ps < 30 or hold_gap_ps < 30
  echo "FAIL: retiming gap below 30 ps"
  let fails = fails + 1
end
if setup_gap_meas_ps < setup_gap_ps or hold_gap_meas_ps < hold_gap_ps
  echo "FAIL: a measured retiming gap lies under its bound"
  let fails = fails + 1
end
if power_uw > 80
  echo "FAIL: power above the 0.08 mW budget"
  let fails = fails + 1
end
if cin_tap_ff > 0.5
  echo "FAIL: tap load above 0.5 fF"
  let fails = fails + 1
end
echo "fails = $&fails"
rusage totaltime
.endc
.end
