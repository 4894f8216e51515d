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
that reduces the static phase error within its reach of -16 to +15 codes. Where the pumps'
mismatch exceeds that reach, the trim saturates at an end code and part of the error remains.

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
width, so without mismatch neither pump leaves charge at zero skew. The pumps and est_div2
mirror vbn, a filtered copy of vtail, the node on which the ring's tails hang. The loop resistor
is 1/gm of the tail buffer's four-stack diode. A copy of the tail buffer is servoed onto the
replica's tail bias and sets the sink of the real buffer, so vtail follows the replica without a
servo on the loop's own node. C1 on vctrl is 10 pF and C2 on vtail 0.5 pF.

## Results

Every figure below is from the full local CI (`make test`) on a clean clone of commit 35e53e7 with
an empty HOME, on 23 Dec 2026 (62 minutes on 8 cores, its specification rows in 3018 s), unless
its row says otherwise.
"Schematic" means a pre-layout transistor bench in ngspice 45. "Model" means the
C++ loop model fitted to schematic benches at that corner by the model bench. No figure is from an
extracted layout. The design is the one described above, with matched pumps and the tracking bias.
Where only the worst corner's figure is given, it stands in that corner's column.

| figure | tt | ss | ff | limit | bench, source | status |
|---|---|---|---|---|---|---|
| lowest frequency of band 0, ring alone (GHz) | met | met | 4.16 (worst) | at most 4.8 | osc, schematic | met |
| highest frequency of band 7, ring alone (GHz) | met | 9.24 (worst) | met | at least 6.4 | osc, schematic | met |
| least overlap of adjacent bands, ring alone (%) | met | 37.7 (worst) | met | at least 5 | osc, schematic | met |
| the same three with wire loads doubled | met | 7.93 GHz, 46.4% (worst) | 4.13 GHz (worst) | as above (stretch) | osc, schematic | met |
| divider miscounts at 4.8 GHz and at the ring's top plus 10%, chain on a fixed bias | 0 | 0 | 0 | 0 | divider, schematic | met at the fixed bias only, because biased from vbn as in the loop the chain stops dividing in the upper part of the control window at ss and at its top at tt (a failing case) |
| lock time from a cold start, worst N (µs) | 1.85 | 2.03 | 1.49 | at most 3 | model | met |
| closed-loop bandwidth over N (MHz) | 22.28 to 23.96 | 15.22 to 17.58 | 23.53 to 26.24 | 15 to 25 | model | missed at ff |
| closed-loop peaking, worst N (dB) | 0.41 | 0.42 | 1.20 | at most 1.5 | model | met |
| integrated jitter at 6.4 GHz (ps rms) | not built | | | at most 4 at tt | model | open |
| trim codes of the model's cold starts | -3 to 7 | -5 to 6 | -3 to 8 | -8 to +7 (project row) | model | missed at ff |
| whole loop locked at N = 16 | 1 | 1 | 1 | 1 | loop, schematic | met |
| trim code at which the model locks with the seed | 8 | 9 | 12 | -8 to +7 (project row) | loop, model | missed |
| static phase error at that trim (ps) | 2.81 | 5.63 | 1.22 | at most 20 | loop (settling run), schematic | met |
| model against transistors on a 100 ps step, model_error_pct (%) | 12.30 | 15.94 | 9.63 | at most 20 | loop, model and schematic | met |
| reference spur in lock (dBc) | -54.55 | -50.72 | -51.91 | at most -32 (-35 stretch) | loop (transistor run), schematic | met, stretch met |
| supply power in lock (mW) | 0.982 | 0.640 | 1.73 | at most 20 at tt | loop (transistor run), schematic | met |
| monitor code step, worst of 8 seeds (ps) | smaller | 12.03 (worst) | smaller | at most 15 at ss | monitor, schematic | met |
| monitor code monotonic in skew, all 8 seeds | 1 | 1 | 1 | 1 | monitor, schematic | met |

The project's own rows on the blocks, from the same run:

| figure | result | limit | bench, source | status |
|---|---|---|---|---|
| pump window, lowest and highest vctrl (V) | 0.209 and 0.563, worst corners | at most 0.22, at least 0.38 | pump, schematic | met |
| trim range, fall and rise of each pump's DN-to-UP ratio (%) | 29.6 to 32.9 over tt, ss and ff | at least 28 | pump, schematic | met |
| net charge a zero-skew event, est_cpi and est_cpp (fC) | -0.006 and -0.023, worst | within ±0.05 | pump_charge, schematic | met |
| est_cpp's net charge at est_cpi's balance, with the seed (fC) | +0.173, +0.141, +0.164 at tt, ss, ff | within ±0.05 | pump_seed, schematic | missed |
| width difference of each pump's switch drive (ps) | 0.45 (up less dnb) and -1.05 (dn less upb), worst | within ±2 | pfd, schematic | met |
| DN-to-UP ratio of the proportional gain, without mismatch and with the seed | 0.93 and 0.85, worst (ss) | 0.8 to 1.25 | model bench trains, schematic | met |
| damping estimate from the trains, without mismatch and with the seed | 2.06 and 2.12 at tt, worst 1.50 and 1.43 at ff | at least 1.25 at tt, 1.1 | model bench trains, schematic | met |
| ring frequency rising with vtail over ±25 mV at 6.4 GHz, without mismatch | met at tt, ss and ff | 1 | osc, schematic | met |
| ring frequency rising with vtail over ±25 mV, with the seed, in the loop's band | 1 at tt, ss and ff | 1 | tuning, schematic | met |
| seed's shift of the tuning curves (mV) | 18.33 at tt, 22.65 at ss, 17.89 at ff | | tuning, schematic | |
| 3-sigma move of the proportional gain under bias offsets (%) | 7.97, 7.28 and 8.48 at tt, ss and ff (bands 4, 6 and 0) | at most 15 | replica, schematic | met |

