# Ramtine

Ramtine is the receive clock of one die-to-die lane of our chiplet link. A delay-locked
loop locks an eight-stage delay line to one period of the forwarded clock (3.2 to 4.0 GHz),
so its taps give eight phases 45 degrees apart, and a current-mode phase interpolator
places the sampling clock anywhere in the period in 128 steps. It is designed at
transistor level on the ASAP7 predictive FinFET models, at 0.7 V ±5% from 0 to 105 C,
pre-layout.

```
            VDD ──► regulator ──► VREG (delay line, its tap buffers and the interpolator but for its output inverter)

 CKIN ──► receiver ──► REFL, REFLB ──► delay_line (8 stages, BAND[2:0], VCTRL) ──► P1..P8 ──┬──► interpolator ──► CKSAMP
              │                          │ P0, P8D               │ PS                          │
              │                   phase_detector ──► CLKLOSS     └──► false_lock_detector ◄────┘
              │                          │ UP/DN                          │ FLD[8:1]
              │                   charge_pump + C_LF ──► VCTRL, VHI, VLO  └──► dll_ctrl (CKDIV domain)
              │
              └─► REFD ──► divider ÷8 ──► CKDIV (400 to 500 MHz)
```

The loop is Type-I. The phase detector compares the buffered line input P0 with the
buffered output P8 one period later, and the pump integrates the error on C_LF, which sets
the line's starving current. The detector captures only when the line delay lies between
about T/2 and 3T/2, so a calibration places the line there first: with VCTRL preset to
a search level just inside the control window's fast edge, a binary search keeps the
slowest of eight delay bands that still reaches one period. Outside the capture range the false-lock samples, averaged
over a window, still carry the sign of the error, in the way the averaged beat note of a
Type-I loop does outside its lock range (Saxena, Phase-Locked Loops, Lecture 12,
"Frequency Acquisition Limits in Type-I PLLs"). The controller `rtl/dll_ctrl.sv` runs this
sequence from reset on CKDIV, judges lock, and steps the interpolator's code.

## Results

Every figure below is from the schematic (pre-layout, ASAP7 models, ngspice 45) or from
the event-driven model run on tables that the same bench characterised from the schematic
at that corner. Nothing is from an extracted layout. The figures come from the whole
`make test` on a clean clone of revision 8bac93f with an empty HOME
(`build/signoff/ramtine/spec/BENCH/CORNER/command.log` of that run): green, SIGNOFF OPEN,
15 of 23 items, 710 tests, the three faults caught, 41.5 minutes on eight cores with the
rows 1748 s and the faults 643 s, host figure 9.2 CPU s.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Bench, source |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency the bands reach (`line.f_low_ghz`) | ≤ 3.2 GHz | 2.740 | 2.285 | 3.043 | line, schematic |
| Highest frequency the bands reach (`line.f_high_ghz`) | ≥ 4.0 GHz | 6.027 | 4.634 | 7.020 | line, schematic |
| Overlap of adjacent bands (`line.overlap_pct`) | ≥ 10% | 68.9 | 70.4 | 66.1 | line, schematic |
| Window levels where a band stops the clock (project row) | 0 | 0 | 1, unmet | 0 | line, schematic |
| Lock time from reset, worst (`model.lock_ns`) | ≤ 600 ns | 382.3 | 382.3 | 382.3 | model on that corner's tables |
| Locks on the wrong cycle (`model.wrong_cycle_locks`) | 0 | 0 | 0 | 0 | model on that corner's tables |
| Loop bandwidth, 3.2 to 4.0 GHz on a 10 MHz grid (`model.bw_mhz`) | 25 to 75 MHz | 39.4 to 49.0 | 37.5 to 46.7 | 33.7 to 46.2 | model on that corner's tables |
| Closed loop on transistors locks and holds (`loop.locked`) | 1 | 1 | 1 | 1 | loop, schematic |
| Static phase error, before trim (`loop.static_error_ps`) | ≤ 5 ps | 0.25 | 0.93 | 0.45 | loop, schematic |
| Model against transistor loop (`loop.model_error_pct`) | ≤ 20% | 4.6 | 7.6 | 0.1 | loop, schematic and model |
| Power in lock (`loop.power_mw`) | ≤ 4 mW at tt | 2.05 | 1.61 | 2.60 | loop, schematic |
| Adjacent-phase spacing error under mismatch, worst seed or three sigma (`line_mc.spacing_error_ps`) | ≤ 3 ps | 4.52, unmet | no figure | 4.51, unmet | line_mc, schematic, seeds 1 to 4 |
| Spacing error of the mismatch-free copy, worse of 3.2 and 4.0 GHz (`line_mc.nominal_spacing_error_ps_*`) | | 0.60 | | 1.13 | line_mc, schematic |
| Detector and pump static error, worst seed or three sigma (project row) | ≤ 1.5 ps | 3.63, unmet | no figure | 3.70, unmet | line_mc, schematic, seeds 1 to 4 |
| Interpolator monotonic over 128 codes (`pi.monotonic`) | 1 | 1 | 1 | 1 | pi, schematic |
| Interpolator INL, offset fitted, with ±5 ps of static error in the taps (`pi.inl_ps`) | ≤ 3 ps | 2.86 | 2.69 | 2.74 | pi, schematic |
| Logic bench failures (`logic.failures`) | 0 at tt | 0 | | | logic, model on committed tt tables |
| Outputs unknown after reset (`logic.reset_unknowns`) | 0 at tt | 0 | | | logic, Icarus |

