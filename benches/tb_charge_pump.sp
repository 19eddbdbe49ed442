Ramtine charge pump bench
.include header.spice
.include spice/charge_pump.sp

.options method=trap noinit

* bench driver on its own supply, the size of a phase detector output stage
.subckt tb_charge_pump_inverter A Y VDD VSS
Np Y A VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins: phase detector output stage
Nn Y A VSS VSS nmos_slvt l=20n nfin=2 $ 2 fins: phase detector output stage
.ends tb_charge_pump_inverter

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* controls, each an ideal source through an inverter; the inverters invert, so
* a source low means its control high
Vupi upi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vupbi upbi 0 dc 0 pwl(0 0 1 0)
Vdni dni 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdnbi dnbi 0 dc 0 pwl(0 0 1 0)
Vpresetb presetbi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vfastb fastbi 0 dc 0 pwl(0 0 1 0)
Vckb ckbi 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1.101n 2.222n)
Xd_up upi up vddb 0 tb_charge_pump_inverter
Xd_upb upbi upb vddb 0 tb_charge_pump_inverter
Xd_dn dni dn vddb 0 tb_charge_pump_inverter
Xd_dnb dnbi dnb vddb 0 tb_charge_pump_inverter
Xd_pre presetbi preset vddb 0 tb_charge_pump_inverter
Xd_fast fastbi fastsel vddb 0 tb_charge_pump_inverter
Xd_ck ckbi ckdiv vddb 0 tb_charge_pump_inverter

* VCTRL holder: closed, it pins VCTRL to Vhold and measures the pump current;
* open, VCTRL floats on the loop capacitor
Vhold hold 0 dc 0.4 pwl(0 0.4 1 0.4)
Vswitch swc 0 dc 1 pwl(0 1 1 1)
Shold hold vctrl swc 0 tb_charge_pump_switch
.model tb_charge_pump_switch sw vt=0.5 vh=0 ron=1 roff=1e14

Xpump up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump

* loads: the delay line's starving gates (ten stages of two 4-fin devices and the
* 2-fin replica) with their drains near mid-rail, and a logic gate on each flag
Nl_vctrl ldrain vctrl 0 0 nmos_slvt l=40n nfin=82 $ 82 fins: the delay line's VCTRL gate area
Vl_drain ldrain 0 0.3
Xl_hi vhi vhi_load vddb 0 tb_charge_pump_inverter
Xl_lo vlo vlo_load vddb 0 tb_charge_pump_inverter

.control
set noaskquit
set nfail = 0

* corner supply, kept as a variable so that every plot sees it
dc vhold 0.4 0.4 0.1
let vdd_v = v(vdd)
let half_v = v(vdd) / 2
set vddv = "$&vdd_v"
set halfv = "$&half_v"

* up and down currents against a held VCTRL
alter vupi dc=0
alter vupbi dc=$vddv
dc vhold 0.05 0.65 0.01
let i_up = i(vhold)
alter vupi dc=$vddv
alter vupbi dc=0
alter vdni dc=0
alter vdnbi dc=$vddv
dc vhold 0.05 0.65 0.01
let i_dn = -i(vhold)
alter vdni dc=$vddv
alter vdnbi dc=0

* idle current into VCTRL with both controls low: leakage the loop must cancel
dc vhold 0.05 0.65 0.01
let i_idle = i(vhold)
let i_up = dc2.i_up
let i_dn = dc3.i_dn
let sweep = v(hold)
let mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)

* printed from 0.20 to 0.55 V, checked over the 0.30 to 0.50 V window
let k = 15
while k <= 50
  let vk = sweep[k]
  let iu = 1e6 * i_up[k]
  let id = 1e6 * i_dn[k]
  let mm = mismatch[k]
  let mv = floor(1000 * vk + 0.5)
  echo "pump.i_up_ua_$&mv = $&iu"
  echo "pump.i_dn_ua_$&mv = $&id"
  echo "pump.mismatch_pct_$&mv = $&mm"
  let leak = 1e9 * i_idle[k]
  echo "pump.idle_leak_na_$&mv = $&leak"
  if (vk > 0.295) & (vk < 0.505) & (abs(mm) > 2)
    echo "error: up/down mismatch $&mm % at VCTRL = $&vk V"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  let k = k + 5
end

* headroom: the contiguous range around 0.40 V with the mismatch within 2 %
let k = 35
while (k > 0) & (abs(mismatch[k - 1]) <= 2)
  let k = k - 1
end
let v_low = sweep[k]
let k = 35
while (k < length(sweep) - 1) & (abs(mismatch[k + 1]) <= 2)
  let k = k + 1
end
let v_high = sweep[k]
echo "pump.match_2pct_low_v = $&v_low"
echo "pump.match_2pct_high_v = $&v_high"
let i_cp_ua = 1e6 * (i_up[35] + i_dn[35]) / 2
set icp = "$&i_cp_ua"
echo "pump.i_cp_ua = $&i_cp_ua"
let leak_max = 0
let k = 25
while k <= 45
  if abs(i_idle[k]) > leak_max
    let leak_max = abs(i_idle[k])
  end
  let k = k + 1
