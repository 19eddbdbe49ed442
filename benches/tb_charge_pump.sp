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
* cap_scale as a voltage, for the reference's known answer
Vcap capscale 0 {cap_scale}

* controls, each an ideal source through an inverter; the inverters invert, so
* a source low means its control high
Vupi upi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vupbi upbi 0 dc 0 pwl(0 0 1 0)
Vdni dni 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vdnbi dnbi 0 dc 0 pwl(0 0 1 0)
Vpresetb presetbi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vfastb fastbi 0 dc 0 pwl(0 0 1 0)
Xd_up upi up vddb 0 tb_charge_pump_inverter
Xd_upb upbi upb vddb 0 tb_charge_pump_inverter
Xd_dn dni dn vddb 0 tb_charge_pump_inverter
Xd_dnb dnbi dnb vddb 0 tb_charge_pump_inverter
Xd_pre presetbi preset vddb 0 tb_charge_pump_inverter
Xd_fast fastbi fastsel vddb 0 tb_charge_pump_inverter

* CKDIV starts at 0.5 ns; Vstop lifts the driver's input by VDD, which holds CKDIV low
Vckb ckbi ckstop dc {vdd} pulse({vdd} 0 0.5n 10p 10p 0.99n 2n)
Vstop ckstop 0 dc 0 pwl(0 0 1 0)
Xd_ck ckbi ckdiv vddb 0 tb_charge_pump_inverter

* VCTRL holder: closed, it pins VCTRL to Vhold and measures the pump current;
* open, VCTRL floats on the loop capacitor
Vhold hold 0 dc 0.4 pwl(0 0.4 1 0.4)
Vswitch swc 0 dc 1 pwl(0 1 1 1)
Shold hold vctrl swc 0 tb_charge_pump_switch
.model tb_charge_pump_switch sw vt=0.5 vh=0 ron=1 roff=1e14

Xpump up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump
* The comparators' set-reset latches start low; left to itself, the operating point
* sits on their balanced point.
.nodeset v(xpump.qhi)=0.05 v(xpump.xcmp_hi.qb)=0.65 v(xpump.qlo)=0.05 v(xpump.xcmp_lo.qb)=0.65

* loads: the delay line's starving gates (ten stages of two 4-fin devices and the
* 2-fin replica) with their drains near mid-rail, and a logic gate on each flag
Nl_vctrl ldrain vctrl 0 0 nmos_slvt l=40n nfin=82 $ 82 fins: the delay line's VCTRL gate area
Vl_drain ldrain 0 0.3
Xl_hi vhi vhi_load vddb 0 tb_charge_pump_inverter
Xl_lo vlo vlo_load vddb 0 tb_charge_pump_inverter

.control
set noaskquit
set nfail = 0

* corner supply, passive scale and the VCTRL levels over the window (VLO, halfway
* to VMID, VMID, the search level, VHI); they sit in the constants plot, so that
* every transient sees them
op
let vdd_now = v(vdd)
let half_now = v(vdd) / 2
let cap_now = v(capscale)
set vddv = "$&vdd_now"
set halfv = "$&half_now"
set capv = "$&cap_now"
setplot const
let vdd_v = $vddv
let cap_v = $capv
let level = vector(5)
let level[0] = 3 / 7 * vdd_v
let level[1] = 27 / 56 * vdd_v
let level[2] = 15 / 28 * vdd_v
let level[3] = 41 / 70 * vdd_v
let level[4] = 9 / 14 * vdd_v
let thr_hi = level[4]
let thr_lo = level[0]
let lv = level[2]
set lv2 = "$&lv"