line_mc at ss_hot stopped with no figure: seed 3 on the keyed draws finds no operating
point for its second run at 4.0 GHz (design failures, and `signoff/pending`). At tt and
ff_cold the spacing figure is set by the wrap (inner spacings 2.69 and 2.47 ps at three
sigma with 21 degrees of freedom, wrap 4.52 and 4.51 ps with 5.6 and 5.8) and the static
error's σ is 0.98 and 0.91 ps (3 degrees of freedom). In the run of 98c5b79, on the
earlier statistics and draws, the same rows read 5.90 and 6.03 ps and 4.38 and 4.87 ps.

Both mismatch rows read the larger of the worst seed and |mean| + 3σ over the seeds. The
seven inner spacings (P1 to P2 up to P7 to P8), one stage each, pool into one σ over the
seeds and both frequencies, with at most 21 degrees of freedom at four seeds since
neighbouring spacings share a tap. The wrap from P8 to the next cycle's P1 carries 7/8 of
each seed's static error, so its σ combines its own residual with 7/8 of the static error's
σ (about 5 degrees of freedom), and the static error's σ has 3. The bench prints each
figure's degrees of freedom. Each device's threshold draw is keyed on the seed and the
device's instance path, so a device added elsewhere re-rolls nothing. At tt
(`signoff sim`, schematic, the line_mc of e54b0ee) the spacing error reads 4.58 ps (inner 2.70 ps, wrap
4.58 ps) and the static error 3.70 ps (4.52 and 3.63 ps at e887aa2), where 34427f7 with the earlier statistics and draws
read 5.90 and 4.38 ps. `make line-mc-seeds-ss-hot` runs seeds 1 to 20 at ss_hot on these
draws and statistics. Its run at e54b0ee stopped at seed 3, whose second run at ss_hot
finds no operating point, and so does CI's line_mc at ss_hot (`signoff/pending`,
line-mc-op-ss_hot). Each seed's static error
is read on a pump current that still creeps (design failures), so a seed's figure may be
off by more than the bench's ±0.5 ps.

The records made before the keyed draws read as follows. `make line-mc-seeds`
runs seeds 1 to 20 at each corner. Its record `doc/line_mc_seeds.rst` (schematic, at
dc59fb8, the same figures as at c23d390) reads a spacing error of 3.87 ps at tt and
4.82 ps at ss_hot at three sigma (worst seed 2.96 and 3.56 ps), and a static error of
3.76 and 4.41 ps (σ 1.01 and 1.25 ps, worst seed 2.32 and 2.78 ps). The ff_cold rerun at
7834e9e, `doc/line_mc_seeds_ff_cold.rst` (schematic, seeds 1 to 20, 18,103 CPU s), reads
a spacing error of 4.71 ps at three sigma (worst seed 3.39 ps) and a static error of
4.33 ps (σ 1.14 ps, worst seed 3.13 ps). All three corners miss both limits at 20 seeds,
and the wrap from P8 to P1 sets the spacing figure.

