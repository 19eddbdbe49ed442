delay line bench: P8 - P0 over bands across the control window, tap spacing, power
.include header.spice
.include spice/delay_line.sp

.param vctrl=0.40 per=312.5p
.param b0=0 b1=0 b2=0
.options method=trap

* supplies and controls
Vdd vdd 0 {vdd}
Vreg vreg 0 {0.88*vdd}
Vctrl vctrl 0 {vctrl}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}

* control window and search level as the pump sets them, read back in the control section
Vwlo wlo 0 {3/7*vdd}
Vwmid wmid 0 {15/28*vdd}
Vwsearch wsearch 0 {41/70*vdd}
Vwhi whi 0 {9/14*vdd}

* reference through receiver-like inverters on VDD
Vra ra 0 pulse(0 {vdd} {0.5*per} 15p 15p {0.5*per-15p} {per})
Vrb rb 0 pulse({vdd} 0 {0.5*per} 15p 15p {0.5*per-15p} {per})
Nrap refl ra vdd vdd pmos_slvt l=20n nfin=4 $ receiver output inverter
Nran refl ra 0 0 nmos_slvt l=20n nfin=4 $ receiver output inverter
Nrbp reflb rb vdd vdd pmos_slvt l=20n nfin=4 $ receiver output inverter
Nrbn reflb rb 0 0 nmos_slvt l=20n nfin=4 $ receiver output inverter

Xline refl reflb vctrl band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p8d ps vreg 0 delay_line

* tap loads: detector on P0 and P8D, interpolator pair and sampler on P1..P8, sampler clocks on PS
Cl0 p0 0 {0.6f*cap_scale}
Cl1 p1 0 {0.8f*cap_scale}
Cl2 p2 0 {0.8f*cap_scale}
Cl3 p3 0 {0.8f*cap_scale}
Cl4 p4 0 {0.8f*cap_scale}
Cl5 p5 0 {0.8f*cap_scale}
Cl6 p6 0 {0.8f*cap_scale}
Cl7 p7 0 {0.8f*cap_scale}
Cl8 p8 0 {0.8f*cap_scale}
Cl8d p8d 0 {0.6f*cap_scale}
Cls ps 0 {1.0f*cap_scale}

.control
set noaskquit

* window levels of this corner's VDD, carried into the constant plot as strings
op
let wl = v(wlo)
let wm = v(wmid)
let ws = v(wsearch)
let wh = v(whi)
set level_lo = "$&wl"
set level_mid = "$&wm"
set level_search = "$&ws"
set level_hi = "$&wh"

* Vectors made after the first tran live in its plot and vanish with the next one,
* so everything kept across runs is made here, in the constant plot.
setplot const
let failures = 0
let vlo = $level_lo
let vmid = $level_mid
let vsearch = $level_search
let vhi = $level_hi
let limit_fast_ps = 240
let limit_slow_ps = 325
let limit_overlap_pct = 10
let fast = vector(8)
let search = vector(8)
let slow = vector(8)
let levels = vector(3)
let tq = vector(9)
let gap = vector(8)
let vpts = vector(3)
let tmid = vector(3)
let code = 0
let side = 0
let n = 0
let k = 0
let j = 0
let vc = 0
let tstart = 0
let tl = 0
let worst = 1000
let reach_worst = 1000
let reach = 0
let narrow = 0
let ov = 0
let spread_worst = 0
let spread = 0
let levels[0] = vhi
let levels[1] = vsearch
let levels[2] = vlo
echo "vlo_v = $&vlo"
echo "vsearch_v = $&vsearch"
echo "vhi_v = $&vhi"

* band sweep at 3.2 GHz, the low end of the input range, at VHI, the search level and VLO
alterparam per = 312.5p
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let side = 0
  while side < 3
    let vc = levels[side]
    alterparam vctrl = $&vc
    setplot const
    let tp0 = -1
    let tp1 = -1
    let tp2 = -1
    let tp3 = -1
    let tp4 = -1
    let tp5 = -1
    let tp6 = -1
    let tp7 = -1
    let tp8 = -1
    reset
    tran 1p 1.5n 0 1p
    * taps walked one by one from the second REFL rise on: each is the first rise after the one before
    let vm = v(vreg)[0]/2
    let tstart = 625e-12
    meas tran tp0 when v(p0)=$&vm rise=1 td=$&tstart
    meas tran tp1 when v(p1)=$&vm rise=1 td=$&tp0
    meas tran tp2 when v(p2)=$&vm rise=1 td=$&tp1
    meas tran tp3 when v(p3)=$&vm rise=1 td=$&tp2
    meas tran tp4 when v(p4)=$&vm rise=1 td=$&tp3
    meas tran tp5 when v(p5)=$&vm rise=1 td=$&tp4
    meas tran tp6 when v(p6)=$&vm rise=1 td=$&tp5
    meas tran tp7 when v(p7)=$&vm rise=1 td=$&tp6
    meas tran tp8 when v(p8)=$&vm rise=1 td=$&tp7
    let tl = (tp8 - tp0)*1e12
    let tq[0] = tp0
    let tq[1] = tp1
    let tq[2] = tp2
    let tq[3] = tp3
    let tq[4] = tp4
    let tq[5] = tp5
    let tq[6] = tp6
    let tq[7] = tp7
    let tq[8] = tp8
    let k = 0
    while k < 8
      let gap[k] = (tq[k+1] - tq[k])*1e12
      let k = k + 1
    end
    if tp0 < 0 | vecmin(gap) <= 0
      echo "ERROR: band $&code at VCTRL = $&vc V does not carry the 3.2 GHz clock to P8"
      let failures = failures + 1
    end
    let spread = vecmax(gap) - vecmin(gap)
    if spread > spread_worst
      let spread_worst = spread
    end
    if side = 0
      let fast[code] = tl
      echo "d_b{$&code}_vhi_ps = $&tl"
    end
    if side = 1
      let search[code] = tl
      echo "d_b{$&code}_search_ps = $&tl"
    end
    if side = 2
      let slow[code] = tl
      echo "d_b{$&code}_vlo_ps = $&tl"
    end
    let side = side + 1
  end
  let code = code + 1
