* tb_interpolator: CKSAMP delay against the code at 4.0 and 3.2 GHz
.include header.spice
.include spice/interpolator.sp

.param vreg={0.88*vdd}
.param freq=4e9
.param per={1/freq}
.param edge=10p
.csparam vddc={vdd}
.csparam vregc={vreg}

* supplies
Vvdd VDD 0 {vdd}
Vvreg VREG 0 {vreg}

* eight phases: ideal pulses that fall at k*T/8, inverted by tap-like buffers on VREG
* Q5..Q8 start low so that the operating point sees a real tap snapshot, four taps
* high and four low.
Vq1 Q1 0 pulse({vreg} 0 {1*per/8} {edge} {edge} {per/2-edge} {per})
Vq2 Q2 0 pulse({vreg} 0 {2*per/8} {edge} {edge} {per/2-edge} {per})
Vq3 Q3 0 pulse({vreg} 0 {3*per/8} {edge} {edge} {per/2-edge} {per})
Vq4 Q4 0 pulse({vreg} 0 {4*per/8} {edge} {edge} {per/2-edge} {per})
Vq5 Q5 0 pulse(0 {vreg} {1*per/8} {edge} {edge} {per/2-edge} {per})
Vq6 Q6 0 pulse(0 {vreg} {2*per/8} {edge} {edge} {per/2-edge} {per})
Vq7 Q7 0 pulse(0 {vreg} {3*per/8} {edge} {edge} {per/2-edge} {per})
Vq8 Q8 0 pulse(0 {vreg} {4*per/8} {edge} {edge} {per/2-edge} {per})
Xb1 Q1 P1 VREG 0 tb_tapbuf
Xb2 Q2 P2 VREG 0 tb_tapbuf
Xb3 Q3 P3 VREG 0 tb_tapbuf
Xb4 Q4 P4 VREG 0 tb_tapbuf
Xb5 Q5 P5 VREG 0 tb_tapbuf
Xb6 Q6 P6 VREG 0 tb_tapbuf
Xb7 Q7 P7 VREG 0 tb_tapbuf
Xb8 Q8 P8 VREG 0 tb_tapbuf

.subckt tb_tapbuf A Y VR VS
Nn Y A VS VS nmos_slvt l=20n nfin=3 $ tap buffer strength of the line
Np Y A VR VR pmos_slvt l=20n nfin=3 $ tap buffer strength of the line
.ends tb_tapbuf

* code inputs, set per code in the loop below
Vsele0 SELE0 0 dc 0
Vsele1 SELE1 0 dc 0
Vsele2 SELE2 0 dc 0
Vsele3 SELE3 0 dc 0
Vselo0 SELO0 0 dc 0
Vselo1 SELO1 0 dc 0
Vselo2 SELO2 0 dc 0
Vselo3 SELO3 0 dc 0
Vw1 W1 0 dc 0
Vw2 W2 0 dc 0
Vw3 W3 0 dc 0
Vw4 W4 0 dc 0
Vw5 W5 0 dc 0
Vw6 W6 0 dc 0
Vw7 W7 0 dc 0
Vw8 W8 0 dc 0
Vw9 W9 0 dc 0
Vw10 W10 0 dc 0
Vw11 W11 0 dc 0
Vw12 W12 0 dc 0
Vw13 W13 0 dc 0
Vw14 W14 0 dc 0
Vw15 W15 0 dc 0
Vw16 W16 0 dc 0

* band of the line at each frequency, as the controller picks it at tt
Vband0 BAND0 0 dc 0
Vband1 BAND1 0 dc 0
Vband2 BAND2 0 dc 0

Xpi P1 P2 P3 P4 P5 P6 P7 P8 SELE0 SELE1 SELE2 SELE3 SELO0 SELO1 SELO2 SELO3
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 BAND0 BAND1 BAND2 CKSAMP VDD VREG 0
+ interpolator

* eight sampler clock inputs
Cload CKSAMP 0 {8f*cap_scale}

.options method=trap noopiter
.control
set noaskquit

* Each code is its own transient of 1 to 2 s, so by default we run one segment and
* the change into the next, codes 0 to 17, at both frequencies. Codes past 127 wrap
* to the start one period later, so first = 0 and last = 128 sweeps every code and
* the wrap step (about 10 minutes of CPU).
setplot const
let first = 0
let last = 17
let vhi = vddc
let vck = vddc/2
let vtap = vregc/2
let failed = 0
let power_mw = 0