end
let leak_max = 1e9 * leak_max
let leak_ps = 250 * leak_max / (1000 * i_cp_ua)
echo "pump.idle_leak_phase_ps = $&leak_ps"
if leak_ps > 0.5
  echo "error: idle leakage $&leak_max nA costs $&leak_ps ps of static phase at 4 GHz"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if (i_cp_ua < 10) | (i_cp_ua > 40)
  echo "error: I_CP $&i_cp_ua uA is off the 20 uA design by more than 2x"
  let nf = $nfail + 1
  set nfail = "$&nf"
end

* one overlap event (UP and DN both high for 25 ps) and, as known answers, a
* 25 ps UP-only and DN-only pulse; charge into the held VCTRL
alter @vupi[pwl] = [ 0 $vddv 1.5n $vddv 1.51n 0 1.525n 0 1.535n $vddv 2.7n $vddv 2.71n 0 2.725n 0 2.735n $vddv ]
* the complements lag by 2.5 ps, as the detector's UPB and DNB do
alter @vupbi[pwl] = [ 0 0 1.5025n 0 1.5125n $vddv 1.5275n $vddv 1.5375n 0 2.7025n 0 2.7125n $vddv 2.7275n $vddv 2.7375n 0 ]
alter @vdni[pwl] = [ 0 $vddv 1.5n $vddv 1.51n 0 1.525n 0 1.535n $vddv 3.9n $vddv 3.91n 0 3.925n 0 3.935n $vddv ]
alter @vdnbi[pwl] = [ 0 0 1.5025n 0 1.5125n $vddv 1.5275n $vddv 1.5375n 0 3.9025n 0 3.9125n $vddv 3.9275n $vddv 3.9375n 0 ]
foreach vc 0.3 0.4 0.5
  alter vhold dc=$vc
  alter @vhold[pwl] = [ 0 $vc 1 $vc ]
  tran 1p 5n 0 1p
  let q_base = 0
  let q_both = 0
  let q_up = 0
  let q_dn = 0
  meas tran q_base integ i(vhold) from=0.3n to=1.3n
  meas tran q_both integ i(vhold) from=1.4n to=2.4n
  meas tran q_up integ i(vhold) from=2.6n to=3.6n
  meas tran q_dn integ i(vhold) from=3.8n to=4.8n
  let mv = floor(1000 * $vc + 0.5)
  let qb = 1e15 * (q_both - q_base)
  let qu = 1e15 * (q_up - q_base)
  let qd = 1e15 * (q_dn - q_base)
  let offset_ps = 1e3 * qb / $icp
  echo "pump.event_both_fc_$&mv = $&qb"
  echo "pump.event_up_fc_$&mv = $&qu"
  echo "pump.event_dn_fc_$&mv = $&qd"
  echo "pump.event_offset_ps_$&mv = $&offset_ps"
  if abs(offset_ps) > 0.5
    echo "error: overlap event leaves $&qb fC, $&offset_ps ps of phase, at VCTRL = $vc V"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if (qu < 0.25) | (qu > 1) | (qd > -0.25) | (qd < -1)
    echo "error: 25 ps pulse charges $&qu and $&qd fC are off 0.5 fC by more than 2x"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end
alter @vupi[pwl] = [ 0 $vddv 1 $vddv ]
alter @vupbi[pwl] = [ 0 0 1 0 ]
alter @vdni[pwl] = [ 0 $vddv 1 $vddv ]
alter @vdnbi[pwl] = [ 0 0 1 0 ]

* preset taps, then settling from 0 and from VDD to within 5 mV of each tap;
* PRESET rises at 1 ns. A transient starts from the dc values of its sources,
* so each alter below sets both.
alter vswitch dc=0
alter vpresetb dc=0
alter vfastb dc=0
op
let tap_fast = v(xpump.vfast)
let tap_mv = 1000 * (tap_fast - 41 / 70 * $vddv)
set tapfast = "$&tap_fast"
echo "pump.vfast_error_mv = $&tap_mv"
if abs(tap_mv) > 10
  echo "error: the search level is $&tap_mv mV off 41/70 of VDD"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
alter vfastb dc=$vddv
op
let tap_mid = v(xpump.vmid)
let tap_mv = 1000 * (tap_mid - 15 / 28 * $vddv)
set tapmid = "$&tap_mid"
echo "pump.vmid_error_mv = $&tap_mv"
if abs(tap_mv) > 10
  echo "error: VMID is $&tap_mv mV off 15/28 of VDD"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
