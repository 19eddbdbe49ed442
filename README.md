# Ramtine

Ramtine is the receive clock of one die-to-die lane of our chiplet link. A delay-locked
loop locks an eight-stage delay line to one period of the forwarded clock (3.2 to 4.0 GHz),
so its taps give eight phases 45 degrees apart, and a current-mode phase interpolator
places the sampling clock anywhere in the period in 128 steps. It is designed at
transistor level on the ASAP7 predictive FinFET models, at 0.7 V ±5% from 0 to 105 C,
pre-layout.

```
            VDD ──► regulator ──► VREG (delay line and its tap buffers only)

 CKIN ──► receiver ──► REFL, REFLB ──► delay_line (8 stages, BAND[2:0], VCTRL) ──► P1..P8 ──┬──► interpolator ──► CKSAMP
              │                          │ P0, P8                │ PS                          │
              │                   phase_detector ──► CLKLOSS     └──► false_lock_detector ◄────┘
              │                          │ UP/DN                          │ FLD[8:1]
              │                   charge_pump + C_LF ──► VCTRL, VHI, VLO  └──► controller (not built yet)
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
"Frequency Acquisition Limits in Type-I PLLs"). The controller that runs this sequence is
not built yet. Today the loop bench runs the same band search on the transistor core.

## Results

Every figure is from the schematic (pre-layout, ASAP7 models, ngspice 45); nothing is
from an extracted layout or from the model yet.

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run |
| --- | --- | --- | --- | --- | --- |
| Closed loop on transistors locks and holds (`loop.locked`) | 1 | 1 | 1 | 1 | loop bench |
| Static phase error, before trim (`loop.static_error_ps`) | ≤ 5 ps | 1.93 | 2.18 | 1.56 | loop bench |
| Power in lock (`loop.power_mw`) | ≤ 4 mW at tt | 0.672 | 0.516 | 0.897 | loop bench |
| Detector and pump static error, worst of ten mismatch seeds (project row) | ≤ 5 ps | 5.91 | 7.14 | 4.90 | pd_cp bench, unmet |

The loop bench runs at 4.0 GHz at tt and ss_hot and at 3.2 GHz at ff_cold. It chose band
2, 0 and 5, and settled with VCTRL at 0.386, 0.324 and 0.413 V. In every case P8 settles
early (the signed error is negative), and the error moved less than 0.41 ps peak to peak
over the judged 32 cycles. Power counts the whole VDD supply of the core (the controller
is not built, so its share is missing). Alone on the machine, each loop run took 14.7 to
15.5 minutes of CPU on one thread, under the 20 minutes a corner the plan allows, and
17 to 19 minutes with CI's six runs sharing eight cores. The figures come from the whole
`signoff run signoff/ramtine.toml` that `make test` makes, on the schematic, and equal
those of `signoff sim signoff/ramtine.toml loop --corner CORNER` run by hand. The whole
of `make test` took 15 to 19 minutes on eight cores, over two runs. The other rows of the specification wait on benches and
parts that are not built yet, listed with their reasons in `signoff/pending`.

The loop bench first runs the band search on the transistor core, then starts the closed
loop with VCTRL set from two of those runs for 10 ps of error. At tt the straight-line
estimate left about 15 ps, and the loop settled from there with a time constant of about
3.6 ns, near 45 MHz (read off this run's decay; the bandwidth row belongs to the model). The lock transient is in `doc/plots/lock_transient_tt.png`, made by
`doc/plots/lock_transient.py` from the tt run above (`make plots`).

![Lock transient at tt](doc/plots/lock_transient_tt.png)

## Blocks

| Block | File | Function |
| --- | --- | --- |
| receiver | `spice/receiver.sp` | inverter chain from CKIN to the line's true and complement inputs and the divider |
| delay_line | `spice/delay_line.sp` | eight pseudo-differential starved stages on VREG, eight switched-capacitor bands, ten equal tap buffers |
| phase_detector | `spice/phase_detector.sp` | tri-state detector with its own fast flip-flops, arming latch and missing-edge detector |
| charge_pump | `spice/charge_pump.sp` | current-steering pump with an amplifier-held dummy branch, C_LF, preset switches and two clocked window comparators |
| false_lock_detector | `spice/false_lock_detector.sp` | eight samplers on PS, a held register and the CKDIV-domain register |
| interpolator | `spice/interpolator.sp` | even and odd 4:1 pair selection, 16 thermometer current cells, buffer into the sampler load |
| divider | `spice/divider.sp` | three TSPC divide-by-2 stages |
| regulator | `spice/regulator.sp` | PMOS pass device, five-transistor error amplifier, RC-filtered k·VDD reference |

`spice/dll_core.sp` connects the blocks and is included by the loop decks. Every ideal
resistor carries `res_scale`, every ideal capacitor `cap_scale`, and every local net
`wire_c` to ground, so the corners carry the passive spread and wire load.

The control window of VCTRL is 3/7 to 9/14 of VDD (0.30 to 0.45 V at 0.7 V). The pump's
comparators flag VCTRL outside it. Its preset levels are the search level, 5/8 of VDD
(1/56 of VDD inside the fast edge, about 6 ps of line delay), and the window's middle
(VMID, 15/28 of VDD).

## Running

Two commands do all the set-up on a fresh machine with the project's EDA image
(ngspice 45, the ASAP7 kit under `$PDK_ROOT`, and `signoff`):

```
make loop     # the typical-corner closed loop on transistors, printing its figures
make test     # the project's tests, the whole sign-off run and the pending list
```

`.ci/run` calls `make test`. A block's own bench runs by hand at one corner with
`benches/ngrun CORNER benches/tb_BLOCK.sp`, and the behavioural loop that set the loop's
numbers with `make behavioural`.

## Sign-off

The project needs `signoff`, the machine's sign-off command, which judges every row of the
specification on the project's benches at the tt, ss_hot and ff_cold corners
(`signoff run signoff/ramtine.toml`). Only `SIGNOFF PASS` on its last line is signed off.
Until then the verdict is `SIGNOFF OPEN`, and every row, part and fault not met or not
built yet stands in `signoff/pending` with its reason. CI prints that list.

## Documents

- `doc/design_review.rst`: the review of the plan and what covers each finding
- `doc/failures.rst`: design failures met on the way, with cause and fix
