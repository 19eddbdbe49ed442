# Event-driven model

The model runs the Verilated `dll_ctrl` against equations of the analog blocks, with every
number taken from one corner's characterisation tables (`line.txt`, `detector.txt`,
`params.txt`). It is built by `make -C model` into `build/model/`, as `ramtine_model` and
`logic_bench`.

## Blocks

Each block is one function in `blocks.cpp`.

| Block | Equation |
| --- | --- |
| Line | T_L = T_table(VCTRL, band, f) · (1 + delay_per_vdd · (VREG / vreg_v − 1)), linear between measured levels and flat beyond them |
| Detector and pump | at a P8 rising edge while armed, VCTRL += Q(skew, VCTRL, f) / C_LF with skew = P8 − P0 − T |
| Preset | dVCTRL/dt = (V_preset − VCTRL) / preset_tau while PRESET is high, V_preset = search_v (FASTSEL) or mid_v |
| Regulator | VREG relaxes to vreg_v with a time constant that reaches 1% in regulator_start_ns; the line passes no edge until then |
| Comparators | VHI = VCTRL > vhi_v + offset, VLO = VCTRL < vlo_v + offset at each CKDIV rising edge |
| CLKLOSS | high clkloss_ns after the last P0 rising edge, low again at the next one |

An edge travels along the line at 1/T_L of its length a picosecond, so an edge in flight
feels every change of VCTRL, band or VREG. Tap k is at k/8 of the line and shows the level
of the newest edge that has passed it. Where the table says `stopped`, the edges stand
still and the taps hold their levels. The line is stopped where the nearest measured level
of that band is stopped.

The detector arms as the transistor one does: EN is taken at a P0 rising edge and arms the
detector from the next P0 falling edge, and CLKLOSS disarms it at once. Two cases fall
outside the table, and we use the pump current I taken from the table's slope between
−T/4 and +T/4. A stopped line leaves UP on, which adds I · T at every P0 rising edge. A P8
edge with no reference edge after it (the clock stopped) leaves DN on until CLKLOSS, which
removes I times that time.

The samplers read tap k at PS + sampler_offset_ps while their enable is high. The enable is
CKDIV taken at the PS falling edge, as in the false-lock detector, so the value that the FLD
register shows after a CKDIV rising edge is the last sample of the CKDIV-high half before it.

## Event order

The events are the input's edges (P0, PS and the divider follow them), the P8 exits of the
line, the sampler instants, CLKLOSS and the reset edges. Between events VCTRL holds,
except under PRESET and while VREG or VDD moves, where the model takes steps of at most
T/8. At a CKDIV rising edge the controller is clocked first on the old FLD and comparator
values, and both registers take their new values after it.

## Commands

| Command | Output |
| --- | --- |
| `ramtine_model sweep TABLES [--csv FILE]` | `lock_ns`, `wrong_cycle_locks`, one `bw_mhz` per frequency, `drift_margin_mv`; a per-run table in FILE (default `model_sweep.csv`) |
| `ramtine_model step TABLES --freq GHZ --band B --vctrl V --cycles N --out FILE` | rows `time_ns error_ps vctrl_v`, one per P8 edge once the detector is armed (reduced tables accepted) |
| `ramtine_model summary CSV` | the sweep's figures, from a per-run table |
| `logic_bench TABLES` | one line per case and `failures` |

The sweep runs 3.2 to 4.0 GHz in 10 MHz steps (81 frequencies), each from 16 starts. The starts spread
VCTRL from rail to rail, the input's phase against reset release and the divider's phase.
The first eight run without offsets. In the other eight every sampler sits at
±3 sampler_sigma_ps (all late, all early, odd taps against even ones, or the first half
against the second) and the window comparators carry their offsets.

Each comparator's own offset (comparator_sigma_mv) moves its trip alone, independently of
the other. An offset that both comparators share shifts both trips together. That happens
when they read the pump's buffered dummy node, whose own offset (buffer_sigma_mv) moves the
node against VCTRL. In the present pump they read VCTRL through their own preamplifiers,
and the characterisation writes buffer_sigma_mv as 0. The offset starts put the common
shift at +3 buffer_sigma_mv in the late sets and −3 buffer_sigma_mv in the early ones, and
on top of it each comparator at 3 comparator_sigma_mv toward the lock point, which narrows
the window by that amount on both sides. Two starts (the plain late and early sets) widen
the window by the same amount instead. With σb = buffer_sigma_mv and σc =
comparator_sigma_mv the starts are as follows, and the per-run table records the offset
applied to each trip.

| Start | Samplers | VHI offset | VLO offset |
| --- | --- | --- | --- |
| 8, 12, 14 | late, odd late, first late | +3σb − 3σc | +3σb + 3σc |
| 9, 13, 15 | early, odd early, first early | −3σb − 3σc | −3σb + 3σc |
| 10 | late | +3σb + 3σc | +3σb − 3σc |
| 11 | early | −3σb + 3σc | −3σb − 3σc |

For example, σc = 10 mV and σb = 20 mV move VHI up 30 mV and VLO up 90 mV in a late
narrowed start, so a 150 mV window keeps 90 mV.

A run counts as a wrong-cycle lock when it never locks, when it shows lock with
|T_L − T| > T/4 (which includes 2T), or when it ends that way. A run that never locks
counts with its whole length (2500 ns) in `lock_ns`.

Bandwidth comes from a phase step after lock. VCTRL is moved so that P8 comes 5 ps late,
the per-cycle decay a is fitted to the error of the following edges as
x[n+1] = (1 − a) x[n], and bw = −ln(1 − a) · f / 2π. The drift margin is the supply change,
at 0.1 mV/ns after lock, at which a window comparator first trips, worst of both directions
and every frequency. The supply moves VREG and the comparator levels in proportion.

## Step mode

The step mode runs the loop alone with the band held and the regulator taken as settled
at its value in lock. It reads only the line, the detector, `c_lf_ff` and `vdd_v`, and its
own reader accepts a reduced set of tables for that (benches/stepfit.py writes one for the
loop bench). The reduced set holds one band at one input frequency in `line.txt`, the
detector near zero skew at that frequency in `detector.txt`, and `vdd_v` and `c_lf_ff` in
`params.txt`. The step fails when the line has no row for its band at or around its
frequency (within 0.1%, or tables on both sides), when the detector has nothing there, or
when VCTRL starts or moves outside the band's measured levels, since the line is held flat
beyond them.

## Table errors

Any table that is missing, has a missing or unknown key, or holds a line that does not
parse or a number that is not finite stops the model with a non-zero exit. The sweep and
the logic bench need every key and all eight bands.