The rest of this part describes the worst-seed figures of f2ce2dd.
Spacing error is the largest |spacing − T/8| over the eight spacings P1 to P2, ..., P7 to
P8 and the wrap from P8 to the next cycle's P1, for each mismatch seed in the band the
controller would choose and with VCTRL where that seed's own detector and pump deliver
zero net charge, over seeds 1 to 4 at 3.2 and 4.0 GHz (line_mc bench, threshold sigma
20 mV/√nfin on every device of dll_core). The bench also runs a mismatch-free copy of the
core, whose spacings alternate by no more than 0.18 ps, so the skew between the true and
complement lines no longer reaches the spacings. The copy's own static error (−1.11 to
+1.06 ps over the corners and both frequencies) sets its spacing error, since the wrap
from P8 to P1 carries 7/8 of it. Under mismatch the seeds' static errors lie between
−2.40 and +2.95 ps, so the detector and pump's random offset still sets the figure. The
line alone (scratch bench with an ideal VREG, tt, 3.2 GHz, seven seeds) gives 0.74 ps
sigma a spacing against the plan's 0.7 ps, an estimate with 0.62 ps from the stages,
0.40 ps from the tap front ends and 0.13 ps from the tap drivers. The detector-and-pump
row reads the same seeds' worst |static error|, and the loop bench's static error is the
mismatch-free loop's.

The detector and pump are sized for matching. The reset is short (10.5 ps at tt in the detector's own bench,
`benches/ngrun tt benches/tb_phase_detector.sp` at cb951d9), since a
current source's mismatch only counts while both pulses are on, the bias replica runs at
full current on sources as large as the main ones, the dummy buffer has a 48-fin input
pair, and the detector's input, clock, Q and Y pull-up devices have 4 fins. A scratch
script that moves one device at a time by +1 sigma on the detector-and-pump bench gives an
estimate of 0.88 ps sigma of static error at tt, 0.60 ps of it from the sources, against
1.9 ps before. The ten-seed detector-and-pump bench (`make pd-cp`,
`doc/pd_cp.rst`, revision cb951d9) reads 0.87 to 0.95 ps sigma and 1.34, 2.00 and 1.44 ps
at worst at tt, ss_hot and ff_cold. The detector's gain near zero rose from 1.21 to 1.36
(its own bench at tt, f2b2bf9 against cb951d9), and the bandwidth by 16 to 19%.

Each tap of the line is read where its stage's rising node crosses the falling one. A
front end of one inverter on each line, held complementary by a latch at half their size,
drives the tap driver, so a skew between the lines moves every tap alike. The stages, the
bias replica, the keepers, the band capacitors and the tap front ends carry about four
times the fins and current of the first line, which raised the power in lock at tt from
0.69 to 1.97 mW, and the regulator was resized for the line's 2.4 to 3.6 mA.

The model bench sweeps the input from 3.2 to 4.0 GHz in 10 MHz steps (81 inputs) and reads
the bandwidth at each, so the lowest point between bands is seen; the bandwidth row gives
the lowest and highest of the 81.

The model bench also prints how far the supply can drift slowly after lock before VCTRL
leaves the window: 38.5 mV at tt, 40.0 mV at ss_hot and 49.8 mV at ff_cold. Worst-case lock is the same run at every corner (3.2 GHz, a start with
the samplers late), since the sequence's fixed steps set it.

The loop bench runs at 4.0 GHz at tt and ss_hot and at 3.2 GHz at ff_cold. Its band search
chose band 4, 1 and 7. `locked` also needs the transistor FLD outputs to show the pattern
of correct lock, and VHI and VLO to read low, at every CKDIV edge of the hold. The
transistor loop's time constant is 3.80, 3.68 and 4.84 ns, and the model started from the
same band, VCTRL and error gives 3.60, 4.00 and 4.73 ns on the same span.

The lock transient in `doc/plots/lock_transient_tt.png` is made by
`doc/plots/lock_transient.py` from a typical-corner loop run (`make plots`). It was made
before the line was scaled for matching and the detector and pump sized for it.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

### Run time

Hosts differ about 2.1 times in speed, so CI prints a host figure before the sign-off: the
CPU time of `benches/host_figure.sp`, a ring of 31 of the kit's inverters run for 2 ns at
tt, which depends on the kit and ngspice alone. Each bench's CPU below is given in seconds
and in units of that figure. The budgets a corner are set on the faster host.