* 500 MHz: reference start, up/down matching, overlap events, CKDIV stop and restart
* The reference starts from its floor when CKDIV starts at 0.5 ns and has 50 ns to
* settle. At each level VCTRL steps and settles for three CKDIV periods, then UP,
* DN and neither are held for four periods each. Currents are averaged over the last
* two periods of a window, so the reference ripple cancels.
let per = 2e-9
let tw = 4 * per
let tl = 3 * per + 3 * tw
set hlist = ( 0 $lv2 )
set ulist = ( 0 $vddv )
set ublist = ( 0 0 )
set dlist = ( 0 $vddv )
set dblist = ( 0 0 )
let last = level[2]
let k = 0
while k < 5
  let ta = 50.5e-9 + k * tl
  let ta1 = ta + 0.1e-9
  let tb = ta + 3 * per
  let tb1 = tb + 10e-12
  let tc = tb + tw
  let tc1 = tc + 10e-12
  let td = tc + tw
  let td1 = td + 10e-12
  let lv = level[k]
  set s_a = "$&ta"
  set s_a1 = "$&ta1"
  set s_b = "$&tb"
  set s_b1 = "$&tb1"
  set s_c = "$&tc"
  set s_c1 = "$&tc1"
  set s_d = "$&td"
  set s_d1 = "$&td1"
  set lvk = "$&lv"
  set lvl = "$&last"
  set hlist = ( $hlist $s_a $lvl $s_a1 $lvk )
  set ulist = ( $ulist $s_b $vddv $s_b1 0 $s_c 0 $s_c1 $vddv )
  set ublist = ( $ublist $s_b 0 $s_b1 $vddv $s_c $vddv $s_c1 0 )
  set dlist = ( $dlist $s_c $vddv $s_c1 0 $s_d 0 $s_d1 $vddv )
  set dblist = ( $dblist $s_c 0 $s_c1 $vddv $s_d $vddv $s_d1 0 )
  let last = level[k]
  let k = k + 1
end

* one overlap event (UP and DN both high for 25 ps) and, as known answers, a
* 25 ps UP-only and DN-only pulse, at VLO, VMID and VHI, with the complements
* 2.5 ps late; each window is one CKDIV period, so the comparators' kick and the
* reference ripple cancel against the quiet window before it
let te0 = 50.5e-9 + 5 * tl
foreach j 0 1 2
  let t0 = te0 + $j * 14e-9
  let t1 = t0 + 0.1e-9
  let lv = level[2 * $j]
  set s_0 = "$&t0"
  set s_1 = "$&t1"
  set lvk = "$&lv"
  set lvl = "$&last"
  set hlist = ( $hlist $s_0 $lvl $s_1 $lvk )
  let last = level[2 * $j]
  foreach which 1 2 3
    let te = t0 + 6.5e-9 + 2e-9 * $which
    let e1 = te + 10e-12
    let e2 = te + 25e-12
    let e3 = te + 35e-12
    let c0 = te + 2.5e-12
    let c1 = te + 12.5e-12
    let c2 = te + 27.5e-12
    let c3 = te + 37.5e-12
    set s0 = "$&te"
    set s1 = "$&e1"
    set s2 = "$&e2"
    set s3 = "$&e3"
    set b0 = "$&c0"
    set b1 = "$&c1"
    set b2 = "$&c2"
    set b3 = "$&c3"
    if $which < 3
      set ulist = ( $ulist $s0 $vddv $s1 0 $s2 0 $s3 $vddv )
      set ublist = ( $ublist $b0 0 $b1 $vddv $b2 $vddv $b3 0 )
    end
    if $which <> 2
      set dlist = ( $dlist $s0 $vddv $s1 0 $s2 0 $s3 $vddv )
      set dblist = ( $dblist $b0 0 $b1 $vddv $b2 $vddv $b3 0 )
    end
  end
end

