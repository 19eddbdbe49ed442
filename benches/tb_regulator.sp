regulator bench: DC, loop gain, supply rejection, ripple and start-up
.include header.spice
.include spice/regulator.sp

* The idle FAST switch has no voltage across it, which can leave the first
* Newton step singular; we start the operating point with gmin stepping.
.options method=trap noopiter

* full load
* The line's highest current at 4.0 GHz for each process: 2.4 mA on ss, 2.7 mA
* at tt and 3.6 mA on ff (about 1.25 times its 3.2 GHz figures of 1.9, 2.15 and
* 2.85 mA at ss_hot, tt and ff_cold). The process is read from res_scale, so the
* crossings take the current of their process.
.param iload={res_scale > 1.1 ? 2.4m : (res_scale < 0.9 ? 3.6m : 2.7m)}
.param ipeak=3m
.param rload={0.88*vdd/iload}

* control drive: an ideal level through two inverters
.subckt tb_regulator_drive in out vdd vss
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2 $ bench driver, small gate loads
Nn1 mid in vss vss nmos_slvt l=20n nfin=2 $ bench driver, small gate loads
Np2 out mid vdd vdd pmos_slvt l=20n nfin=4 $ bench driver, small gate loads
Nn2 out mid vss vss nmos_slvt l=20n nfin=4 $ bench driver, small gate loads
.ends tb_regulator_drive

* The load stands for the line's current, not for a kit resistor, so it carries
* no res_scale: it draws the full average at every corner. The pulse source adds
* the edge peaks on top of it with zero mean.

* closed loop, full load (DC, PSRR)
Vdd_full vdd_full 0 {vdd} ac 1
Ven_full en_full_in 0 {vdd}
Vfast_full fast_full_in 0 0
Xen_full en_full_in en_full vdd_full 0 tb_regulator_drive
Xfast_full fast_full_in fast_full vdd_full 0 tb_regulator_drive
Xfull vdd_full en_full fast_full vreg_full 0 regulator
Rload_full vreg_full 0 {rload}

* closed loop, no load (DC, PSRR, power)
Vdd_idle vdd_idle 0 {vdd} ac 1
Xen_idle en_full_in en_idle vdd_idle 0 tb_regulator_drive
Xfast_idle fast_full_in fast_idle vdd_idle 0 tb_regulator_drive
Xidle vdd_idle en_idle fast_idle vreg_idle 0 regulator

* disabled, full load
Vdd_off vdd_off 0 {vdd}
Ven_off en_off_in 0 0
Xen_off en_off_in en_off vdd_off 0 tb_regulator_drive
Xfast_off fast_full_in fast_off vdd_off 0 tb_regulator_drive
Xoff vdd_off en_off fast_off vreg_off 0 regulator
Rload_off vreg_off 0 {rload}

* loop opened at the feedback input, full load and no load
* 1 kH carries the DC point to the input and 1 F injects the test signal;
* the loop gain is -v(vreg)/v(fb).
Vdd_ol vdd_ol 0 {vdd}
Xen_ol en_full_in en_ol vdd_ol 0 tb_regulator_drive
Xfast_ol fast_full_in fast_ol vdd_ol 0 tb_regulator_drive
Xol_full vdd_ol en_ol fast_ol vreg_olf fb_olf 0 regulator_core
Lol_full vreg_olf fb_olf 1k
Col_full fb_olf inj_olf 1
Vinj_full inj_olf 0 0 ac 1
Rload_ol vreg_olf 0 {rload}
Xol_idle vdd_ol en_ol fast_ol vreg_oli fb_oli 0 regulator_core
Lol_idle vreg_oli fb_oli 1k
Col_idle fb_oli inj_oli 1
Vinj_idle inj_oli 0 0 ac 1

.control
set noaskquit
set nfail = 0