| Bench | Budget (CPU s) | tt before | tt after | CI tt | CI ss_hot | CI ff_cold | CI tt (host units) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| line | 400 | 619 | 376 | 411 | 397 | 441 | 45 |
| model (characterisation and the 10 MHz sweep) | 600 | 812 | 601 | 639 | 616 | 684 | 69 |
| loop (reference runs, search, transistor loop, short characterisation) | 650 | 708 | 675 | 686 | 713 | 768 | 75 |
| line_mc | 1,100 | 1615 | 1475 | 1242 | stopped | 1503 | 135 |
| pi | 600 | 1038 | 784 | 837 | 804 | 1063 | 91 |
| the loop-capacitor fault's model bench | | 812 | 601 | 630 | 600 | 584 | 68 |
| the interpolator fault's pi bench | | | 286 | 296 | 295 | 320 | 32 |
| ripple (not built) | 1,000 | | | | | | |
| noise (not built) | 300 | | | | | | |

The CI columns are the clean-clone CI run of 8bac93f (host figure 9.2 CPU s), where
line_mc at ss_hot stopped after about 1,300 CPU s in the runs that finished. The before
and after columns are from `signoff sim signoff/ramtine.toml BENCH --corner tt` on the
same machine, one bench at a time with two ngspice runs, while other runs shared the
machine (host figure 12.0 CPU s). Before is the benches of 34427f7, the pi bench there
with its walks on two workers (1364 CPU s on its own four). After is 4fd0012 for line,
model and loop, 1428405 for pi and its fault, and e887aa2 for line_mc (1567 CPU s at
e54b0ee run beside it). At ss_hot and
ff_cold the pi bench took 719 and 1059 CPU s, and the model bench 535 at ss_hot against
695 before. The line bench at ff_cold, run by hand, took 593 CPU s against 820, since no
line run stops on its time step there any more (design failures, core transients
stopping on their time step).

The cuts are these. The line bench no longer reads VMID, which no figure uses, and runs
its eight 3.2 GHz bands as two transients of four bands side by side. The model bench's
line table reads one edge a level and settles 2.25 cycles at VLO (the line bench reads two
and settles 3.25), which moved the bandwidth at 3.2 GHz from 42.29 to 42.24 MHz at tt and
its range by 0.1 MHz, and left the lock time and the wrong-cycle count as they were. Each
line_mc seed's pump reference starts from the mismatch-free copy's settled levels, which
halved those runs and moved no seed's static error by more than 0.14 ps. The loop bench
runs the pump's reference once for the transistor loop and the model
comparison. The pi bench walks the taps at the lock over all 128 codes but each stretched
case only around the wrap, and its queue ends at the first chunk that steps back. Every
bench keeps a pool of two ngspice runs, so signoff's eight benches at a time give about
16 processes on the eight cores, where up to 30 shared them before. Benches still share no
results. The line bench's delays moved by 0.23 ps at most at tt (bands 2 and 6, which no
longer start a transient), and its overlap from 68.91 to 68.89%.

The whole CI's CPU is not yet at 70% of 34427f7's: bench by bench at tt the rows came to
about 82% of before, and line_mc, a quarter of CI, went only from 1615 to 1475 CPU s. The
clean-clone CI run of 8bac93f took 41.5 minutes and about 14,900 CPU s (the rows about
12,100 with line_mc at ss_hot stopped early, the faults 2,725, the unit tests 80), where
that of 34427f7 on a host of the faster kind took 45.7 minutes and about 18,800 CPU s and
that of 98c5b79 on a slower one 96 minutes and 39,300 CPU s. Benches over budget and the CI time stand in
`signoff/pending` (bench-cpu-budget, characterisation-cpu, ci-time).

The core's runs start at T/120 and go on to T/160 after a stop on the time step (line_mc
and pi to T/200). A step of T/80 still stops the line runs at tt on the tap drivers'
outputs, and the runs that finish there read up to 1.1 ps off T/120 (design failures).
The core's operating point is found by source stepping alone, with gmin stepping only
where that fails. Every bench deck names KLU as its solver (ngspice's default here is
Sparse 1.3), and the line runs keep of the phase detector only its input buffers, loaded
by the gates they leave out, and of each false-lock sampler only its tap's inverters. A
time limit only stops a bench that hangs: the loop's is 80 minutes and line_mc's and pi's
60.

### Line coverage