alter vswitch dc=1
alter vpresetb dc=$vddv
alter @vswitch[pwl] = [ 0 1 0.5n 1 0.51n 0 ]
alter @vpresetb[pwl] = [ 0 $vddv 1n $vddv 1.01n 0 ]
foreach case 1 2 3 4
  if $case < 3
    alter vfastb dc=0
    alter @vfastb[pwl] = [ 0 0 1 0 ]
    set tapv = $tapfast
  else
    alter vfastb dc=$vddv
    alter @vfastb[pwl] = [ 0 $vddv 1 $vddv ]
    set tapv = $tapmid
  end
  if ($case = 1) | ($case = 3)
    alter vhold dc=0
    alter @vhold[pwl] = [ 0 0 1 0 ]
    set band = -0.005
  else
    alter vhold dc=$vddv
    alter @vhold[pwl] = [ 0 $vddv 1 $vddv ]
    set band = 0.005
  end
  if $case = 1
    set name = fast_from_0
  end
  if $case = 2
    set name = fast_from_vdd
  end
  if $case = 3
    set name = mid_from_0
  end
  if $case = 4
    set name = mid_from_vdd
  end
  tran 1p 18n 0 1p
  let t_edge = 0
  let v_end = v(vctrl)[length(v(vctrl)) - 1]
  let err_mv = 1000 * (v_end - $tapv)
  let edge = $tapv + $band
  set edgev = "$&edge"
  meas tran t_edge when v(vctrl)=$edgev cross=last
  let t_ns = 1e9 * (t_edge - 1e-9)
  echo "pump.preset_ns_$name = $&t_ns"
  if (t_ns > 16.5) | (t_ns < 0) | (abs(err_mv) > 5)
    echo "error: preset $name takes $&t_ns ns to 5 mV of its tap and ends $&err_mv mV off"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end
alter @vswitch[pwl] = [ 0 1 1 1 ]
alter @vpresetb[pwl] = [ 0 $vddv 1 $vddv ]
alter vfastb dc=0
alter @vfastb[pwl] = [ 0 0 1 0 ]

* comparator trips: VCTRL ramps 1.5 mV/ns from 6 mV under each threshold,
* CKDIV at 450 MHz; one run a threshold, so that each starts settled
alter @vckb[pulse] = [ $vddv 0 0.5n 10p 10p 1.101n 2.222n ]
foreach side 6 9
  let thr = $side / 14 * $vddv
  let ramp_a = thr - 0.006
  let ramp_b = thr + 0.012
  set thrv = "$&thr"
  set rampa = "$&ramp_a"
  set rampb = "$&ramp_b"
  alter vhold dc=$rampa
  alter @vhold[pwl] = [ 0 $rampa 1n $rampa 13n $rampb ]
  tran 1p 13n 0 1p
  let lo_start = 0
  let hi_start = 1
  let v_trip = 0
  let start_ok = 0
  meas tran lo_start find v(vlo) at=1n
  meas tran hi_start find v(vhi) at=1n
  if $side = 6
    meas tran v_trip find v(vctrl) when v(vlo)=$halfv fall=1 td=1n
    let start_ok = (lo_start gt $halfv) & (hi_start lt $halfv)
    let trip_mv = 1000 * (v_trip - $thrv)
    echo "pump.vlo_trip_v = $&v_trip"
    echo "pump.vlo_trip_error_mv = $&trip_mv"
  else
    meas tran v_trip find v(vctrl) when v(vhi)=$halfv rise=1 td=1n
    let start_ok = (lo_start lt $halfv) & (hi_start lt $halfv)
    let trip_mv = 1000 * (v_trip - $thrv)
    echo "pump.vhi_trip_v = $&v_trip"
    echo "pump.vhi_trip_error_mv = $&trip_mv"
  end
  if (abs(trip_mv) > 10) | (start_ok = 0)
    echo "error: the comparator at $side/14 VDD trips at $&v_trip V, $&trip_mv mV off, or starts wrong"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* kickback onto VCTRL floating at the VHI threshold, where that comparator
* decides slowest, and idle power over two CKDIV periods
let thr_hi = 5 / 7 * $vddv
set thrhi = "$&thr_hi"
alter @vswitch[pwl] = [ 0 1 1n 1 1.01n 0 ]
alter vhold dc=$thrhi
alter @vhold[pwl] = [ 0 $thrhi 1 $thrhi ]
tran 1p 7.5n 0 1p
let v_max = 1
let v_min = 0
let i_avg = 0
meas tran v_max max v(vctrl) from=2.5n to=7.5n
meas tran v_min min v(vctrl) from=2.5n to=7.5n
meas tran i_avg avg i(vdd) from=2.722n to=7.166n
let kick_mv = 1000 * (v_max - v_min)
let power_uw = -1e6 * i_avg * $vddv
echo "pump.kickback_mv = $&kick_mv"
echo "pump.power_uw = $&power_uw"
if (kick_mv > 0.5) | (power_uw <= 0)
  echo "error: VCTRL moves $&kick_mv mV peak to peak with the comparators clocked, power $&power_uw uW"
  let nf = $nfail + 1
  set nfail = "$&nf"
end

echo "pump.fail = $nfail"
.endc
.end
