estlock datasheet
=================

estlock multiplies a 400 MHz reference by 12, 14 or 16 with a self-biased ring PLL. The oscillator
is a three-stage differential ring of symmetric-load cells with eight capacitor bands. The integral
pump charges C1 on vctrl, and the bias generator turns vctrl into the load bias vbp and vtail, a
buffered tail bias on which the ring's tails hang. The proportional pump injects into vtail, and
the output resistance of the tail buffer (1/gm of its four-stack diode) replaces the loop
resistor. A copy of the tail buffer is servoed onto the replica's tail bias and sets the sink of
the real buffer, so vtail follows the replica while the loop sees the diode alone. Both pumps and
the divide-by-2 mirror vbn, a filtered copy of vtail, so the loop gain follows the ring's current.
Each pump steers its currents between its output and a dump node held at the output's voltage,
and every switch pair is driven by detector pulses of equal width.

Every figure below is labelled with its source. "Schematic" means a pre-layout transistor netlist
in ngspice 45 on the ASAP7 models. "Model" means the C++ loop model fitted to schematic benches at
that corner by the model bench. No figure comes from an extracted layout. The corners are tt
(0.7 V, 25 °C), ss (0.665 V, 85 °C) and ff (0.735 V, 0 °C), with resistors and capacitors at 1.0,
1.2 and 0.8 times nominal and 0.15 fF on every local net.

Unless a table says otherwise, its figures come from one run: the full local CI (``make test``)
on a clean clone of commit 35e53e7 with an empty HOME, on 23 Dec 2026, called the sign-off run of
35e53e7 below. It took 62 minutes and ended ``SIGNOFF OPEN``, with every failing item on the
pending list. Where only the worst corner of a figure is known from that run, the table gives it in
that corner's column and marks the other corners as met.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ref
     - in
     - 400 MHz reference, CMOS levels
   * - clk_out
     - out
     - N times the reference, CMOS levels
   * - fb
     - out
     - divided clock, to the control logic
   * - bias_en
     - in
     - bias generator and start-up enable
   * - vctrl_hold
     - in
     - holds vctrl at the centre of the control window
   * - pump_en
     - in
     - phase detector enable, low holds both pumps off
   * - b2 b1 b0
     - in
     - ring band, 0 slowest
   * - s1 s0
     - in
     - divider ratio (00 for N = 12, 01 for 14, 10 for 16)
   * - t4 .. t0
     - in
     - DN current trim of both pumps, two's complement, about 2.1% a step
   * - p2 p1 p0
     - in
     - reserved for the proportional pump's range code, not connected at any level
   * - m19 .. m0
     - out
     - phase-error monitor code, a thermometer captured on the falling reference edge
   * - vdd vss
     - supply
     - 0.7 V ±5%

Loop constants
--------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - C1 on vctrl
     - 10 pF
     - design
   * - C2 on vtail
     - 0.5 pF
     - design
   * - vbp decoupling
     - 0.2 pF
     - design
   * - integral pump est_cpi
     - 5 units
     - design
   * - proportional pump est_cpp
     - 35 units
     - design
   * - trim reference
     - 48 + t units on the DN side of both pumps
     - design
   * - trim range, fall and rise of each pump's DN-to-UP ratio from code 0 to -16 and +15
     - 29.6 to 32.9% over tt, ss and ff
     - pump bench, schematic

A unit is one fin of the 80 nm two-stack sink mirrored from vbn. The replica bench of the same
bias generator puts the loop resistor at 825, 1824 and 512 Ω at 16 MHz and est_cpp at 36.7, 14.8
and 63.1 µA at tt, ss and ff (replica bench, schematic, Run log, Bias generator benches).

Oscillator
----------

.. list-table::
   :header-rows: 1

   * - figure (osc bench, schematic)
     - tt
     - ss
     - ff
     - limit
   * - lowest frequency of band 0 over the window (GHz)
     - met
     - met
     - 4.16 (worst)
     - at most 4.8
   * - highest frequency of band 7 over the window (GHz)
     - met
     - 9.24 (worst)
     - met
     - at least 6.4
   * - least overlap of adjacent bands (%)
     - met
     - 37.7 (worst)
     - met
     - at least 5
   * - the same three with wire loads doubled (stretch)
     - met
     - 7.93 GHz and 46.4% (worst)
     - 4.13 GHz (worst)
     - as above
   * - ring frequency rising with vtail over ±25 mV about its rest at 6.4 GHz
     - met
     - met
     - met
     - rising at every step

The osc bench sweeps vctrl over the control window of 0.22 to 0.38 V in every band. The branch
runs of the same circuits gave 2.24, 1.36 and 4.16 GHz for band 0's lowest frequency, 12.67, 9.24
and 16.85 GHz for band 7's highest and overlaps of 43.3, 37.7 and 40.6% at tt, ss and ff (Run log,
Block benches), the same worst figures as the sign-off run of 35e53e7.