* CKDIV stops low for 80 ns with VCTRL floating at VMID, then runs again
let ts = te0 + 42e-9
let ts1 = ts + 0.1e-9
let t_stop = ts + 1.1e-9
let t_run = t_stop + 80e-9
let t_end = t_run + 50e-9
let t_stop1 = t_stop + 10e-12
let t_run1 = t_run + 10e-12
set s_s = "$&ts"
set s_s1 = "$&ts1"
set s_stop = "$&t_stop"
set s_stop1 = "$&t_stop1"
set s_run = "$&t_run"
set s_run1 = "$&t_run1"
set s_end = "$&t_end"
set lvl = "$&last"
set hlist = ( $hlist $s_s $lvl $s_s1 $lv2 )
alter vhold dc=$lv2
alter @vhold[pwl] = [ $hlist ]
alter @vupi[pwl] = [ $ulist ]
alter @vupbi[pwl] = [ $ublist ]
alter @vdni[pwl] = [ $dlist ]
alter @vdnbi[pwl] = [ $dblist ]
alter @vswitch[pwl] = [ 0 1 $s_stop 1 $s_stop1 0 ]
alter @vstop[pwl] = [ 0 0 $s_stop 0 $s_stop1 $vddv $s_run $vddv $s_run1 0 ]
tran 1p $s_end 0 2p

* settled reference, its start and its ripple
let nbias_v = 0
let nref_v = 0
meas tran nbias_v avg v(xpump.nbias) from=40.5n to=50.5n
meas tran nref_v avg v(xpump.nref) from=40.5n to=50.5n
let target = nbias_v - 0.5e-3
set targetv = "$&target"
let t_start = 0
meas tran t_start when v(xpump.nbias)=$targetv cross=1
let start_ns = 1e9 * (t_start - 0.5e-9)
echo "pump.ref_nbias_v_500 = $&nbias_v"
echo "pump.ref_nref_v_500 = $&nref_v"
echo "pump.ref_start_ns_500 = $&start_ns"
if (start_ns < 0) | (start_ns > 45)
  echo "error: the reference takes $&start_ns ns to come within 0.5 mV of its level"
  let nf = $nfail + 1
  set nfail = "$&nf"
end

* each level in turn
let k = 0
while k < 5
  let ta = 50.5e-9 + k * tl
  let m_up = ta + 5 * per
  let m_dn = m_up + tw
  let m_idle = m_dn + tw
  let e_up = m_up + 2 * per
  let e_dn = e_up + tw
  let e_idle = e_dn + tw
  set mu = "$&m_up"
  set md = "$&m_dn"
  set mi = "$&m_idle"
  set eu = "$&e_up"
  set ed = "$&e_dn"
  set ei = "$&e_idle"
  let iu = 0
  let id = 0
  let ii = 0
  meas tran iu avg i(vhold) from=$mu to=$eu
  meas tran id avg i(vhold) from=$md to=$ed
  meas tran ii avg i(vhold) from=$mi to=$ei
  let vk = level[k]
  let mv = floor(1000 * vk + 0.5)
  let iu_ua = 1e6 * iu
  let id_ua = -1e6 * id
  let leak_na = 1e9 * ii
  let mm = 200 * (iu_ua - id_ua) / (iu_ua + id_ua)
  echo "pump.i_up_ua_$&mv = $&iu_ua"
  echo "pump.i_dn_ua_$&mv = $&id_ua"
  echo "pump.mismatch_pct_$&mv = $&mm"
  echo "pump.idle_leak_na_$&mv = $&leak_na"
  if abs(mm) > 2
    echo "error: up/down mismatch $&mm % at VCTRL = $&vk V"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  let leak_ps = 1e12 * per / 8 * abs(leak_na) / (500 * (iu_ua + id_ua))
  if leak_ps > 0.5
    echo "error: idle leakage $&leak_na nA costs $&leak_ps ps of static phase at VCTRL = $&vk V"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end

  * at VMID: I_CP, ripple, idle power and the reference's known answer
  if k = 2
    let i_cp = (iu_ua + id_ua) / 2
    echo "pump.i_cp_ua_500 = $&i_cp"
    set icp500 = "$&i_cp"
    let nref_max = 0
    let nref_min = 0
    let nbias_max = 0
    let nbias_min = 0
    let i_supply = 0
    meas tran nref_max max v(xpump.nref) from=$mi to=$ei
    meas tran nref_min min v(xpump.nref) from=$mi to=$ei
    meas tran nbias_max max v(xpump.nbias) from=$mi to=$ei
    meas tran nbias_min min v(xpump.nbias) from=$mi to=$ei
    meas tran i_supply avg i(vdd) from=$mi to=$ei
    let nref_pp = 1000 * (nref_max - nref_min)
    let nbias_pp = 1000 * (nbias_max - nbias_min)
    let power_uw = -1e6 * i_supply * vdd_v
    set idleuw = "$&power_uw"
    echo "pump.nref_ripple_mv = $&nref_pp"
    echo "pump.nbias_ripple_mv = $&nbias_pp"
    echo "pump.power_uw = $&power_uw"
    if nbias_pp > 0.5
      echo "error: $&nbias_pp mV of reference ripple on the mirror gates"
      let nf = $nfail + 1
      set nfail = "$&nf"
    end

    * I_CP = 2 * I_ref = 4 * cref * f * (VDD - V(nref)), with the pump's cref of 23 fF
    let expected = 4 * 23e-15 * cap_v * 500e6 * (vdd_v - nref_v) * 1e6
    let charge_ratio = i_cp / expected
    echo "pump.ref_charge_ratio_500 = $&charge_ratio"
    set cr500 = "$&charge_ratio"
    if (charge_ratio < 0.9) | (charge_ratio > 1.15)
      echo "error: I_CP $&i_cp uA is $&charge_ratio of 4*cref*f*(VDD - VGS)"
      let nf = $nfail + 1
      set nfail = "$&nf"
    end
  end
  let k = k + 1