* operating point
op
let vdd_v = v(vdd_full)
let target = 0.88*vdd_v
let vreg_full_v = v(vreg_full)
let vreg_idle_v = v(vreg_idle)
let vreg_full_mv = 1000*vreg_full_v
let vreg_idle_mv = 1000*vreg_idle_v
let dropout_mv = 1000*(vdd_v-vreg_full_v)
let vreg_full_err_pct = 100*(vreg_full_v-target)/target
let vreg_idle_err_pct = 100*(vreg_idle_v-target)/target
let power_mw = 1000*vdd_v*(-i(vdd_idle))
let pass_gate_mv = 1000*v(xfull.xcore.gate)
let vreg_off_mv = 1000*v(vreg_off)
let off_current_ua = 1e6*(-i(vdd_off))
let vdd_mv = 1000*vdd_v
let full_load_ma = 1000*vreg_full_v/@rload_full[resistance]
let half = 0.5*vdd_v
set half_v = "$&half"
set final_v = "$&vreg_full_v"
echo "vdd_mv = $&vdd_mv"
echo "full_load_ma = $&full_load_ma"
echo "vreg_full_mv = $&vreg_full_mv"
echo "vreg_idle_mv = $&vreg_idle_mv"
echo "dropout_mv = $&dropout_mv"
echo "vreg_full_err_pct = $&vreg_full_err_pct"
echo "vreg_idle_err_pct = $&vreg_idle_err_pct"
echo "pass_gate_mv = $&pass_gate_mv"
echo "power_mw = $&power_mw"
echo "vreg_off_mv = $&vreg_off_mv"
echo "off_current_ua = $&off_current_ua"
if vreg_off_mv gt 50*vdd_v
  echo "FAIL vreg_off_mv: VREG above 5% of VDD with EN low"
  let count = $nfail + 1
  set nfail = "$&count"
end
if abs(vreg_full_err_pct) gt 1
  echo "FAIL vreg_full_err_pct: VREG off 0.88 VDD by more than 1% at full load"
  let count = $nfail + 1
  set nfail = "$&count"
end
if abs(vdd_v - 0.665) lt 0.001
  if dropout_mv gt 80
    echo "FAIL dropout_mv: VREG below 0.585 V at full load and 0.665 V"
    let count = $nfail + 1
    set nfail = "$&count"
  end
end
if abs(vdd_v - 0.70) lt 0.001
  if power_mw gt 0.05
    echo "FAIL power_mw: above 0.05 mW at tt"
    let count = $nfail + 1
    set nfail = "$&count"
  end
end

* loop gain, supply rejection
ac dec 40 1k 10g
let loop_full = -v(vreg_olf)/v(fb_olf)
let loop_idle = -v(vreg_oli)/v(fb_oli)
let mag_full = db(loop_full)
let mag_idle = db(loop_idle)
let phase_full = 180+cph(loop_full)*180/pi
let phase_idle = 180+cph(loop_idle)*180/pi
let rej_full = -db(v(vreg_full))
let rej_idle = -db(v(vreg_idle))
meas ac loop_dc_full_db find mag_full at=1k
meas ac loop_dc_idle_db find mag_idle at=1k
meas ac ugf_full_hz when mag_full=0
meas ac ugf_idle_hz when mag_idle=0
meas ac pm_full_deg find phase_full at=ugf_full_hz
meas ac pm_idle_deg find phase_idle at=ugf_idle_hz
meas ac psrr_full_db find rej_full at=100meg
meas ac psrr_idle_db find rej_idle at=100meg
let ugf_full_mhz = ugf_full_hz/1e6
let ugf_idle_mhz = ugf_idle_hz/1e6
echo "loop_dc_full_db = $&loop_dc_full_db"
echo "loop_dc_idle_db = $&loop_dc_idle_db"
echo "ugf_full_mhz = $&ugf_full_mhz"
echo "ugf_idle_mhz = $&ugf_idle_mhz"
echo "pm_full_deg = $&pm_full_deg"
echo "pm_idle_deg = $&pm_idle_deg"
echo "psrr_full_db = $&psrr_full_db"
echo "psrr_idle_db = $&psrr_idle_db"
if pm_full_deg lt 45
  echo "FAIL pm_full_deg: below 45 degrees"
  let count = $nfail + 1
  set nfail = "$&count"
end
if pm_idle_deg lt 45
  echo "FAIL pm_idle_deg: below 45 degrees"
  let count = $nfail + 1
  set nfail = "$&count"
end
if psrr_full_db lt 20
  echo "FAIL psrr_full_db: below 20 dB at 100 MHz"
  let count = $nfail + 1
  set nfail = "$&count"