The coverage and overlaps are those of the ring alone, and the loop cannot use the whole window.
est_div2's clocked tails are biased from vbn, which falls as vctrl rises, and in the upper part of
the window the divider chain stops dividing. With est_bias, est_ring and the chain wired as in
est_core and vctrl held, a run outside the project's benches counted the wrong number of ring cycles
per feedback period in the window's upper part at ss and at its top at tt. Where the chain counts
too few, the feedback runs fast and the detector answers with DN, which raises vctrl further, so the
loop runs away until the acquisition times out. The band search keeps the band whose count is
nearest the target with vctrl held at the window's centre, so lock lands near the centre, where the
chain divides correctly. A band override must place the target there too (Control logic, Registers).
The divider bench biases the chain from its own diode with an input of fixed swing, so it does not
cover this case (Divider chain and monitor).

Charge pumps and phase detector
-------------------------------

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - result
     - limit
     - bench
   * - lowest vctrl at which both pumps hold their share of I_D within 10% (V)
     - 0.209, worst corner
     - at most 0.22
     - pump
   * - highest such vctrl (V)
     - 0.563, worst corner
     - at least 0.38
     - pump
   * - trim, fall and rise of the DN-to-UP ratio of either pump (%)
     - 29.6 to 32.9, monotonic
     - at least 28
     - pump
   * - est_cpi's net charge a zero-skew event, driven by est_pfd, trim 0 (fC)
     - -0.006, worst corner
     - within ±0.05
     - pump_charge
   * - est_cpp's net charge a zero-skew event, driven by est_pfd, trim 0 (fC)
     - -0.023, worst corner
     - within ±0.05
     - pump_charge
   * - est_cpp's net charge at the skew that balances est_cpi, with the loop's seed (fC)
     - +0.173, +0.141 and +0.164 at tt, ss and ff
     - within ±0.05
     - pump_seed
   * - up's width less dnb's at zero skew, the pair that drives est_cpi (ps)
     - 0.45, worst corner
     - within ±2
     - pfd
   * - dn's width less upb's at zero skew, the pair that drives est_cpp (ps)
     - -1.05, worst corner
     - within ±2
     - pfd
   * - pump pulse while the detector is disabled
     - none at any corner
     - none
     - pfd

The seed's row misses at every corner. Without mismatch both pumps leave almost no charge, but
with the loop's seed est_cpp leaves 0.14 to 0.17 fC a cycle at the skew where the loop settles.
The spur in lock still meets its row by 20 dB or more (Locked loop).

Proportional path
-----------------

The model bench runs pairs of kick trains on the core deck, which holds every block but the
monitor, with vctrl on C1 and the feedback driven from a source at ±50 ps of skew for 12 reference
cycles. Each pair runs once without mismatch and once with the loop's seed. The ring's advance in
each cycle is fitted to a proportional gain g (the fraction of the skew that one cycle corrects)
and an integral gain h. The damping estimate is (g + h) / (2 √h) with the means of both signs.

.. list-table::
   :header-rows: 1

   * - figure (model bench trains, schematic)
     - without mismatch
     - with the seed
     - limit
   * - DN-to-UP ratio of the steady g, worst corner (ss)
     - 0.93
     - 0.85
     - 0.8 to 1.25
   * - damping estimate at tt
     - 2.06
     - 2.12
     - at least 1.25
   * - damping estimate, worst corner (ff)
     - 1.50
     - 1.43
     - at least 1.1

The bias generator is judged by two more benches. The replica bench plants 3-sigma offsets of the
stated rule on every device of the bias generator, each sign in turn, finds the 6.4 GHz operating
point again and reports the largest move of g. It read 7.97, 7.28 and 8.48% at tt, ss and ff, in
bands 4, 6 and 0 (limit 15%). The tuning bench finds the 6.4 GHz point without mismatch and with
the loop's seed in the loop's band. The seed shifts the tuning curves by 18.33, 22.65 and 17.89 mV
at tt, ss and ff, and with the seed the ring's frequency rises with vtail over ±25 mV at all
three.

Loop dynamics
-------------