end
echo "spacing_spread_worst_3g2_ps = $&spread_worst"
if spread_worst > 20
  echo "ERROR: a tap spacing is off by more than 20 ps, the tap walk has skipped an edge"
  let failures = failures + 1
end

* range, overlap over the narrower band, and reach of a band picked at the search level
let k = 0
while k < 7
  let j = k + 1
  let narrow = slow[k] - fast[k]
  if slow[j] - fast[j] < narrow
    let narrow = slow[j] - fast[j]
  end
  let ov = 100*(slow[k] - fast[j])/narrow
  let reach = 100*(slow[k]/search[j] - 1)
  echo "overlap_b{$&k}_b{$&j}_pct = $&ov"
  echo "reach_b{$&k}_b{$&j}_pct = $&reach"
  if ov < worst
    let worst = ov
  end
  if reach < reach_worst
    let reach_worst = reach
  end
  if fast[j] <= fast[k]
    echo "ERROR: band $&j is not slower than band $&k"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "overlap_worst_pct = $&worst"
echo "search_reach_worst_pct = $&reach_worst"
if fast[0] > limit_fast_ps
  echo "ERROR: band 0 at VHI is above the fast limit"
  let failures = failures + 1
end
if slow[7] < limit_slow_ps
  echo "ERROR: band 7 at VLO is below the slow limit"
  let failures = failures + 1
end
if worst < limit_overlap_pct
  echo "ERROR: worst band overlap is below the limit"
  let failures = failures + 1
end
if reach_worst <= 0
  echo "ERROR: a band picked at the search level does not reach the next one's period"
  let failures = failures + 1
end

* band 7 at VLO and 4.0 GHz, the longest stage delay against the shortest half period,
* read on two edges a period apart
alterparam per = 250p
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam vctrl = $&vlo
setplot const
let tp0 = -1
let tp1 = -1
let tp2 = -1
let tp3 = -1
let tp4 = -1
let tp5 = -1
let tp6 = -1
let tp7 = -1
let tp8 = -1
let tr0 = -1
let tr8 = -1
reset
tran 1p 1.9n 0 1p
let vm = v(vreg)[0]/2
let tstart = 1000e-12
meas tran tp0 when v(p0)=$&vm rise=1 td=$&tstart
meas tran tp1 when v(p1)=$&vm rise=1 td=$&tp0
meas tran tp2 when v(p2)=$&vm rise=1 td=$&tp1
meas tran tp3 when v(p3)=$&vm rise=1 td=$&tp2
meas tran tp4 when v(p4)=$&vm rise=1 td=$&tp3
meas tran tp5 when v(p5)=$&vm rise=1 td=$&tp4
meas tran tp6 when v(p6)=$&vm rise=1 td=$&tp5
meas tran tp7 when v(p7)=$&vm rise=1 td=$&tp6
meas tran tp8 when v(p8)=$&vm rise=1 td=$&tp7
let tl = (tp8 - tp0)*1e12
let tq[0] = tp0
let tq[1] = tp1
let tq[2] = tp2
let tq[3] = tp3
let tq[4] = tp4
let tq[5] = tp5
let tq[6] = tp6
let tq[7] = tp7
let tq[8] = tp8
let k = 0
while k < 8
  let gap[k] = tq[k+1] - tq[k]
  let k = k + 1
end
meas tran tr0 when v(p0)=$&vm rise=2 td=$&tstart
meas tran tr8 when v(p8)=$&vm rise=1 td=$&tp8
let tr = (tr8 - tr0)*1e12
if tp0 < 0 | vecmin(gap) <= 0 | tr8 < tp8
  echo "ERROR: band 7 at VLO does not carry the 4.0 GHz clock to P8"
  let failures = failures + 1
else
  echo "d_b7_vlo_4g0_ps = $&tl"
  if abs(tr - tl) > 0.5
    echo "ERROR: band 7 at VLO does not settle to one delay at 4.0 GHz"
    let failures = failures + 1
  end
end