The line bench measures the delay from P0 to P8 of every band on `dll_core`, so that the
taps carry their real loads: the whole interpolator, the detector's input buffers and each
false-lock sampler's inverter chain (the parts behind those, which load no tap, are left
out of the line runs). VCTRL is forced to the
pump's own levels as fractions of VDD (VLO 3/7, the search level 41/70 and VHI 9/14) at
3.2 GHz in every band and at 4.0 GHz in band 7. With d_b(V) the delay of band b at
level V, the span of a band is d_b(VLO) − d_b(VHI). f_low is 1/d_7(VLO), f_high is
1/d_0(VHI), and the overlap of bands b and b+1 is d_b(VLO) − d_{b+1}(VHI) divided by the
narrower of the two spans. `overlap_pct` is the least overlap over the seven pairs. The
search reach margin is the least over b of d_b(VLO)/d_{b+1}(search) − 1, the room the
search has when it steps to the next slower band. A level at which the line does not
pass the clock counts in `stopped_levels`.

### Interpolator

The interpolator mixes one even tap (P2, P4, P6 or P8) and one odd tap (P1, P3, P5 or P7),
chosen by SELE and SELO, in sixteen current cells. Each cell has its own pair, and W[k]
chooses at its gates whether it follows the even or the odd phase, so every pair carries
exactly one unit at every code. The complements are inverters on the chosen phases. The
mix, its bias and its CML-to-CMOS stage run on VREG, and the unit current hangs from VREG
through 100 kΩ. Only the output inverter into the samplers is on VDD. The summing
capacitance is a fixed PMOS channel with three more switched by BAND[2:0], in the line's
binary steps. The block draws 0.159 mW at tt and 4.0 GHz, and its delay moves by
39.9 ps per volt of VDD with VREG held, against 82.7 ps/V for the earlier design on VDD
(block bench `benches/tb_interpolator.sp` at tt, code 8, schematic, by hand on the tree that became
a687384 and on 11dfce9).

The pi bench (`benches/pi.py`) first finds the band the controller would choose and the
VCTRL where P8D − P0 = T, with short runs of `dll_core` at its corner, and reads the edges
of the tap front ends there. It then drives the line's own tap drivers from sources with
those edges, loaded by eight of the kit's DFFHQNx1 clock pins, and walks the codes once
round the circle in the order `dll_ctrl` decodes them (`benches/pi_codes.sv` in Icarus),
each code held for two periods, changes falling on P0's phase. Each code's delay d_k is
the last CKSAMP edge before the next change. With T the period, each code's deviation is
d_k − k·T/128 − c, where the offset c is fitted by least squares over the 128 codes and
the period fixes the gain, and the INL is the largest |deviation|. The bench prints beside
it the INL of the line through code 0 and code 128 (the figure before, which depends on
the tap that code 0 sits on) and the peak-to-peak deviation. A static error e of P8D − P0
stretches the taps so that the wrap from P8 to P1 carries 7e/8, and the fitted INL of the
taps alone is then 7e/16.

The row is monotonic when every step is positive, the steps add to one period, no CKSAMP
period is more than T/32 from T and no high or low phase is shorter than T/4. The taps at
the lock are walked over all 128 codes at 3.2 and 4.0 GHz. The stretched cases take the
specification's static error, +5 and −5 ps on P8D − P0. Such a stretch moves the taps
from P1 to P8 by e/8 a spacing, so each stretched case walks only the codes around the
wrap (108 round to 4) and takes the rest from the lock's walk, each code moved with its
segment's first tap and its distance from that tap scaled by (T + e)/T. The codes that
both give are compared and printed (`model_ps_CASE`, 0.16 to 0.69 ps). Walked over all
128 codes by hand at tt (`python3 benches/pi.py --corner tt --all-cases`, schematic, at
1428405), the stretched cases read within 0.11 ps of the bench's figures, in 2032 CPU s.
A step of 100 points a period (2.5 ps at most) moves the edges by 0.25 ps at most against
200 points. The case at 4.0 GHz with the taps at the lock walks first. All walks and the
supply runs share one queue of two ngspice runs, and the first chunk that steps back or
glitches ends the queue, so the bench prints monotonic = 0 with no INL figure (the pi_inl
row then has no value), since the INL of an interpolator that steps back is no figure to
design to.

