Divider bench: real receiver from CKIN, CKDIV loaded with 10 fF
.include header.spice
.include spice/receiver.sp
.include spice/divider.sp

.param fin=4.0e9
.param tedge=25p
.csparam spread={res_scale}

* supplies, split so that each block's power reads apart
Vrx vdd_rx 0 {vdd}
Vdiv vdd_div 0 {vdd}

* input clock
Vck src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rs src ckin {50*res_scale}
Cs ckin 0 {60f*cap_scale}

Xrx ckin refl reflb refd vdd_rx 0 receiver
Xdiv refd ckdiv vdd_div 0 divider

* loads
Cl refl 0 {1.5f*cap_scale}
Clb reflb 0 {1.5f*cap_scale}
Cdiv ckdiv 0 {10f*cap_scale}

.options method=trap
.tran 1p {178/fin} 0 1p

.control
set fails = 0

* The typical corner runs the input range alone; the others add the margin
* frequencies on either side, where speed and leakage give out first.
if spread = 1
  set freqs = ( 4.0e9 3.2e9 )
else
  set freqs = ( 4.6e9 4.0e9 3.2e9 2.8e9 )
end

* Every CKDIV period from the second rise to the 22nd must be 8 input cycles;
* a missed or extra count moves a period by a whole cycle, a glitch makes a short one.
foreach f $freqs
  alterparam fin=$f
  reset
  run
  let vh = 0.5*v(vdd_div)[0]
  let per = 1/$f
  let mhz = floor($f/1e6 + 0.5)
  let bad = 0
  let first = 0
  let last = 0
  let k = 2
  while k <= 22
    let t_rise = -1
    meas tran t_rise when v(ckdiv)=$&vh rise=$&k
    let now = t_rise
    if k > 2
      let cycles = (now - last)/per
      if abs(cycles - 8) > 0.5
        let bad = bad + 1
      end
    else
      let first = now
    end
    let last = now
    let k = k + 1
  end
  let period = (last - first)/20/per
  meas tran t_hi when v(ckdiv)=$&vh rise=21
  meas tran t_lo when v(ckdiv)=$&vh fall=1 td=$&t_hi
  let duty = 100*(t_lo - t_hi)/(8*per)
  let tp = first
  let te = last
  meas tran q_div integ i(vdiv) from=$&tp to=$&te
  let power = -q_div*v(vdd_div)[0]/(te - tp)*1e3

* Leakage droop of the last stage's dynamic nodes, failing above a tenth of the
* supply: Y where it floats high through CK high, OUT where it floats through
* CK low, each read 15 ps before the clock edge that ends the float.
  meas tran t_win when v(ckdiv)=$&vh rise=19
  let droop = 0
  let j = 1
  while j <= 4
    meas tran t_kf when v(xdiv.k3)=$&vh fall=$&j td=$&t_win
    meas tran t_kr when v(xdiv.k3)=$&vh rise=$&j td=$&t_win
    let ty = t_kf - 15e-12
    let tq = t_kr - 15e-12
    meas tran v_y find v(xdiv.xs3.y) at=$&ty
    meas tran v_q find v(xdiv.q3) at=$&tq
    if v_y > vh
      if 2*vh - v_y > droop
        let droop = 2*vh - v_y
      end
    end
    if v_q > vh
      if 2*vh - v_q > droop
        let droop = 2*vh - v_q
      end
    else
      if v_q > droop
        let droop = v_q
      end
    end
    let j = j + 1
  end
  let droop = droop*1e3

  echo "divider.f{$&mhz}.period_cycles = $&period"
  echo "divider.f{$&mhz}.duty_pct = $&duty"
  echo "divider.f{$&mhz}.bad_periods = $&bad"
  echo "divider.f{$&mhz}.power_mw = $&power"
  echo "divider.f{$&mhz}.hold_droop_mv = $&droop"
  if bad > 0
    echo "error: divider miscounts at $&mhz MHz"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
  if droop > 200*vh
    echo "error: dynamic node droops $&droop mV at $&mhz MHz"
    let nfail = $fails + 1
    set fails = "$&nfail"
  end
end
echo "divider.failures = $fails"
.endc
.end