end

* overlap events
let icp = $icp500
foreach j 0 1 2
  let t0 = te0 + $j * 14e-9
  let w0 = t0 + 6e-9
  let w1 = t0 + 8e-9
  let w2 = t0 + 10e-9
  let w3 = t0 + 12e-9
  let w4 = t0 + 14e-9
  set sw0 = "$&w0"
  set sw1 = "$&w1"
  set sw2 = "$&w2"
  set sw3 = "$&w3"
  set sw4 = "$&w4"
  let q_base = 0
  let q_both = 0
  let q_up = 0
  let q_dn = 0
  meas tran q_base integ i(vhold) from=$sw0 to=$sw1
  meas tran q_both integ i(vhold) from=$sw1 to=$sw2
  meas tran q_up integ i(vhold) from=$sw2 to=$sw3
  meas tran q_dn integ i(vhold) from=$sw3 to=$sw4
  let vk = level[2 * $j]
  let mv = floor(1000 * vk + 0.5)
  let qb = 1e15 * (q_both - q_base)
  let qu = 1e15 * (q_up - q_base)
  let qd = 1e15 * (q_dn - q_base)
  let offset_ps = 1e3 * qb / icp
  echo "pump.event_both_fc_$&mv = $&qb"
  echo "pump.event_up_fc_$&mv = $&qu"
  echo "pump.event_dn_fc_$&mv = $&qd"
  echo "pump.event_offset_ps_$&mv = $&offset_ps"
  if abs(offset_ps) > 0.5
    echo "error: overlap event leaves $&qb fC, $&offset_ps ps of phase, at VCTRL = $&vk V"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  if (qu < 0.2) | (qu > 0.8) | (qd > -0.2) | (qd < -0.8)
    echo "error: 25 ps pulse charges $&qu and $&qd fC are off 0.4 fC by more than 2x"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