The model bench fits the loop model to schematic benches at its corner, once without mismatch
and once with the loop's seed, with each pump's net charge read from its own trains. It runs cold
starts at N = 12, 14 and 16, band search included, and the closed-loop phase response at the trim
and operating point where each cold start locks. Each figure is the worst, or the range, over N
and both fits, with C1 at 10 pF.

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss
     - ff
     - limit
   * - lock time from a cold start (µs)
     - 1.85
     - 2.03
     - 1.49
     - at most 3
   * - closed-loop bandwidth (MHz)
     - 22.28 to 23.96
     - 15.22 to 17.58
     - 23.53 to 26.24
     - 15 to 25
   * - closed-loop peaking (dB)
     - 0.41
     - 0.42
     - 1.20
     - at most 1.5
   * - trim codes at which the cold starts settle
     - -3 to 7
     - -5 to 6
     - -3 to 8
     - -8 to +7 (row of the project's own)
   * - integrated jitter at 6.4 GHz, 10 kHz to 100 MHz
     - no figure
     -
     -
     - at most 4 ps rms at tt

The bandwidth misses at ff by 1.24 MHz, because the proportional gain spreads further between ss
and ff than the 15 to 25 MHz window allows. The trim misses its row at ff by one code. Noise is
not modelled yet, so there is no jitter figure, and none is given from a noiseless run. The model
bench has not been run with the wire loads doubled on this design.

Locked loop
-----------

The loop bench presets the loop at N = 16 in the band that holds 6.4 GHz, with the mismatch seed
of 30 mV for one fin on every transistor. Beside the preset it fits the model in that band, with
each pump's net charge from its own trains, and locks the model there for its trim code and
vctrl. Both runs then start at that trim and vctrl.

The settling run keeps every block on transistors except the ring and the dividers, which one
behavioural oscillator and divider replaces. Its frequency is fitted to transistor runs of the
ring against vtail and vbp at that corner and seed, and must match the nearest transistor preset
points within 0.05%. The run starts with the reference 100 ps early, runs 70 cycles, and is judged
over its last 16. The transistor run releases the whole deck at the same state, finds its first
16 cycles in lock within 2 ps of their mean, reads the spur and the power over them, and then
takes the same 100 ps step for ten cycles. locked is 1 when the settling run counts exactly 16
clocks a cycle with under 2 ps of drift, and the transistor run counts 16 clocks between every two
feedback edges and corrects with the right sign. model_error_pct compares the model's settling with
the settling run's, each differenced against an unstepped twin from the same start and normalised
to the step.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - trim code at which the model locks with the seed (model)
     - 8
     - 9
     - 12
     - -8 to +7 (row of the project's own)
   * - locked (both runs)
     - 1
     - 1
     - 1
     - 1
   * - static phase error at that trim, settling run (ps)
     - 2.81
     - 5.63
     - 1.22
     - at most 20
   * - model_error_pct (model against settling run, %)
     - 12.30
     - 15.94
     - 9.63
     - at most 20
   * - reference spur over 16 cycles in lock, transistor run (dBc)
     - -54.55
     - -50.72
     - -51.91
     - at most -32 (-35 stretch)
   * - reference spur over the settling run's last 16 cycles (dBc)
     - -50.10
     - -48.54
     - -46.78
     -
   * - supply power over 16 cycles in lock, transistor run (mW)
     - 0.982
     - 0.640
     - 1.73
     - at most 20 at tt

Loop bench, schematic, except the rows marked model, from the sign-off run of 35e53e7. Its
transistor run steps once it has held 16 cycles (3, 0 and 4 cycles after the release at tt, ss and
ff). The preset found in that run lies within 0.05% of the earlier runs' preset but not on it, so
the fitted model and every loop figure moved slightly against the run log's earlier tables (the
spur by up to 2.4 dB). At ff the settling deck has no dc operating
point, so it starts there from the preset's bias with uic. The trim sits above +7 at every corner,
because with the seed est_cpi's DN currents lie below its UP and the model's lock needs codes past
the top of the row. The static phase error there is still well within its row.

The whole transistor loop for the settling run's length (``make loop-full``) was last run on an
earlier design, with C1 at 5 pF and the first pumps. It locked at tt, and its figures are in the
run log (Whole transistor loop). It has not been run on this design.

Static phase error
------------------

.. list-table::
   :header-rows: 1

   * - static phase error (ps)
     - tt
     - ss
     - ff
   * - before trim (code 0)
     - not run
     - not run
     - not run
   * - after trim (the model's code), settling run, schematic
     - 2.81 (code 8)
     - 5.63 (code 9)
     - 1.22 (code 12)

The sign-off run of 35e53e7 measures the static phase error only at the model's trim, so no figure
at code 0 exists for the matched pumps and the tracking bias. The figures at code 0 in the run log
(Loop bench) belong to the first pumps, whose net charge at zero skew set most of the error, and
do not describe this design.

Divider chain and monitor
-------------------------

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - tt
     - ss
     - ff
     - limit
   * - divider miscounts at 4.8 GHz and at the ring's top plus 10%, all ratios, on the divider
       bench's fixed bias only (biased from vbn, the chain stops dividing in the upper part of the
       control window at ss, a failing case described under Oscillator)
     - 0
     - 0
     - 0
     - 0
   * - captured monitor code steady and rising with skew over ±60 ps (capture bench)
     - met
     - met
     - met
     - 1
   * - monitor code step, worst of 8 seeds (ps)
     - met
     - 12.03 (worst)
     - met
     - at most 15 at ss
   * - monitor code monotonic in skew, all 8 seeds
     - 1
     - 1
     - 1
     - 1

The monitor bench ramps the skew over ±62 ps in 4 ps steps for 8 fixed seeds, and at ss runs one
more period at the midpoint of each code change. Its doubled-wire rerun (``make monitor-wire2x``)
is outside the sign-off run. Its last recorded figures are 12.04, 15.97 and 8.09 ps at tt, ss and
ff, with the stretch row missed at ss, and monotonic at all three (Run log, Monitor bench).

Not built or not run
--------------------

These parts have no figure. Integrated jitter needs the model's noise, which is not built. The
logic's route, setup and hold rows need the stock OpenROAD flow script of est_ctrl, which is not
built. The model bench's doubled-wire rerun has not been run on this design. The static phase
error before trim has not been measured on this design. Every unmet row and missing part is listed
in the pending list.