The run on 35e53e7 ended `SIGNOFF OPEN` with exit 0: 43 of the 51 specification items passed,
every failing item is on the pending list, and 3 of the 4 faults planted in it were caught (the
fourth, band_segments_swapped, is a listed miss). The run took 62 minutes, 50 of them in the
specification rows and 10 in the faults, with the loop bench at ff the longest at 46 minutes. Its
preset search runs the band's points side by side, so it found a preset within 0.05% of the
earlier runs' but not the same one, and the model's and loop's figures moved slightly against the
run on 9e5765d.

The fifth fault, cpp_up_source_at_unit_count, is now planted in every sign-off run. The full
local CI on 116b1ae, alone on the machine, printed the same figures, caught 4 of the 5 faults
(band_segments_swapped is the listed miss) and took 64 minutes, 34 in the specification rows and
28 in the faults.

The whole loop locks at tt, ss and ff in the loop bench, which uses the two-run form. The settling
run replaces the ring and the dividers by one behavioural oscillator and divider, fitted to the
transistor ring at that corner and seed, and settles a 100 ps reference step from the model's
lock. The transistor run releases the whole transistor deck at the model's lock and trim, runs
until it has held lock for 16 cycles, in which it reads the spur and the power, and then takes the
same step for ten cycles. The model bench is the same script, and both share the seed's decks at each corner. It fits the loop model to the block benches at each
corner, reads the kick gains and each pump's net charge from its own trains, and runs the cold
starts and closed-loop responses. Every bench built so far runs in the sign-off run at the drawn
wire load.

The following parts were not built or not run in this CI. Jitter is not modelled yet, so the
jitter rows have no figure. The stock OpenROAD flow of the logic is not built, so the route, setup
and hold rows have no figure. The doubled-wire reruns of the model and monitor benches are make
targets outside the sign-off run. The monitor's last recorded doubled-wire figures are 12.04,
15.97 and 8.09 ps at tt, ss and ff (stretch row missed at ss), monotonic at all three, and the
model bench has not been run with doubled wires on this design. The static phase error before
trim (code 0) has not been measured on this design. Every unmet row and every missing part is
listed in the pending list (`signoff/pending`). The datasheet has the figures in more detail. The
plots in `doc/` are from earlier designs, and `make plots` redraws them from the last runs.

## Use

Two commands do the whole set-up on a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make loop` | installs the packages, builds the measurement code and the model, and runs the main job: the loop bench at tt (`CORNER=ss` or `ff` for another corner), printing its figures |
| `make test` | installs the packages, builds everything, runs the unit tests and then `signoff run signoff/estlock.toml` |

The project needs the machine's `signoff` command, ngspice 45, Verilator 5, Icarus Verilog and the
ASAP7 kit under `$PDK_ROOT`. `make test` stops with a message where one of them is missing.
`signoff` is the project's sign-off tool. The last line of its run is its verdict, and only
`SIGNOFF PASS` is signed off. The project is not signed off, and its open items are in
`signoff/pending`.

Other targets run outside CI:

| target | what it does |
|---|---|
| `make model-bench`, `make replica`, `make monitor`, `make osc` | one bench at one corner (`CORNER=tt` by default) |
| `make model-wire2x`, `make monitor-wire2x` | the model and monitor benches with every wire load doubled |
| `make crossing BENCH=osc CORNER=ss_cold` | one bench at a crossing corner of `benches/crossings.toml` |
| `make loop-full CORNER=tt` | the whole transistor loop for the settling run's length (about three hours, last run on an earlier design) |
| `make model` | builds the loop model with the Verilated control logic (`build/bin/estmodel`) |
| `make behav` | the loop with behavioural blocks that set the first loop constants |
| `make plots` | redraws the plots in `doc/` from the last runs |

## Layout of the tree

| folder | contents |
|---|---|
| `spice/` | one block a file, the core `est_core` and the top `estlock.sp` |
| `rtl/` | the control logic est_ctrl in SystemVerilog |
| `benches/` | ngspice decks of the benches, the command benches and their shared library |
| `src/meas/` | C++17 measurement code of the command benches (`estmeas`) |
| `src/model/` | C++17 loop model around the Verilated est_ctrl (`estmodel`) |
| `tests/` | unit tests, their inputs, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | datasheet, registers, model, design review, failure notes, run log and plots |
