Ramtine phase detector bench: characteristic, reset pulse, arming, missing edge
.include header.spice
.include spice/phase_detector.sp
.include spice/delay_line.sp

.param vreg={0.88*vdd}
.param period=250p
.param doff=0
.param edge=15p
.param t0=200p
* P0 gives npulse edges, pauses low, and comes back at tback
.param npulse=20
.param tback=8n
.param backpw={period/2-edge}
.csparam vddc={vdd}
.csparam vregc={vreg}

* supplies: the detector alone on vpd, so its current is its power
vpd vddpd 0 {vdd}
vbench vddb 0 {vdd}
vreg vregb 0 {vreg}

* taps: each tap node from a 12-fin inverter on VREG that stands for the line's tap
* latch, then the line's own tap driver
vp0a p0i p0m pulse({vreg} 0 {t0} {edge} {edge} {period/2-edge} {period} {npulse})
vp0b p0m 0 pulse(0 {-vreg} {tback} {edge} {edge} {backpw} {period})
vp8 p8i 0 pulse({vreg} 0 {t0+doff} {edge} {edge} {period/2-edge} {period})
Nbp0p c0 p0i vregb vregb pmos_slvt l=20n nfin=12
Nbp0n c0 p0i 0 0 nmos_slvt l=20n nfin=12
Nbp8p c8 p8i vregb vregb pmos_slvt l=20n nfin=12
Nbp8n c8 p8i 0 0 nmos_slvt l=20n nfin=12
Xtap0 c0 p0 vregb 0 delay_line_driver
Xtap8d c8 p8d vregb 0 delay_line_driver
cw_c0 c0 0 {wire_c}
cw_c8 c8 0 {wire_c}
cw_p0 p0 0 {wire_c}
cw_p8d p8d 0 {wire_c}

* EN from the controller: low for four cycles, then high
ven eni 0 pwl(0 {vdd} 1.0n {vdd} 1.02n 0)
Nbenp en eni vddb vddb pmos_slvt l=20n nfin=1
Nbenn en eni 0 0 nmos_slvt l=20n nfin=1

xpd p0 p8d en up upb dn dnb clkloss vddpd 0 phase_detector

* pump switch gates, copied from the charge pump with VCTRL, its sources and the dummy node at VMID
vctrl vctrl 0 {15/28*vdd}
Npsw psrc upb vctrl vddb pmos_slvt l=20n nfin=2
Nnsw vctrl dn nsrc 0 nmos_slvt l=20n nfin=2
rpsrc psrc vctrl 1k
rnsrc nsrc vctrl 1k
Npug upg upb vddb vddb pmos_slvt l=60n nfin=1
Nnug upg upb 0 0 nmos_slvt l=20n nfin=1
Npdg dng dn vddb vddb pmos_slvt l=20n nfin=1
Nndg dng dn 0 0 nmos_slvt l=20n nfin=2
Npul uload up vddb vddb pmos_slvt l=20n nfin=1
Nnul uload up 0 0 nmos_slvt l=20n nfin=1
Npdl dload dnb vddb vddb pmos_slvt l=20n nfin=1
Nndl dload dnb 0 0 nmos_slvt l=20n nfin=1
Npulc uload up vddb vddb pmos_slvt l=20n nfin=2
Nndlc dload dnb 0 0 nmos_slvt l=20n nfin=2
Npupd psrc upg vctrl vddb pmos_slvt l=20n nfin=2
Nndnd vctrl dng nsrc 0 nmos_slvt l=20n nfin=2
cw_up up 0 {wire_c}
cw_upb upb 0 {wire_c}
cw_dn dn 0 {wire_c}
cw_dnb dnb 0 {wire_c}
cw_upg upg 0 {wire_c}
cw_dng dng 0 {wire_c}
cw_uload uload 0 {wire_c}
cw_dload dload 0 {wire_c}

* CLKLOSS into about 1 fF of the controller's input and wire
closs clkloss 0 {1f*cap_scale}

.options method=trap
.control
let fails = 0
let vh = vddc/2
let vrh = vregc/2
* averaging window: ten cycles, starting and ending with P0 low
let tw0 = 2.075e-9
let tw1 = 4.575e-9