* CKDIV stopped and restarted
let v_stop = 0
let v_run = 0
let dummy_run = 0
let nbias_run = 0
let i_stopped = 0
let i_peak = 0
let t_back = 0
let v_last = 0
let dummy_last = 0
let s_from = t_stop + 10e-9
let s_last = t_run - 10e-9
let s_done = t_end - 0.1e-9
set s_fromv = "$&s_from"
set s_lastv = "$&s_last"
set s_donev = "$&s_done"
meas tran v_stop find v(vctrl) at=$s_stop
meas tran v_run find v(vctrl) at=$s_run
meas tran dummy_run find v(xpump.dummy) at=$s_run
meas tran nbias_run find v(xpump.nbias) at=$s_run
meas tran i_stopped avg i(vdd) from=$s_lastv to=$s_run
meas tran i_peak min i(vdd) from=$s_fromv to=$s_run
meas tran t_back when v(xpump.nbias)=$targetv rise=1 td=$s_run
meas tran v_last find v(vctrl) at=$s_donev
meas tran dummy_last find v(xpump.dummy) at=$s_donev
let drift_stop_mv = 1000 * (v_run - v_stop)
let dummy_mv = 1000 * (dummy_run - v_run)
let settled_mv = 1000 * (dummy_last - v_last)
let restart_ns = 1e9 * (t_back - t_run)
let stopped_uw = -1e6 * i_stopped * vdd_v
let peak_uw = -1e6 * i_peak * vdd_v
echo "pump.stop_nbias_v = $&nbias_run"
echo "pump.stop_vctrl_drift_mv = $&drift_stop_mv"
echo "pump.stop_dummy_offset_mv = $&dummy_mv"
echo "pump.stop_power_uw = $&stopped_uw"
echo "pump.stop_peak_power_uw = $&peak_uw"
echo "pump.restart_ns = $&restart_ns"
echo "pump.restart_dummy_offset_mv = $&settled_mv"
if (abs(drift_stop_mv) > 5) | (abs(dummy_mv) > 10) | (peak_uw > $idleuw)
  echo "error: with CKDIV stopped VCTRL drifts $&drift_stop_mv mV, the dummy node sits $&dummy_mv mV off and the peak power is $&peak_uw uW"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if (restart_ns < 0) | (restart_ns > 45) | (abs(settled_mv) > 1)
  echo "error: the reference takes $&restart_ns ns to return after CKDIV restarts, and the dummy node ends $&settled_mv mV off"
  let nf = $nfail + 1
  set nfail = "$&nf"
end

* 400 MHz: reference start and I_CP at VMID; the charge a period must not change
setplot const
let per = 2.5e-9
let tw = 4 * per
alter @vckb[pulse] = [ $vddv 0 0.5n 10p 10p 1.24n 2.5n ]
alter @vstop[pwl] = [ 0 0 1 0 ]
alter @vswitch[pwl] = [ 0 1 1 1 ]
alter @vhold[pwl] = [ 0 $lv2 1 $lv2 ]
alter @vupi[pwl] = [ 0 $vddv 51n $vddv 51.01n 0 60.5n 0 60.51n $vddv ]
alter @vupbi[pwl] = [ 0 0 51n 0 51.01n $vddv 60.5n $vddv 60.51n 0 ]
alter @vdni[pwl] = [ 0 $vddv 60.5n $vddv 60.51n 0 70.5n 0 70.51n $vddv ]
alter @vdnbi[pwl] = [ 0 0 60.5n 0 60.51n $vddv 70.5n $vddv 70.51n 0 ]
tran 1p 70.6n 0 2p
let nbias_v = 0
let nref_v = 0
let t_start = 0
let iu = 0
let id = 0
meas tran nbias_v avg v(xpump.nbias) from=40.5n to=50.5n
meas tran nref_v avg v(xpump.nref) from=40.5n to=50.5n
let target = nbias_v - 0.5e-3
set targetv = "$&target"
meas tran t_start when v(xpump.nbias)=$targetv cross=1
meas tran iu avg i(vhold) from=55.5n to=60.5n
meas tran id avg i(vhold) from=65.5n to=70.5n
let start_ns = 1e9 * (t_start - 0.5e-9)
let i_cp = 1e6 * (iu - id) / 2
let expected = 4 * 23e-15 * cap_v * 400e6 * (vdd_v - nref_v) * 1e6
let charge_ratio = i_cp / expected
let ratio = $icp500 / i_cp
let cr_step = charge_ratio - $cr500
echo "pump.ref_nbias_v_400 = $&nbias_v"
echo "pump.ref_nref_v_400 = $&nref_v"
echo "pump.ref_start_ns_400 = $&start_ns"
echo "pump.i_cp_ua_400 = $&i_cp"
echo "pump.ref_charge_ratio_400 = $&charge_ratio"
echo "pump.i_cp_ratio_500_400 = $&ratio"
if (start_ns < 0) | (start_ns > 45) | (charge_ratio < 0.9) | (charge_ratio > 1.15)
  echo "error: at 400 MHz the reference starts in $&start_ns ns and gives $&charge_ratio of 4*cref*f*(VDD - VGS)"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