| pi bench, schematic | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| Band at 3.2 / 4.0 GHz | 7 / 4 | 4 / 1 | 7 / 6 |
| INL at the lock, fitted, 3.2 / 4.0 GHz (ps) | 0.39 / 0.45 | 0.35 / 0.33 | 0.42 / 0.42 |
| INL at the lock through code 0, 3.2 / 4.0 GHz (ps) | 0.72 / 0.41 | 0.62 / 0.41 | 0.67 / 0.48 |
| INL with +5 ps static error, fitted, 3.2 / 4.0 GHz (ps) | 2.39 / 2.86 | 2.54 / 2.69 | 2.68 / 2.73 |
| INL with −5 ps static error, fitted, 3.2 / 4.0 GHz (ps) | 2.50 / 2.60 | 2.52 / 2.48 | 2.74 / 2.59 |
| Worst INL through code 0 / peak-to-peak deviation (ps) | 5.00 / 5.00 | 4.90 / 4.90 | 4.95 / 5.02 |
| Monotonic, no glitch | yes | yes | yes |
| Delay per volt of VDD at code 8, 4.0 GHz (ps/V) | −26.6 | −37.8 | −21.6 |
| CPU (s) | 784 | 719 | 1059 |

The tt column is from `signoff sim signoff/ramtine.toml pi --corner tt` on 1428405 and
the other two from the same command on 4f48cb1 (same pi bench and interpolator), each
with other runs sharing the machine (schematic). The fitted INL meets the specification's
3 ps at every corner, by 0.15 ps at tt. The figure before, through code 0 with 3 ps of
stretch, read 3.046, 3.053 and 3.064 ps at tt, ss_hot and ff_cold in the clean-clone CI
run of 98c5b79. The delay per volt here is with the DFF load and the kit's flop clock pins
on VDD.

### Corner crossings

`make crossings` runs the loop and every block bench at the slow-cold and fast-hot
crossings (both at 0.665 V) and with the passives against the transistors (ss with
passives x0.8, ff with x1.2), and the loop alone at 45% and 55% input duty and locked
near the window's slow edge at tt, ss_hot and ff_cold. It writes `doc/crossings.rst`. The
record was made at 11dfce9, before the interpolator was redesigned, and took about
100 minutes with six runs at a time. The loop locked at every point. The model agrees
with the transistors within 20% at the slow-cold and fast-hot crossings, at ff with
passives x1.2 and at both duty cycles (1.1 to 14.3%). It misses by 49.1% at ss with
passives x0.8, and near the slow edge by 22.3% at tt and 35.0% at ss_hot, which stand in
`signoff/pending` with the block benches that fail at the crossings (the pump's overlap
and stop checks, the detector's missing-edge timer with passives x0.8, band 7 at VLO and
4.0 GHz, the regulator's idle loop gain and the first interpolator's INL, all at ss with
passives x0.8).

## Controller

`rtl/dll_ctrl.sv` runs on CKDIV with an asynchronous active-low reset released
synchronously. After reset it turns the regulator on with FAST, releases FAST, presets
VCTRL to the search level, and takes three binary steps of the band, MSB first, each on a
16-sample average of the false-lock sign. A check step follows on the chosen band. It then
releases VCTRL to VMID, lets the loop settle, and raises lock after 16 good samples in a
row. In the model on the typical corner's tables, lock rises about 153 CKDIV cycles
after reset, 305 ns at 4.0 GHz and 381 ns at 3.2 GHz. A sample is good when FLD shows taps 1 and 2 low, 6 and 7 high and one step, and
VHI and VLO are both low. Lock drops when eight of the last sixteen samples are bad.

A released loop that pins at VHI or VLO retries with the next faster or slower band, and
never repeats the same search. A stopped line or a pattern with more than one step reads
as too slow. CLKLOSS clears lock at once and holds the pump, and the controller
recalibrates when the clock returns. A third failure in a row holds CAL_FAIL with lock low
and the pump held.

The register port is synchronous (address, write data, write enable, and read data one
cycle after the address). Writes in the first two CKDIV cycles after reset are ignored
while the reset synchroniser releases.