* detector characteristic, average UP - DN width per cycle
let offs = vector(7)
let offs[0] = -40
let offs[1] = -10
let offs[2] = -2
let offs[3] = 0
let offs[4] = 2
let offs[5] = 10
let offs[6] = 40
let avgs = vector(7)
let resetw = 0
let i = 0
while i < 7
  let off = offs[i]
  let offsec = off*1e-12
  alterparam doff = $&offsec
  reset
  if off = 0
    tran 1p 9n 0 1p
  else
    tran 1p 4.7n 0 1p
  end
  let updn = v(up)-v(dn)
  meas tran iud integ updn from=$&tw0 to=$&tw1
  let avgs[i] = iud/vddc/10*1e12
  let a = avgs[i]
  let aoff = abs(off)
  if off < 0
    echo "pd.updn_ps_at_m$&aoff = $&a"
  else
    echo "pd.updn_ps_at_p$&aoff = $&a"
  end
  meas tran wup trig v(up) val=$&vh rise=1 td=3.075e-9 targ v(up) val=$&vh fall=1 td=3.075e-9
  meas tran wdn trig v(dn) val=$&vh rise=1 td=3.075e-9 targ v(dn) val=$&vh fall=1 td=3.075e-9
  let wlag = wup*1e12
  if wdn < wup
    let wlag = wdn*1e12
  end
  if wlag > resetw
    let resetw = wlag
  end
  if off = 0
    * in lock: pulse height, UP/UPB crossings, power
    meas tran upmax max v(up) from=$&tw0 to=$&tw1
    meas tran dnmax max v(dn) from=$&tw0 to=$&tw1
    let peak = upmax
    if dnmax < upmax
      let peak = dnmax
    end
    let peak = peak/vddc
    echo "pd.pulse_peak_frac = $&peak"
    if peak < 0.9
      echo "FAIL: UP or DN pulse short of full swing in lock, dead zone"
      let fails = fails + 1
    end
    meas tran xup1 find v(up) when v(up)=v(upb) cross=1 td=3.075e-9
    meas tran xup2 find v(up) when v(up)=v(upb) cross=2 td=3.075e-9
    meas tran xdn1 find v(dn) when v(dn)=v(dnb) cross=1 td=3.075e-9
    meas tran xdn2 find v(dn) when v(dn)=v(dnb) cross=2 td=3.075e-9
    meas tran tur when v(up)=$&vh rise=1 td=3.075e-9
    meas tran tubf when v(upb)=$&vh fall=1 td=3.075e-9
    meas tran tuf when v(up)=$&vh fall=1 td=3.075e-9
    meas tran tubr when v(upb)=$&vh rise=1 td=3.075e-9
    meas tran tdr when v(dn)=$&vh rise=1 td=3.075e-9
    meas tran tdbf when v(dnb)=$&vh fall=1 td=3.075e-9
    meas tran tdf when v(dn)=$&vh fall=1 td=3.075e-9
    meas tran tdbr when v(dnb)=$&vh rise=1 td=3.075e-9
    let xlo = xup1
    let xhi = xup1
    foreach x xup2 xdn1 xdn2
      if $x < xlo
        let xlo = $x
      end
      if $x > xhi
        let xhi = $x
      end
    end
    let xlo = xlo/vddc
    let xhi = xhi/vddc
    echo "pd.cross_low_frac = $&xlo"
    echo "pd.cross_high_frac = $&xhi"
    let skew = 0
    foreach s tubf-tur tubr-tuf tdbf-tdr tdbr-tdf
      let k = abs($s)*1e12
      if k > skew
        let skew = k
      end
    end
    echo "pd.out_skew_ps = $&skew"
    meas tran ipd avg i(vpd) from=$&tw0 to=$&tw1
    let pw = -ipd*vddc*1e6
    echo "pd.power_uw = $&pw"

    * disarmed for the first four cycles
    meas tran dismax max v(up) from=0.3e-9 to=1.2e-9
    meas tran dismaxd max v(dn) from=0.3e-9 to=1.2e-9
    if dismaxd > dismax
      let dismax = dismaxd
    end
    let dismax = dismax/vddc
    echo "pd.disarmed_peak_frac = $&dismax"
    if dismax > 0.1
      echo "FAIL: UP or DN pulses while disarmed"
      let fails = fails + 1
    end

    * arming: EN is taken at the P0 rise at 1.2 ns, ARMB falls after P0 falls at 1.325 ns
    meas tran tarm trig v(p0) val=$&vrh fall=1 td=1.2e-9 targ v(xpd.armb) val=$&vh fall=1 td=1.2e-9
    let arm = tarm*1e12
    let armmargin = 31.25 - arm
    echo "pd.arm_ps = $&arm"
    echo "pd.arm_margin_ps = $&armmargin"
    if arm > 31.25
      echo "FAIL: arming later than T/8 (31.25 ps at 4 GHz) after P0 falls"
      let fails = fails + 1
    end

    * missing edge: P0 stops after its 20th rise and returns at 8 ns
    meas tran tloss trig v(p0) val=$&vrh rise=20 targ v(clkloss) val=$&vh rise=1 td=5e-9
    meas tran tclear trig v(p0) val=$&vrh rise=1 td=8e-9 targ v(clkloss) val=$&vh fall=1 td=8e-9
    meas tran lossup max v(clkloss) from=1.0e-9 to=4.95e-9
    let loss = tloss*1e9
    let clear = tclear*1e12
    let lossmargin = (tloss - 937.5e-12)*1e12
    echo "pd.clkloss_ns = $&loss"
    echo "pd.clkloss_margin_ps = $&lossmargin"
    echo "pd.clkloss_clear_ps = $&clear"
    if lossup > vh
      echo "FAIL: CLKLOSS fires with P0 running at 4 GHz"
      let fails = fails + 1
    end
    * three periods of the slowest input, 3.2 GHz
    if loss < 0.9375
      echo "FAIL: CLKLOSS fires within three periods at 3.2 GHz (0.9375 ns)"
      let fails = fails + 1
    end
    if loss > 2.5
      echo "FAIL: CLKLOSS later than 2.5 ns"
      let fails = fails + 1
    end
    meas tran tlossat when v(clkloss)=$&vh rise=1 td=5e-9
    let tl0 = tlossat + 100e-12
    meas tran uplost max v(up) from=$&tl0 to=8.0e-9
    meas tran dnlost max v(dn) from=$&tl0 to=8.0e-9
    if uplost > vh
      echo "FAIL: UP pulses while CLKLOSS is high"
      let fails = fails + 1
    end
    if dnlost > vh
      echo "FAIL: DN pulses while CLKLOSS is high"
      let fails = fails + 1
    end
    meas tran tclearat when v(clkloss)=$&vh fall=1 td=8e-9
    let tr0 = tclearat + 400e-12
    meas tran upback max v(up) from=$&tr0 to=9e-9
    meas tran dnback max v(dn) from=$&tr0 to=9e-9
    if upback < vh
      echo "FAIL: no UP pulse after P0 returns"
      let fails = fails + 1
    end
    if dnback < vh
      echo "FAIL: no DN pulse after P0 returns"
      let fails = fails + 1
    end
  end
  let i = i + 1