if abs(cr_step) > 0.03
  echo "error: the charge a CKDIV period moves by $&cr_step between 500 and 400 MHz"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
alter @vupi[pwl] = [ 0 $vddv 1 $vddv ]
alter @vupbi[pwl] = [ 0 0 1 0 ]
alter @vdni[pwl] = [ 0 $vddv 1 $vddv ]
alter @vdnbi[pwl] = [ 0 0 1 0 ]
alter @vckb[pulse] = [ $vddv 0 0.5n 10p 10p 0.99n 2n ]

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
echo "pump.search_v = $&tap_fast"
echo "pump.search_error_mv = $&tap_mv"
if abs(tap_mv) > 5
  echo "error: the search level is $&tap_mv mV off 41/70 of VDD"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
alter vfastb dc=$vddv
op
let tap_mid = v(xpump.vmid)
let tap_mv = 1000 * (tap_mid - 15 / 28 * $vddv)
set tapmid = "$&tap_mid"
echo "pump.vmid_v = $&tap_mid"
echo "pump.vmid_error_mv = $&tap_mv"
if abs(tap_mv) > 5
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
    set name = search_from_0
  end
  if $case = 2
    set name = search_from_vdd
  end
  if $case = 3
    set name = mid_from_0
  end
  if $case = 4
    set name = mid_from_vdd
  end
  tran 1p 14n 0 1p
  let t_edge = 0
  let v_end = v(vctrl)[length(v(vctrl)) - 1]
  let err_mv = 1000 * (v_end - $tapv)
  let edge = $tapv + $band
  set edgev = "$&edge"
  meas tran t_edge when v(vctrl)=$edgev cross=last
  let t_ns = 1e9 * (t_edge - 1e-9)
  echo "pump.preset_ns_$name = $&t_ns"
  if (t_ns > 10) | (t_ns < 0) | (abs(err_mv) > 5)
    echo "error: preset $name takes $&t_ns ns to 5 mV of its tap and ends $&err_mv mV off"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end
alter vswitch dc=1
alter vpresetb dc=$vddv
alter @vswitch[pwl] = [ 0 1 1 1 ]
alter @vpresetb[pwl] = [ 0 $vddv 1 $vddv ]
alter vfastb dc=0
alter @vfastb[pwl] = [ 0 0 1 0 ]

* comparator trips, hysteresis and decision time at 500 MHz, then the kick onto a
* floating VCTRL at each threshold. VCTRL ramps 0.25 mV a CKDIV period from 2 mV
* on one side of a threshold to 2 mV on the other and back. Decisions this close
* to a threshold need time steps of 1 ps, or the transient stops. VCTRL is held at
* each threshold for 10 ns before it floats, so the comparators' inputs have settled.
setplot const
let a_hi = thr_hi - 2e-3
let b_hi = thr_hi + 2e-3
let a_lo = thr_lo + 2e-3
let b_lo = thr_lo - 2e-3
set thrhi = "$&thr_hi"
set thrlo = "$&thr_lo"
set ahi = "$&a_hi"
set bhi = "$&b_hi"
set alo = "$&a_lo"
set blo = "$&b_lo"
alter vhold dc=$ahi
alter @vhold[pwl] = [ 0 $ahi 50.5n $ahi 82.5n $bhi 114.5n $ahi 114.6n $alo 118.5n $alo 150.5n $blo 182.5n $alo 182.6n $thrhi 200.5n $thrhi 200.6n $thrlo 219n $thrlo ]
alter @vswitch[pwl] = [ 0 1 192.5n 1 192.51n 0 200.5n 0 200.51n 1 210.5n 1 210.51n 0 ]
tran 1p 219n 0 1p
let t_ck0 = 0
let node_hi = 0
let node_lo = 0
meas tran node_hi avg v(xpump.vthhi) from=40n to=50n
meas tran node_lo avg v(xpump.vthlo) from=40n to=50n
let node_hi_mv = 1000 * (node_hi - thr_hi)
let node_lo_mv = 1000 * (node_lo - thr_lo)
echo "pump.vthhi_error_mv = $&node_hi_mv"
echo "pump.vthlo_error_mv = $&node_lo_mv"
let hi_start = 1
let lo_start = 1
meas tran t_ck0 when v(ckdiv)=$halfv rise=1
meas tran hi_start find v(vhi) at=50n
meas tran lo_start find v(vlo) at=50n
if (hi_start > $halfv) | (lo_start > $halfv)
  echo "error: VHI or VLO is high with VCTRL 2 mV under VHI's threshold"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
