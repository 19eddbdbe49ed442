Receiver bench: CKIN through 50 ohm and 60 fF, the delay line on REFL and REFLB, the divider on REFD
.include header.spice
.include spice/receiver.sp
.include spice/divider.sp
.include spice/delay_line.sp

.param fin=4.0e9
.param duty=0.5
.param tedge=25p
.param dvrx=0

* supplies, split so that each block's power reads apart
* The receiver supply steps down by dvrx at 0.7 ns and up by dvrx at 1.2 ns. Every run
* starts from the nominal supply, because the line's operating point fails to converge
* at some corners with the supply 10 mV off.
Vrx vdd_rx 0 pwl(0 {vdd} 0.7n {vdd} 0.72n {vdd-dvrx} 1.2n {vdd-dvrx} 1.22n {vdd+dvrx})
Vdiv vdd_div 0 {vdd}
Vreg vreg 0 {0.88*vdd}

* line held at band 7, mid control
Vctrl vctrl 0 {15/28*vdd}
Vband band 0 {vdd}

* input clock
Vck src 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty/fin-tedge} {1/fin})
Rs src ckin {50*res_scale}
Cs ckin 0 {60f*cap_scale}

Xrx ckin refl reflb refd vdd_rx 0 receiver
Xdiv refd ckdiv vdd_div 0 divider
Xline refl reflb vctrl band band band p0 p1 p2 p3 p4 p5 p6 p7 p8 p8d ps vreg 0 delay_line

* loads: wire on the line inputs, detector on P0 and P8D, interpolator pair and sampler
* on P1..P8, sampler clocks on PS, flip-flop clocks on CKDIV
Cw_refl refl 0 {wire_c}
Cw_reflb reflb 0 {wire_c}
Cp0 p0 0 {0.6f*cap_scale}
Cp1 p1 0 {0.8f*cap_scale}
Cp2 p2 0 {0.8f*cap_scale}
Cp3 p3 0 {0.8f*cap_scale}
Cp4 p4 0 {0.8f*cap_scale}
Cp5 p5 0 {0.8f*cap_scale}
Cp6 p6 0 {0.8f*cap_scale}
Cp7 p7 0 {0.8f*cap_scale}
Cp8 p8 0 {0.8f*cap_scale}
Cp8d p8d 0 {0.6f*cap_scale}
Cps ps 0 {1.0f*cap_scale}
Cdiv ckdiv 0 {10f*cap_scale}

.options method=trap
.tran 0.5p 1.7n 0 0.5p

.control
set fails = 0

* Each case is a frequency and an input duty. The skews are read at half the receiver's
* supply: rising REFL against falling REFLB, then falling REFL against rising REFLB.
foreach f 4.0e9 3.2e9
 foreach d 0.5 0.45 0.55
  alterparam fin = $f
  alterparam duty = $d
  reset
  let stop = 6/$f + 1e-10
  tran 0.5p $&stop 0 0.5p
  let vh = 0.5*v(vdd_rx)[0]
  let vc = 0.5*v(vdd_div)[0]
  let vlo = 0.2*v(vdd_rx)[0]
  let vhi = 0.8*v(vdd_rx)[0]
  let per = 1/$f
  let t0 = 5*per
  let tp = 2*per
  let mhz = floor($f/1e6 + 0.5)
  let pct = floor(100*$d + 0.5)

