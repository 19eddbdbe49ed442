Receiver bench: CKIN through 50 ohm and 60 fF, real divider on REFD
.include header.spice
.include spice/receiver.sp
.include spice/divider.sp

.param fin=4.0e9
.param tedge=25p
.param dvrx=0

* supplies, split so that each block's power reads apart
Vrx vdd_rx 0 {vdd+dvrx}
Vdiv vdd_div 0 {vdd}

* input clock
Vck src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rs src ckin {50*res_scale}
Cs ckin 0 {60f*cap_scale}

Xrx ckin refl reflb refd vdd_rx 0 receiver
Xdiv refd ckdiv vdd_div 0 divider

* loads: first line stage and a tap buffer on each line input, flip-flop clocks on CKDIV
Cl refl 0 {1.5f*cap_scale}
Clb reflb 0 {1.5f*cap_scale}
Cdiv ckdiv 0 {10f*cap_scale}

.options method=trap
.tran 0.5p 4.2n 0 0.5p

.control
set fails = 0
foreach f 4.0e9 3.2e9
  alterparam fin=$f
  reset
  run
  let vh = 0.5*v(vdd_rx)[0]
  let vc = 0.5*v(vdd_div)[0]
  let per = 1/$f
  let t0 = 10*per
  let tp = 4*per
  let mhz = floor($f/1e6 + 0.5)
  meas tran t_ck when v(ckin)=$&vc rise=1 td=$&t0
  meas tran t_lr when v(refl)=$&vh rise=1 td=$&t0
  meas tran t_lf when v(refl)=$&vh fall=1 td=$&t0
  meas tran t_br when v(reflb)=$&vh rise=1 td=$&t0
  meas tran t_bf when v(reflb)=$&vh fall=1 td=$&t0
  meas tran q_rx integ i(vrx) from=$&tp to=$&t0

* rising REFL meets falling REFLB, then the other way round
  let delay = (t_lr - t_ck)*1e12
  let skew_r = (t_lr - t_bf)*1e12
  let skew_f = (t_lf - t_br)*1e12
  let skew = abs(skew_r)
  if abs(skew_f) > skew
    let skew = abs(skew_f)
  end
  let duty = 100*(t_lf - t_lr)/per
  if duty < 0
    let duty = duty + 100
  end
  let power = -q_rx*v(vdd_rx)[0]/(t0 - tp)*1e3

  echo "receiver.f{$&mhz}.delay_ps = $&delay"
  echo "receiver.f{$&mhz}.skew_rise_ps = $&skew_r"
  echo "receiver.f{$&mhz}.skew_fall_ps = $&skew_f"
  echo "receiver.f{$&mhz}.skew_ps = $&skew"
  echo "receiver.f{$&mhz}.duty_pct = $&duty"
  echo "receiver.f{$&mhz}.power_mw = $&power"

* REFL rising within half a cycle of CKIN rising also proves the polarity
  if delay > 0.5*per*1e12
    echo "error: REFL does not follow CKIN in phase at $&mhz MHz"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if skew >= 2
    echo "error: REFL/REFLB skew $&skew ps at $&mhz MHz"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
end

* Supply sensitivity: the 100 MHz ripple is slow against the delay, so we step
* the receiver supply alone by +-10 mV and take the delay change for 20 mV. The
* CKIN swing stays put, as the forwarded clock does not share our supply.
alterparam fin=4.0e9
set t0 = 2.5e-9
foreach dv -0.01 0.01
  alterparam dvrx = $dv
  reset
  run
  let vh = 0.5*v(vdd_rx)[0]
  let vc = 0.5*v(vdd_div)[0]
  meas tran t_ckr when v(ckin)=$&vc rise=1 td=$t0
  meas tran t_lr when v(refl)=$&vh rise=1 td=$t0
  meas tran t_ckf when v(ckin)=$&vc fall=1 td=$t0
  meas tran t_lf when v(refl)=$&vh fall=1 td=$t0
  let rise = (t_lr - t_ckr)*1e12
  let fall = (t_lf - t_ckf)*1e12
  if $dv < 0
    set rise_low = "$&rise"
    set fall_low = "$&fall"
  else
    set rise_high = "$&rise"
    set fall_high = "$&fall"
  end
end
let shift_rise = abs($rise_low - $rise_high)
let shift_fall = abs($fall_low - $fall_high)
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