* band 3 inside the window at 3.2 GHz
alterparam per = 312.5p
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
let vpts[0] = vlo + 0.04
let vpts[1] = vmid
let vpts[2] = vhi - 0.04
let n = 0
while n < 3
  let vc = vpts[n]
  alterparam vctrl = $&vc
  reset
  tran 1p 1.3n 0 1p
  let vm = v(vreg)[0]/2
  let tstart = 625e-12
  meas tran tp0 when v(p0)=$&vm rise=1 td=$&tstart
  meas tran tp1 when v(p1)=$&vm rise=1 td=$&tp0
  meas tran tp2 when v(p2)=$&vm rise=1 td=$&tp1
  meas tran tp3 when v(p3)=$&vm rise=1 td=$&tp2
  meas tran tp4 when v(p4)=$&vm rise=1 td=$&tp3
  meas tran tp5 when v(p5)=$&vm rise=1 td=$&tp4
  meas tran tp6 when v(p6)=$&vm rise=1 td=$&tp5
  meas tran tp7 when v(p7)=$&vm rise=1 td=$&tp6
  meas tran tp8 when v(p8)=$&vm rise=1 td=$&tp7
  let tmid[n] = (tp8 - tp0)*1e12
  let tl = tmid[n]
  echo "d_b3_v{$&vc}_ps = $&tl"
  let n = n + 1
end

* band 3 at 4.0 GHz in the middle of the window, near where tt locks: spacing, PS skew,
* settling and power
alterparam per = 250p
alterparam vctrl = $&vmid
reset
tran 1p 1.9n 0 1p
let vm = v(vreg)[0]/2
let tstart = 750e-12
meas tran tp0 when v(p0)=$&vm rise=1 td=$&tstart
meas tran tp1 when v(p1)=$&vm rise=1 td=$&tp0
meas tran tp2 when v(p2)=$&vm rise=1 td=$&tp1
meas tran tp3 when v(p3)=$&vm rise=1 td=$&tp2
meas tran tp4 when v(p4)=$&vm rise=1 td=$&tp3
meas tran tp5 when v(p5)=$&vm rise=1 td=$&tp4
meas tran tp6 when v(p6)=$&vm rise=1 td=$&tp5
meas tran tp7 when v(p7)=$&vm rise=1 td=$&tp6
meas tran tp8 when v(p8)=$&vm rise=1 td=$&tp7
let tl = (tp8 - tp0)*1e12
echo "d_b3_vmid_4g0_ps = $&tl"
let tq[0] = tp0
let tq[1] = tp1
let tq[2] = tp2
let tq[3] = tp3
let tq[4] = tp4
let tq[5] = tp5
let tq[6] = tp6
let tq[7] = tp7
let tq[8] = tp8
let k = 0
while k < 8
  let gap[k] = (tq[k+1] - tq[k])*1e12
  let j = k + 1
  let g = gap[k]
  echo "spacing_{$&j}_ps = $&g"
  let k = k + 1
end
let spread = vecmax(gap) - vecmin(gap)
echo "spacing_spread_ps = $&spread"
meas tran tps when v(ps)=$&vm rise=1 td=$&tstart
let skew = (tps - tp0)*1e12
echo "ps_skew_ps = $&skew"

* one period later the line must read the same
let tstart = 1000e-12
meas tran tr0 when v(p0)=$&vm rise=1 td=$&tstart
meas tran tr8 when v(p8)=$&vm rise=1 td=$&tp8
let settle = (tr8 - tr0)*1e12 - tl
echo "settle_error_ps = $&settle"
if abs(settle) > 0.5
  echo "ERROR: the line has not settled by the fourth REFL edge"
  let failures = failures + 1
end
meas tran ireg avg i(vreg) from=0.9n to=1.9n
let pw = -ireg*v(vreg)[0]*1e3
echo "power_vreg_mw = $&pw"

* K_DL at the window's ends and middle, and the relative gain -(dT/dV)/T,
* which is the line's view of gm/I of its starving current
let kslow = (tmid[0] - slow[3])/0.04
let kmid = (tmid[2] - tmid[0])/(vpts[2] - vpts[0])
let kfast = (fast[3] - tmid[2])/0.04
echo "kdl_b3_slow_ps_per_v = $&kslow"
echo "kdl_b3_mid_ps_per_v = $&kmid"
echo "kdl_b3_fast_ps_per_v = $&kfast"
let gslow = ln(slow[3]/tmid[0])/0.04
let gmid = ln(tmid[0]/tmid[2])/(vpts[2] - vpts[0])
let gfast = ln(tmid[2]/fast[3])/0.04
echo "rel_gain_b3_slow_per_v = $&gslow"
echo "rel_gain_b3_mid_per_v = $&gmid"
echo "rel_gain_b3_fast_per_v = $&gfast"
let gmax = gslow
let gmin = gslow
if gmid > gmax
  let gmax = gmid
end
if gfast > gmax
  let gmax = gfast
end
if gmid < gmin
  let gmin = gmid
end
if gfast < gmin
  let gmin = gfast
end
let gspread = 100*(gmax - gmin)/(gmax + gmin)
echo "rel_gain_b3_spread_pm_pct = $&gspread"

echo "failures = $&failures"
.endc
.end