end
if psrr_idle_db lt 20
  echo "FAIL psrr_idle_db: below 20 dB at 100 MHz"
  let count = $nfail + 1
  set nfail = "$&count"
end

* ripple and start-up
* These copies run as a circuit of their own, so that the transient does not
* also carry the DC and AC copies; that halves its CPU time.
circbyline regulator transient copies
circbyline .include header.spice
circbyline .include spice/regulator.sp
circbyline .options method=trap noopiter
circbyline .param iload={res_scale > 1.1 ? 2.4m : (res_scale < 0.9 ? 3.6m : 2.7m)}
circbyline .param ipeak=3m
circbyline .param rload={0.88*vdd/iload}
circbyline .subckt tb_regulator_drive in out vdd vss
circbyline Np1 mid in vdd vdd pmos_slvt l=20n nfin=2
circbyline Nn1 mid in vss vss nmos_slvt l=20n nfin=2
circbyline Np2 out mid vdd vdd pmos_slvt l=20n nfin=4
circbyline Nn2 out mid vss vss nmos_slvt l=20n nfin=4
circbyline .ends tb_regulator_drive
circbyline Vdd_rip vdd_rip 0 dc {vdd} sin({vdd} 10m 100meg)
circbyline Ven_rip en_rip_in 0 {vdd}
circbyline Vfast_rip fast_rip_in 0 0
circbyline Xen_rip en_rip_in en_rip vdd_rip 0 tb_regulator_drive
circbyline Xfast_rip fast_rip_in fast_rip vdd_rip 0 tb_regulator_drive
circbyline Xsup vdd_rip en_rip fast_rip vreg_sup 0 regulator
circbyline Rload_sup vreg_sup 0 {rload}
circbyline Xrip vdd_rip en_rip fast_rip vreg_rip 0 regulator
circbyline Rload_rip vreg_rip 0 {rload}
circbyline Iload_rip vreg_rip 0 pulse({-ipeak*12.5p/250p} {ipeak-ipeak*12.5p/250p} 0 12.5p 12.5p 1f 250p)
circbyline Vdd_start vdd_start 0 {vdd}
circbyline Ven_start en_start_in 0 pulse(0 {vdd} 2n 20p 20p 1 2)
circbyline Vfast_start fast_start_in 0 {vdd}
circbyline Xen_start en_start_in en_start vdd_start 0 tb_regulator_drive
circbyline Xfast_start fast_start_in fast_start vdd_start 0 tb_regulator_drive
circbyline Xstart vdd_start en_start fast_start vreg_start 0 regulator
circbyline Rload_start vreg_start 0 {rload}
circbyline .end
save vreg_sup vreg_rip vreg_start en_start
tran 1p 60n 0 1p
meas tran sup_pp pp v(vreg_sup) from=30n to=60n
meas tran rip_pp pp v(vreg_rip) from=30n to=60n
meas tran t_enable when v(en_start)=$half_v rise=1
meas tran vreg_end avg v(vreg_start) from=55n to=60n
let ripple_supply_mv = 1000*sup_pp
let ripple_total_mv = 1000*rip_pp
let outside = abs(v(vreg_start)-$final_v) gt 0.01*$final_v
let t_last = vecmax(time*outside)
let startup_ns = (t_last-t_enable)*1e9
let vreg_end_mv = 1000*vreg_end
echo "ripple_supply_mv = $&ripple_supply_mv"
echo "ripple_total_mv = $&ripple_total_mv"
echo "startup_end_mv = $&vreg_end_mv"
echo "startup_ns = $&startup_ns"
if ripple_supply_mv gt 2
  echo "FAIL ripple_supply_mv: more than 2 mV, under 20 dB rejection"
  let count = $nfail + 1
  set nfail = "$&count"
end
if startup_ns gt 50
  echo "FAIL startup_ns: VREG not within 1% in 50 ns"
  let count = $nfail + 1
  set nfail = "$&count"
end

echo "failures = $nfail"
* ngrun fails the run on a line that starts with "error"
if $nfail gt 0
  echo "error: $nfail regulator checks failed"
end
.endc
.end
