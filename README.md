# estlock

estlock is a self-biased ring PLL that multiplies a 400 MHz reference by N = 12, 14 or 16 to a
4.8, 5.6 or 6.4 GHz CMOS clock, the forwarded transmit clock of a die-to-die link at 9.6, 11.2 and
12.8 Gb/s a lane. It is designed at transistor level on the ASAP7 predictive models in ngspice, at
0.7 V ±5% from 0 to 85 °C. The pump currents are mirrored from the oscillator's own bias and the
loop resistor is the output resistance of the bias generator (Maneatis and Horowitz, "Low-Jitter
Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE JSSC, 1996), so the
bandwidth stays a fixed fraction of the reference. A delay-line monitor reads the skew between
reference and feedback on every cycle, for a pump trim that nulls the static phase error.

```
 ref ─▶ est_refbuf ─┬─────────────▶ est_pfd ─up/dn─▶ est_cpi ─▶ vctrl (C1, est_hold) ─▶ est_bias
                    │                  ▲ en         est_cpp ─▶ vbp (C2) ◀──────────────────┤ vbp, vbn
                    │                  │ fb                                                 ▼
                    └─▶ est_monitor ◀──┴── est_div678 ◀── est_d2c ◀── est_div2 ◀──── est_ring ─▶ est_d2c ─▶ clk_out
                          │ m[19:0]          ▲ s1 s0                                   ▲ b[2:0]
                          ▼                  │                                          │
                    control logic (reference clock): band search, lock, trim, registers
```

This is the first cut of the whole loop. Every analog block is a transistor circuit, and the whole
transistor loop runs in ngspice from a preset state with the reference 100 ps early. It does not
hold lock yet: at tt the phase error swings through -80 ps and back within the 170 ns run, because
the proportional path acts far more weakly than in the behavioural loop (`doc/failures.rst`). The
loop model's simulator and fits are built (`doc/model.rst`) and run around the control logic
est_ctrl, compiled by Verilator, but no parameter is fitted from the benches yet. The logic bench
closes est_ctrl around the model on parameter sets written by hand, and misses two of its 25 cases
(`doc/registers.rst`). The monitor bench and the logic's flow are not built yet.
Every unmet row and every missing part is listed in `signoff/pending`.

## Results

Figures are from the schematic (pre-layout transistor netlists in ngspice); none is from the model
or an extraction yet. Each names its bench. The loop figures are from the sign-off run described in
`doc/runs.rst`, the others from `signoff sim` runs of the same decks at each corner.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | 2.49 | 1.69 | 4.34 | at most 4.8 | osc, schematic |
| highest frequency of band 7 (GHz) | 12.45 | 9.34 | 16.27 | at least 6.4 | osc, schematic |
| least overlap of adjacent bands (%) | 78.2 | 63.3 | 74.2 | at least 5 | osc, schematic |
| divider miscounts at 4.8 GHz and at the ring's top plus 10% | 0 | 0 | 0 | 0 | divider, schematic |
| phase detector reset overlap (ps) | 41.6 | 55.7 | 33.3 | | pfd, schematic |
| monitor tap delay (ps) | 7.9 | 10.4 | 6.4 | at most 15 at ss | capture, schematic |
| whole loop locked at N = 16 (1 = yes) | 0 | 0 | 0 | at least 1 | loop, schematic |
| reference spur (dBc) | -22.9 | -29.3 | -25.6 | at most -32 | loop, schematic |
| supply power, last 8 reference cycles (mW) | 0.41 | 0.30 | 0.69 | at most 20 at tt | loop, schematic |

At ff the whole-deck transient stalls at a 3 ps step, so the loop bench ran its closed loop again
at 2 ps there. Rows of the model bench and the monitor bench are not measured yet. The logic
bench, which has no corner, prints `failures = 8` and `no_band_flagged = 0` on the written sets
(model, not a fit), because est_ctrl does not flag no_band when the proportional path holds an end
band with the feedback more than half a reference period off. `doc/datasheet.rst` has the figures in more detail, and `doc/lock_tt.png` and
`doc/tuning_tt.png` show the loop run and the tuning curves.

## Use

Two commands do the whole set-up on a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | installs the packages, builds the measurement code and runs the main job: the whole transistor loop at tt (`CORNER=ss` or `ff` for another corner), printing its figures |
| `make test` | installs the packages, builds everything, runs the unit tests and then `signoff run signoff/estlock.toml` |

The project needs the machine's `signoff` command, ngspice 45, and the ASAP7 kit under
`$PDK_ROOT`. `make test` stops with a message where one of them is missing. `signoff` is the
project's sign-off: the last line of its run is its verdict, and only `SIGNOFF PASS` is signed off.
The project is not signed off: the open items are in `signoff/pending`, and the last recorded
sign-off run is in `doc/runs.rst`.

Other targets: `make model` builds the loop model with the Verilated control logic
(`build/bin/estmodel`), `make osc` runs the oscillator bench at one corner, `make behav` runs the
loop with behavioural blocks that set the loop constants, and `make plots` redraws the plots in
`doc/` from the last runs. The project also needs Verilator 5 for the model.

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one block a file, and the top `estlock.sp` |
| `benches/` | ngspice decks of the benches, the loop bench command and the behavioural loop |
| `src/meas/` | C++17 measurement code of the command benches (`estmeas`) |
| `src/model/` | C++17 loop model, its fits and the model-against-transistor comparison (`estmodel`) |
| `tests/` | unit tests, their inputs, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, run log and plots |