| Address | Register | Bits | Access | Reset | Function |
| --- | --- | --- | --- | --- | --- |
| 0 | CTRL | 0 | RW | 1 | enable |
| 0 | CTRL | 1 | W | 0 | restart calibration (reads 0) |
| 0 | CTRL | 2 | RW | 0 | band override, release straight into BAND[6:4] |
| 0 | CTRL | 3 | RW | 0 | hold the interpolator code |
| 1 | STATUS | 0 | R | 0 | lock |
| 1 | STATUS | 1 | R | 0 | CAL_FAIL |
| 1 | STATUS | 2 | R, W1C | 0 | clock loss seen |
| 1 | STATUS | 3 | R, W1C | 0 | false lock seen |
| 1 | STATUS | 7:4 | R, write non-zero clears | 0 | loss-of-lock count, saturating at 15 |
| 1 | STATUS | 11:8 | R | 0 | sequencer state (0 off, 1 regulator fast, 2 regulator settle, 3 preset, 4 search, 5 check, 6 release, 7 settle, 8 acquire, 9 locked, 10 CAL_FAIL) |
| 1 | STATUS | 13:12 | R | 0 | retry count |
| 2 | BAND | 2:0 | R | 0 | band in use (4 from the first search step) |
| 2 | BAND | 6:4 | RW | 0 | band override value |
| 3 | PICODE | 6:0 | RW | 0 | target interpolator code |
| 3 | PICODE | 14:8 | R | 0 | code applied, one step a CKDIV cycle toward the target |
| 4 | WINDOW | 5:0 | RW | 16 | samples averaged per search step (0 counts as 1) |

The 7-bit code is decoded to one-hot even and odd pair selects (SELE, SELO) and a 16-bit
thermometer weight, in which a segment change never moves the weight of the pair being
swapped.

## Model

`model/` is an event-driven C++17 model around the Verilated `dll_ctrl`, built by
`make model` into `build/model/`. Its events are the input, P0, P8, PS and CKDIV edges, and
between them it integrates the first-order phase equation. Every table comes from
transistor runs at the corner it models (line delay over VCTRL for every band, charge per
detector event against skew, sampler offsets, comparator thresholds, preset levels and
regulator start-up), written by the model bench's characterisation. `model/README.md`
gives its equations and commands. The logic bench closes the controller's loops around
the model on the typical corner's tables in `tests/cases/tables_tt/`, which that
characterisation wrote.

## Blocks

| Block | File | Function |
| --- | --- | --- |
| receiver | `spice/receiver.sp` | two identical inverter chains from CKIN to the line's true and complement inputs, cross-coupled after every stage, and a branch to the divider |
| delay_line | `spice/delay_line.sp` | eight pseudo-differential starved stages on VREG, eight switched-capacitor bands about 8% apart, a crossing tap front end on every stage and eleven equal tap drivers (P0 and PS on stage 0, P1 to P8, and P8D for the detector on stage 8) |
| phase_detector | `spice/phase_detector.sp` | tri-state detector with its own fast flip-flops, arming latch and missing-edge detector |
| charge_pump | `spice/charge_pump.sp` | current-steering pump on a switched-capacitor current reference clocked by CKDIV, amplifier-held dummy branch, C_LF, preset switches, and two clocked window comparators with their own preamplifiers |
| false_lock_detector | `spice/false_lock_detector.sp` | eight samplers on PS, a held register and the CKDIV-domain register |
| interpolator | `spice/interpolator.sp` | even and odd 4:1 phase selectors, 16 thermometer current cells each with its own pair steered at its gates, summing capacitance switched with BAND[2:0], CML-to-CMOS stage on VREG and an output inverter on VDD into the sampler load |
| divider | `spice/divider.sp` | three TSPC divide-by-2 stages |
| regulator | `spice/regulator.sp` | PMOS pass device, five-transistor error amplifier, RC-filtered k·VDD reference |
| dll_ctrl | `rtl/dll_ctrl.sv` | start-up, band search, lock and loss of lock, CLKLOSS and CAL_FAIL handling, registers, interpolator code decode |

`spice/dll_core.sp` connects the analog blocks and is included by the loop decks. Every
ideal resistor carries `res_scale`, every ideal capacitor `cap_scale`, and every local net
`wire_c` to ground, so the corners carry the passive spread and wire load.