save v(p1) v(cksamp) i(vvdd) i(vvreg)
foreach freq 4e9 3.2e9
  setplot const
  alterparam freq = $freq
  reset

  * band 4 at 4.0 GHz and band 7 at 3.2 GHz
  if $freq eq 4e9
    alter vband0 dc = 0
    alter vband1 dc = 0
    alter vband2 dc = vhi
  else
    alter vband0 dc = vhi
    alter vband1 dc = vhi
    alter vband2 dc = vhi
  end
  let per = 1/$freq
  let tmeas = 3*per
  let tstop = 4.4*per
  let codes = first + vector(last - first + 1)
  let ncodes = length(codes)
  let dly = vector(ncodes)*0

  let index = 0
  while index lt ncodes
    * code to selects and weight count
    let code = codes[index]
    let code = code - 128*floor(code/128)
    let segment = floor(code/16)
    let fine = code - 16*segment
    let pairsel = floor(segment/2)
    let oddseg = segment - 2*pairsel
    let esel = pairsel
    let osel = pairsel + oddseg
    let osel = osel - 4*(osel eq 4)
    let count = fine + oddseg*(16 - 2*fine)

    let level = vhi*(esel eq 0)
    alter vsele0 dc = level
    let level = vhi*(esel eq 1)
    alter vsele1 dc = level
    let level = vhi*(esel eq 2)
    alter vsele2 dc = level
    let level = vhi*(esel eq 3)
    alter vsele3 dc = level
    let level = vhi*(osel eq 0)
    alter vselo0 dc = level
    let level = vhi*(osel eq 1)
    alter vselo1 dc = level
    let level = vhi*(osel eq 2)
    alter vselo2 dc = level
    let level = vhi*(osel eq 3)
    alter vselo3 dc = level
    foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let level = vhi*($unit le count)
      alter vw$unit dc = level
    end

    tran 1p $&tstop 0 1p
    let tp1 = -1
    let tck = -1
    meas tran tp1 when v(p1)=$&vtap rise=1 td=$&tmeas
    meas tran tck when v(cksamp)=$&vck rise=1 td=$&tp1
    let failed = failed + (tp1 lt 0) + (tck lt 0)
    let dly[index] = tck - tp1

    * power drawn from VDD over one cycle at 4.0 GHz, VREG's share through the regulator
    if (index eq 0) & ($freq eq 4e9)
      let tpow = tmeas + per
      meas tran ivdd avg i(vvdd) from=$&tmeas to=$&tpow
      meas tran ivreg avg i(vvreg) from=$&tmeas to=$&tpow
      let power_mw = -(ivdd + ivreg)*vddc*1e3
    end
    destroy $curplot
    let index = index + 1
  end

  * unwrap the delay so that it rises with the code
  setplot const
  let index = 1
  while index lt ncodes
    let previous = dly[index-1]
    let current = dly[index]
    while current lt (previous - per/2)
      let current = current + per
    end
    let dly[index] = current
    let index = index + 1
  end

  * steps per code, monotonicity, worst step deviation, INL against a line of slope T/128
  * inl_ps takes the best offset for that line, inl_endpoint_ps pins it to the first code.
  let ideal = per/128
  let nsteps = ncodes - 1
  let steps = vector(nsteps)*0
  let errors = vector(ncodes)*0
  let index = 0
  while index lt ncodes
    let errors[index] = dly[index] - dly[0] - (codes[index] - first)*ideal
    if index lt (ncodes - 1)
      let steps[index] = (dly[index+1] - dly[index])/(codes[index+1] - codes[index])
    end
    let index = index + 1
  end
  let monotonic = vecmin(steps) gt 0
  let step_dev_ps = vecmax(abs(steps - ideal))*1e12
  let inl_ps = (vecmax(errors) - vecmin(errors))/2*1e12
  let inl_endpoint_ps = vecmax(abs(errors))*1e12
  let step_min_ps = vecmin(steps)*1e12
  let step_max_ps = vecmax(steps)*1e12
  let ideal_ps = ideal*1e12

  if $freq eq 4e9
    set tag = f4g0
  else
    set tag = f3g2
  end
  let index = 0
  while index lt ncodes
    let code = codes[index]
    let shown = dly[index]*1e12
    echo "pi_{$tag}.delay_ps[$&code] = $&shown"
    if index lt nsteps
      let shown = steps[index]*1e12
      echo "pi_{$tag}.step_ps[$&code] = $&shown"
    end
    let index = index + 1
  end
  echo "pi_{$tag}.ideal_step_ps = $&ideal_ps"
  echo "pi_{$tag}.step_min_ps = $&step_min_ps"
  echo "pi_{$tag}.step_max_ps = $&step_max_ps"
  echo "pi_{$tag}.step_dev_ps = $&step_dev_ps"
  echo "pi_{$tag}.monotonic = $&monotonic"
  echo "pi_{$tag}.inl_ps = $&inl_ps"
  echo "pi_{$tag}.inl_endpoint_ps = $&inl_endpoint_ps"
  if monotonic eq 0
    echo "FAIL pi_{$tag}: delay does not rise with every code"
  end
  if (inl_ps gt 3) | (inl_endpoint_ps gt 3)
    echo "FAIL pi_{$tag}: INL above 3 ps"
  end
end

* delay per volt of VDD at code 8, 4.0 GHz, band 4, with VREG held
setplot const
alterparam freq = 4e9
reset
let per = 1/4e9
let tmeas = 3*per
let tstop = 4.4*per
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = vhi
alter vsele0 dc = vhi
alter vsele1 dc = 0
alter vsele2 dc = 0
alter vsele3 dc = 0
alter vselo0 dc = vhi
alter vselo1 dc = 0
alter vselo2 dc = 0
alter vselo3 dc = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let level = vhi*($unit le 8)
  alter vw$unit dc = level
end
let supply_dly = vector(2)*0
let index = 0
foreach supply 0.01 -0.01
  let level = vddc + $supply
  alter vvdd dc = level
  let vck = level/2
  tran 0.25p $&tstop 0 0.25p
  let tp1 = -1
  let tck = -1
  meas tran tp1 when v(p1)=$&vtap rise=1 td=$&tmeas
  meas tran tck when v(cksamp)=$&vck rise=1 td=$&tp1
  let failed = failed + (tp1 lt 0) + (tck lt 0)
  let supply_dly[index] = tck - tp1
  destroy $curplot
  let index = index + 1
end
alter vvdd dc = vddc
let delay_per_vdd_ps_per_v = (supply_dly[0] - supply_dly[1])/0.02*1e12
echo "pi.delay_per_vdd_ps_per_v = $&delay_per_vdd_ps_per_v"

echo "pi.power_mw = $&power_mw"
echo "pi.failed_measurements = $&failed"
if failed gt 0
  echo "FAIL pi: a crossing was not found"
end
if power_mw gt 0.3
  echo "FAIL pi: power above the 0.3 mW budget"
end
.endc
.end