foreach trip 1 2 3 4
  let t_out = 0
  if $trip = 1
    meas tran t_out when v(vhi)=$halfv rise=1 td=50.5n
    let thr = thr_hi
    set tname = hi_up
  end
  if $trip = 2
    meas tran t_out when v(vhi)=$halfv fall=1 td=82.5n
    let thr = thr_hi
    set tname = hi_down
  end
  if $trip = 3
    meas tran t_out when v(vlo)=$halfv rise=1 td=114.7n
    let thr = thr_lo
    set tname = lo_down
  end
  if $trip = 4
    meas tran t_out when v(vlo)=$halfv fall=1 td=150.5n
    let thr = thr_lo
    set tname = lo_up
  end
  let t_edge = t_ck0 + 2e-9 * floor((t_out - t_ck0) / 2e-9)
  set t_edgev = "$&t_edge"
  let v_trip = 0
  meas tran v_trip find v(vctrl) at=$t_edgev
  let trip_mv = 1000 * (v_trip - thr)
  let decision_ps = 1e12 * (t_out - t_edge)
  echo "pump.trip_v_$tname = $&v_trip"
  echo "pump.trip_error_mv_$tname = $&trip_mv"
  echo "pump.decision_ps_$tname = $&decision_ps"
  if (abs(trip_mv) > 2) | (decision_ps > 1000)
    echo "error: trip $tname at $&trip_mv mV from its threshold, decided in $&decision_ps ps"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
  set vt$trip = "$&v_trip"
end
* the difference includes the preamplifier's lag of about 0.25 mV on each ramp
let hyst_hi = 1000 * ($vt1 - $vt2)
let hyst_lo = 1000 * ($vt4 - $vt3)
echo "pump.hysteresis_mv_hi = $&hyst_hi"
echo "pump.hysteresis_mv_lo = $&hyst_lo"
if (abs(hyst_hi) > 2) | (abs(hyst_lo) > 2)
  echo "error: comparator hysteresis $&hyst_hi and $&hyst_lo mV"
  let nf = $nfail + 1
  set nfail = "$&nf"
end
foreach side 1 2
  if $side = 1
    set from = 194.5n
    set to = 200.5n
    set edge = hi
  else
    set from = 212.5n
    set to = 218.5n
    set edge = lo
  end
  let v_max = 1
  let v_min = 0
  meas tran v_max max v(vctrl) from=$from to=$to
  meas tran v_min min v(vctrl) from=$from to=$to
  let kick_mv = 1000 * (v_max - v_min)
  echo "pump.kickback_mv_$edge = $&kick_mv"
  if kick_mv > 0.5
    echo "error: VCTRL moves $&kick_mv mV peak to peak at the $edge threshold with the comparators clocked"
    let nf = $nfail + 1
    set nfail = "$&nf"
  end
end

echo "pump.fail = $nfail"
.endc
.end