The control window of VCTRL is 3/7 to 9/14 of VDD (0.30 to 0.45 V at 0.7 V). The pump's
comparators flag VCTRL outside it. Its preset levels are the search level, 41/70 of VDD
(40 mV inside the fast edge at 0.7 V), and the window's middle (VMID, 15/28 of VDD).
The pump current is I_CP = 4·C_REF·f_CKDIV·(VDD − V_GS), with C_REF = 23 fF about 20 µA at
tt and 500 MHz (pump bench on the schematic at df30cd3: 19.98 µA), with C_REF of C_LF's
kind, so the passive spread cancels in the loop's bandwidth. From its floor the reference
takes 21 to 40 ns to come within 0.5 mV of its level (same runs, tt, ss_hot and ff_cold at
400 and 500 MHz), and every bench settles it first in a run of the pump
alone at its own corner, frequency and mismatch seed (`benches/pumpstart.py`). The loop
bench powers the core up from 0 V with the input held low, lets it settle and solves the
operating point from there, so its start needs no nodesets.

## Running

Two commands do all the set-up on a fresh machine with the project's EDA image
(ngspice 45, Verilator, Icarus Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`):

```
make loop     # the typical-corner closed loop on transistors, printing its figures
make test     # the project's tests, the whole sign-off run and the pending list
```

`.ci/run` calls `make test`. A bench runs alone at one corner with
`signoff sim signoff/ramtine.toml BENCH --corner CORNER` (line, model, loop, line_mc,
pi, and logic without a corner). `make pd-cp` runs the ten-seed detector-and-pump bench at
the three corners (about 4,000 CPU s) and writes `doc/pd_cp.rst`, and `make line-mc-seeds`
runs line_mc at seeds 1 to 20 at the three corners (6,500 to 8,500 CPU s a corner at
c23d390, and 13,400 to 17,400 s at dc59fb8 with a pi run beside it on eight cores, on six
cores at once; over two hours of wall time) and writes `doc/line_mc_seeds.rst`;
`LINE_MC_SEEDS_FLAGS="--corners ff_cold --workers 4 --out doc/line_mc_seeds_ff_cold.rst"`
runs one corner's seeds four at a time a frequency on eight cores (18,103 CPU s and
51 minutes at 7834e9e). A block's own bench runs with
`benches/ngrun CORNER benches/tb_BLOCK.sp`, the crossings with `make crossings`, the
report of every row at each corner's wire load and at twice it with `make wire-load`
(about 13 CPU hours, not part of CI; `doc/wire_load.rst`, schematic, loop runs at ba73cab
and the rest at c23d390). No row met at 0.15 fF is missed at 0.30 fF. The rows that move
most are model_agreement (tt 3.8 to 16.3%), phase_spacing (5.76 to 7.30 ps at tt, 7.37 to
8.63 ps at ss_hot), the static error (4.79 to 6.45 ps at tt), the bandwidth's lowest point
(39.4 to 35.4 MHz at tt) and f_high at ss_hot (4.626 to 4.511 GHz). The model runs
alone with `make model` and `build/model/ramtine_model`, and the behavioural loop that set
the loop's numbers with `make behavioural`.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which judges every row of the
specification on the project's benches at the tt, ss_hot and ff_cold corners
(`signoff run signoff/ramtine.toml`). Only `SIGNOFF PASS` on its last line is signed off.
`make test`, which CI runs, runs the unit tests, prints the host figure
(`benches/host_figure.py`) and then runs the sign-off.
Until then the verdict is `SIGNOFF OPEN`, and every row, part and fault not met or not
built yet stands in `signoff/pending` with its reason. CI prints that list. Today it holds
the spacing and static-error rows, which the detector and pump's random offset sets and
which line_mc now judges at three sigma, the rows whose benches come later (supply ripple and the controller's
place-and-route flow), the band 7 level that stops at 4.0 GHz at ss_hot, the benches over
their CPU budget, the review cases still open, and the listed misses of the block benches
and unit tests. Three planted slips in `tests/faults/` (a loop capacitor one tenth of its
value, one interpolator cell with its even and odd phases swapped, and lock judged without
the window comparators) must be caught by the bandwidth, interpolator monotonic and logic
rows. In the clean-clone CI run of c23d390 all three were caught: the bandwidth read 58.8
to 132.1 MHz, monotonic read 0 at every corner and the logic bench counted 2 failures.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the first closed loop, and what covers each finding
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/crossings.rst`: the loop and block benches at the corners' crossings (generated by `make crossings` at 11dfce9, before the interpolator was redesigned)
- `doc/pd_cp.rst`: the detector and pump over fixed mismatch seeds at every corner (generated by `make pd-cp`)
- `model/README.md`: the model's equations, events and commands