end

* characteristic checks
echo "pd.reset_ps = $&resetw"
if resetw > 25
  echo "FAIL: reset pulse wider than 25 ps"
  let fails = fails + 1
end
let gain_small = (avgs[4] - avgs[2])/4
let gain_large = (avgs[6] - avgs[0])/80
echo "pd.gain_small = $&gain_small"
echo "pd.gain_large = $&gain_large"
if gain_small < 0.8
  echo "FAIL: gain near zero is low, dead zone"
  let fails = fails + 1
end
let j = 0
while j < 6
  if avgs[j+1] <= avgs[j]
    echo "FAIL: characteristic not rising"
    let fails = fails + 1
  end
  let j = j + 1
end
let zero = -avgs[3]/gain_small
echo "pd.zero_offset_ps = $&zero"
if abs(zero) > 0.5
  echo "FAIL: input asymmetry above 0.5 ps"
  let fails = fails + 1
end

* 3.2 GHz: CLKLOSS must stay low
alterparam doff = 0
alterparam period = 312.5p
alterparam npulse = 1000
reset
tran 1p 5n 0 1p
meas tran loss32 max v(clkloss) from=1.0e-9 to=5e-9
meas tran vt32 max v(xpd.vt) from=1.0e-9 to=5e-9
let loss32 = loss32/vddc
let vt32 = vt32/vddc
echo "pd.clkloss_peak_frac_3g2 = $&loss32"
echo "pd.timer_peak_frac_3g2 = $&vt32"
if loss32 > 0.5
  echo "FAIL: CLKLOSS fires at 3.2 GHz"
  let fails = fails + 1
end

* P0 stuck high after its 20th pulse: CLKLOSS must still fire and disarm
alterparam period = 250p
alterparam npulse = 20
alterparam tback = 5.2n
alterparam backpw = 50n
reset
tran 1p 7.9n 0 1p
meas tran tstuck trig v(p0) val=$&vrh rise=1 td=5.1e-9 targ v(clkloss) val=$&vh rise=1 td=5.1e-9
meas tran tstuckat when v(clkloss)=$&vh rise=1 td=5.1e-9
let stuck = tstuck*1e9
echo "pd.clkloss_high_ns = $&stuck"
let ts0 = tstuckat + 100e-12
meas tran upstuck max v(up) from=$&ts0 to=7.9e-9
meas tran dnstuck max v(dn) from=$&ts0 to=7.9e-9
if stuck < 0.9375
  echo "FAIL: CLKLOSS fires within three periods at 3.2 GHz, P0 high"
  let fails = fails + 1
end
if upstuck > vh
  echo "FAIL: UP high after CLKLOSS, P0 high"
  let fails = fails + 1
end
if dnstuck > vh
  echo "FAIL: DN high after CLKLOSS, P0 high"
  let fails = fails + 1
end

echo "pd.failures = $&fails"

* a failed check fails the run, so ngrun reports it
if fails > 0
  quit 1
end
.endc
.end