* a meas that fails keeps its last value, so every time is preset and checked
  let t_ck = 0
  let t_lr = 0
  let t_lf = 0
  let t_br = 0
  let t_bf = 0
  let t_lr0 = 0
  let t_lr1 = 0
  let t_lf0 = 0
  let t_lf1 = 0
  let t_br0 = 0
  let t_br1 = 0
  let t_bf0 = 0
  let t_bf1 = 0
  let t_xr = 0
  let t_xf = 0
  meas tran t_ck when v(ckin)=$&vc rise=1 td=$&t0
  meas tran t_lr when v(refl)=$&vh rise=1 td=$&t0
  meas tran t_lf when v(refl)=$&vh fall=1 td=$&t0
  meas tran t_br when v(reflb)=$&vh rise=1 td=$&t0
  meas tran t_bf when v(reflb)=$&vh fall=1 td=$&t0
  meas tran t_lr0 when v(refl)=$&vlo rise=1 td=$&t0
  meas tran t_lr1 when v(refl)=$&vhi rise=1 td=$&t0
  meas tran t_lf0 when v(refl)=$&vhi fall=1 td=$&t0
  meas tran t_lf1 when v(refl)=$&vlo fall=1 td=$&t0
  meas tran t_br0 when v(reflb)=$&vlo rise=1 td=$&t0
  meas tran t_br1 when v(reflb)=$&vhi rise=1 td=$&t0
  meas tran t_bf0 when v(reflb)=$&vhi fall=1 td=$&t0
  meas tran t_bf1 when v(reflb)=$&vlo fall=1 td=$&t0
  meas tran t_xr when v(refl)=v(reflb) rise=1 td=$&t0
  meas tran t_xf when v(refl)=v(reflb) fall=1 td=$&t0
  let found = t_ck*t_lr*t_lf*t_br*t_bf*t_lr0*t_lr1*t_lf0*t_lf1*t_br0*t_br1*t_bf0*t_bf1*t_xr*t_xf
  if found = 0
    echo "error: a measurement found no edge at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  meas tran v_xr find v(refl) at=$&t_xr
  meas tran v_xf find v(refl) at=$&t_xf
  meas tran q_rx integ i(vrx) from=$&tp to=$&t0

  let delay = (t_lr - t_ck)*1e12
  let skew_r = (t_lr - t_bf)*1e12
  let skew_f = (t_lf - t_br)*1e12
  let duty_l = 100*(t_lf - t_lr)/per
  if duty_l < 0
    let duty_l = duty_l + 100
  end
  let duty_b = 100*(t_bf - t_br)/per
  if duty_b < 0
    let duty_b = duty_b + 100
  end
  let rise_l = (t_lr1 - t_lr0)*1e12
  let fall_l = (t_lf1 - t_lf0)*1e12
  let rise_b = (t_br1 - t_br0)*1e12
  let fall_b = (t_bf1 - t_bf0)*1e12
  let cross_r = 100*v_xr/v(vdd_rx)[0]
  let cross_f = 100*v_xf/v(vdd_rx)[0]
  let power = -q_rx*v(vdd_rx)[0]/(t0 - tp)*1e3

  echo "receiver.f{$&mhz}_d{$&pct}.delay_ps = $&delay"
  echo "receiver.f{$&mhz}_d{$&pct}.skew_rise_ps = $&skew_r"
  echo "receiver.f{$&mhz}_d{$&pct}.skew_fall_ps = $&skew_f"
  echo "receiver.f{$&mhz}_d{$&pct}.duty_refl_pct = $&duty_l"
  echo "receiver.f{$&mhz}_d{$&pct}.duty_reflb_pct = $&duty_b"
  echo "receiver.f{$&mhz}_d{$&pct}.rise_refl_ps = $&rise_l"
  echo "receiver.f{$&mhz}_d{$&pct}.rise_reflb_ps = $&rise_b"
  echo "receiver.f{$&mhz}_d{$&pct}.fall_refl_ps = $&fall_l"
  echo "receiver.f{$&mhz}_d{$&pct}.fall_reflb_ps = $&fall_b"
  echo "receiver.f{$&mhz}_d{$&pct}.cross_rise_pct = $&cross_r"
  echo "receiver.f{$&mhz}_d{$&pct}.cross_fall_pct = $&cross_f"
  echo "receiver.f{$&mhz}_d{$&pct}.power_mw = $&power"

* REFL rising within half a cycle of CKIN rising also proves the polarity
  if delay > 0.5*per*1e12
    echo "error: REFL does not follow CKIN in phase at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if abs(skew_r) > 0.3 or abs(skew_f) > 0.3
    echo "error: REFL/REFLB skew $&skew_r ps rising, $&skew_f ps falling at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if abs(duty_l - pct) > 1 or abs(duty_b - 100 + pct) > 1
    echo "error: output duty $&duty_l and $&duty_b % for $&pct % at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if abs(rise_l - rise_b) > 0.5 or abs(fall_l - fall_b) > 0.5
    echo "error: REFL and REFLB edges differ at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if abs(cross_r - 50) > 2 or abs(cross_f - 50) > 2
    echo "error: REFL and REFLB cross away from mid-supply at {$&mhz} MHz, {$&pct} % duty"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
 end
end

* Supply sensitivity: the 100 MHz ripple is slow against the delay, so we step the
* receiver supply from 10 mV low to 10 mV high within one run and take the delay change
* for 20 mV. The CKIN swing stays put, as the forwarded clock does not share our supply.
alterparam fin = 4.0e9
alterparam duty = 0.5
alterparam dvrx = 0.01
reset
tran 0.5p 1.7n 0 0.5p
let vd = v(vdd_div)[0]
let vc = 0.5*vd
let vh_low = 0.5*(vd - 0.01)
let vh_high = 0.5*(vd + 0.01)
let t_ckr_low = 0
let t_lr_low = 0
let t_ckf_low = 0
let t_lf_low = 0
let t_ckr_high = 0
let t_lr_high = 0
let t_ckf_high = 0
let t_lf_high = 0
meas tran t_ckr_low when v(ckin)=$&vc rise=1 td=0.95n
meas tran t_lr_low when v(refl)=$&vh_low rise=1 td=0.95n
meas tran t_ckf_low when v(ckin)=$&vc fall=1 td=0.95n
meas tran t_lf_low when v(refl)=$&vh_low fall=1 td=0.95n
meas tran t_ckr_high when v(ckin)=$&vc rise=1 td=1.45n
meas tran t_lr_high when v(refl)=$&vh_high rise=1 td=1.45n
meas tran t_ckf_high when v(ckin)=$&vc fall=1 td=1.45n
meas tran t_lf_high when v(refl)=$&vh_high fall=1 td=1.45n
let found = t_ckr_low*t_lr_low*t_ckf_low*t_lf_low*t_ckr_high*t_lr_high*t_ckf_high*t_lf_high
if found = 0
  echo "error: a measurement found no edge in the supply step"
  let nfail = $fails + 1
  set fails = "$&nfail"
end
let shift_rise = abs((t_lr_high - t_ckr_high) - (t_lr_low - t_ckr_low))*1e12
let shift_fall = abs((t_lf_high - t_ckf_high) - (t_lf_low - t_ckf_low))*1e12
echo "receiver.supply_rise_ps_per_20mv = $&shift_rise"
echo "receiver.supply_fall_ps_per_20mv = $&shift_fall"
if shift_rise > 1 or shift_fall > 1
  echo "error: receiver delay moves more than 1 ps for 20 mV of supply"
  let nfail = $fails + 1
  set fails = "$&nfail"
end

echo "receiver.failures = $fails"
.endc
.end
