# estlock

estlock is a self-biased ring PLL that multiplies a 400 MHz reference by N = 12, 14 or 16 to a
4.8, 5.6 or 6.4 GHz CMOS clock, the forwarded transmit clock of a die-to-die link at 9.6, 11.2 and
12.8 Gb/s a lane. It is designed at transistor level on the ASAP7 predictive models in ngspice, at
0.7 V ±5% from 0 to 85 °C. The pump currents are mirrored from the oscillator's own bias, and the
loop resistor is the output resistance of the bias generator (Maneatis and Horowitz, "Low-Jitter
Process-Independent DLL and PLL Based on Self-Biased Techniques", IEEE JSSC, 1996), so the
bandwidth stays a fixed fraction of the reference. The proportional pump drives vtail, a buffered
copy of the tail bias on which the ring's tails hang, because the ring's frequency rises with its
tail bias with one sign at every corner while its frequency against the load bias vbp does not. A
delay-line monitor reads the skew between reference and feedback on every cycle, for a pump trim
that nulls the static phase error.

```
 ref ─▶ est_refbuf ─┬─────────────▶ est_pfd ─up/dn─▶ est_cpi ─▶ vctrl (C1, est_hold) ─▶ est_bias
                    │                  ▲ en          est_cpp ─▶ vtail (C2) ◀───────────────┤ vbp, vbn, vtail
                    │                  │ fb                                                 ▼
                    └─▶ est_monitor ◀──┴── est_div678 ◀── est_d2c ◀── est_div2 ◀──── est_ring ─▶ est_d2c ─▶ clk_out
                          │ m[19:0]          ▲ s1 s0                                   ▲ b[2:0]
                          ▼                  │                                          │
                    control logic est_ctrl (reference clock): band search, lock, trim, registers
```

Every analog block is a transistor circuit. Both pumps steer their currents between the output and
a dump node held at the output's voltage, and every pump switch pair is driven by pulses of equal
width, so neither pump leaves charge at zero skew and the trim settles near its centre. The pumps
and est_div2 mirror a filtered copy of vtail, the node on which the ring's tails hang. A copy of the
tail buffer is servoed onto the replica's tail bias and sets the sink of the real buffer, so vtail
follows the replica without a servo on the loop's own node, and a bias offset moves neither the
loop gain nor the tuning curves by much.

The whole loop locks at tt, ss and ff in the loop bench, which runs in two parts: a settling run in
which one behavioural oscillator and divider, fitted to the transistor ring at that corner and
seed, replaces the ring and the dividers, and the whole transistor deck released in the model's
lock, which holds lock for its spur and then takes the same 100 ps step for ten cycles. The model
bench is the same script: it fits the model to the block benches at each corner, reads the kick
gains from its own trains, and runs the cold starts and closed-loop responses. Every bench runs in
the sign-off run at the drawn wire load; the doubled-wire reruns of the model and monitor benches
run as make targets. Every unmet row and every missing part is listed in `signoff/pending`.

## Results

Figures are from the schematic (pre-layout transistor netlists in ngspice 45) or from the loop
model fitted to schematic benches; none is from an extraction. Each names its bench, and
`doc/runs.rst` names the run that made it.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | 2.39 | 1.47 | 4.35 | at most 4.8 | osc, schematic |
| highest frequency of band 7 (GHz) | 12.08 | 8.85 | 15.98 | at least 6.4 | osc, schematic |
| least overlap of adjacent bands (%) | 30.3 | 25.0 | 28.7 | at least 5 | osc, schematic |
| ring frequency rises with vtail over ±25 mV at 6.4 GHz | yes | yes | yes | | osc, schematic |
| divider miscounts at 4.8 GHz and at the ring's top plus 10% | 0 | 0 | 0 | 0 | divider, schematic |
| whole loop locked at N = 16 (1 = yes) | 1 | 1 | 1 | at least 1 | loop, schematic |
| trim code found by the model in the loop bench | 15 | 15 | 15 | | loop, model |
| static phase error at that trim (ps) | -4.0 | -8.9 | -3.3 | at most 20 | loop (settling run), schematic |
| model against transistors on a 100 ps step, model_error_pct (%) | 2450 | 9.2 | 31.6 | at most 20 | loop, model and schematic |
| reference spur (dBc) | -21.0 | -21.6 | -20.4 | at most -32 | loop (transistor run), schematic |
| supply power (mW) | 0.71 | 0.48 | 1.22 | at most 20 at tt | loop (transistor run), schematic |
| DN-to-UP proportional gain ratio, without mismatch / seed | 1.04 / 0.94 | 1.11 / 0.94 | 0.96 / 0.90 | 0.8 to 1.25 | kick, schematic |
| damping estimate from the kick trains, without mismatch / seed | 1.78 / 1.63 | 1.93 / 1.74 | 1.18 / 1.13 | at least 1.25 at tt, 1.1 | kick, schematic |
| proportional gain moved by a 3-sigma bias replica offset (%) | 40 | | | at most 15 | replica, schematic |
| lock time from a cold start, worst N (µs) | 1.67 | 2.03 | never at N = 12 with the seed | at most 3 | model bench, model |
| closed-loop bandwidth over N (MHz) | 15.2 to 20.4 | 12.1 to 14.5 | 18.5 to 24.3 | 15 to 25 | model bench, model |
| closed-loop peaking, worst N (dB) | 0.86 | 0.62 | 1.72 | at most 1.5 | model bench, model |
| monitor code step (ps), worst of 8 seeds | 12.00 (12.04 with wire loads doubled) | 12.03 (15.97 with wire loads doubled) | 8.09 (8.09 with wire loads doubled) | at most 15 at ss | monitor, schematic |
| monitor code monotonic in skew, all 8 seeds, both wire loads | yes | yes | yes | monotonic | monitor, schematic |

The reference spur is read over the last 8 of the transistor run's 10 cycles, while the phase
error is still falling, so it holds the settling as well as the spur. The trim sits at its top
code at every corner, because about 40 to 50 nA leaves C1 when the pumps fire at zero skew. At ff
with the seed the model finds no band for N = 12, and its bandwidth there is given over N = 14 and
16 only. The logic bench, which has no
corner, prints `failures = 0` and `no_band_flagged = 1` (model, written parameter sets), and the
reset test finds no unknown output. `doc/datasheet.rst` has the figures in more detail, and
`doc/lock_tt.png` and `doc/tuning_tt.png` show the loop run and the tuning curves.

## Use

Two commands do the whole set-up on a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | installs the packages, builds the measurement code and the model, and runs the main job: the loop bench at tt (`CORNER=ss` or `ff` for another corner), printing its figures |
| `make test` | installs the packages, builds everything, runs the unit tests and then `signoff run signoff/estlock.toml` |

The project needs the machine's `signoff` command, ngspice 45, Verilator 5, Icarus Verilog and the
ASAP7 kit under `$PDK_ROOT`. `make test` stops with a message where one of them is missing.
`signoff` is the project's sign-off: the last line of its run is its verdict, and only
`SIGNOFF PASS` is signed off. The project is not signed off: the open items are in
`signoff/pending`, and the last recorded sign-off run is in `doc/runs.rst`.

Other targets: `make loop-full CORNER=tt` runs the whole transistor loop for the settling run's
length (outside CI; 180 minutes beside other runs, locked at tt, doc/runs.rst), `make model` builds the loop model with the Verilated
control logic (`build/bin/estmodel`), `make model-bench`, `make replica`,
`make monitor` and `make osc` run those benches at one corner (`CORNER=tt` by default), `make model-wire2x` and
`make monitor-wire2x` run the model and monitor benches with every wire load doubled,
`make behav` runs the loop with behavioural blocks that set the first loop constants, and
`make plots` redraws the plots in `doc/` from the last runs.

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one block a file, the core `est_core` and the top `estlock.sp` |
| `rtl/` | the control logic est_ctrl in SystemVerilog |
| `benches/` | ngspice decks of the benches, the command benches and their shared decks |
| `src/meas/` | C++17 measurement code of the command benches (`estmeas`) |
| `src/model/` | C++17 loop model around the Verilated est_ctrl (`estmodel`) |
| `tests/` | unit tests, their inputs, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, registers, model, design review, failure notes, run log and plots |
