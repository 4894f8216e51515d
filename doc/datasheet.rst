estlock datasheet
=================

estlock multiplies a 400 MHz reference by 12, 14 or 16 with a self-biased ring PLL. The oscillator
is a three-stage differential ring of symmetric-load cells with eight capacitor bands. The integral
pump charges C1 on vctrl, and the bias generator turns vctrl into the tail bias vbn, the load bias
vbp and vtail, a buffered copy of vbn on which the ring's tails hang. The proportional pump injects
into vtail, and the output resistance of the tail buffer (1/gm of its diode) replaces the loop
resistor. Both pump currents are mirrored from vbn, so the loop gain follows the ring's current.

Every figure below is labelled with its source. "Schematic" means a pre-layout transistor netlist
in ngspice 45 on the ASAP7 models. "Model" means the loop model fitted to schematic benches at
that corner. No figure comes from an extracted layout. The corners are tt (0.7 V, 25 °C), ss (0.665 V, 85 °C) and ff (0.735 V, 0 °C), with
resistors and capacitors at 1.0, 1.2 and 0.8 times nominal. The runs are named in ``runs.rst``.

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
     - phase detector enable; low holds both pumps off
   * - b2 b1 b0
     - in
     - ring band, 0 slowest
   * - s1 s0
     - in
     - divider ratio: 00 for N = 12, 01 for 14, 10 for 16
   * - t4 .. t0
     - in
     - DN current trim of both pumps, two's complement, about 2% a step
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
     - 5 pF
     - design
   * - C2 on vtail
     - 0.5 pF
     - design
   * - vbp decoupling
     - 0.2 pF
     - design
   * - integral pump x_i
     - 0.070 of I_D (0.069 to 0.071 over the corners)
     - pump bench, schematic
   * - proportional pump x_p
     - 0.50 of I_D (0.49 to 0.51 over the corners)
     - pump bench, schematic
   * - I_D at the window centre
     - 26 µA (tt), 21 µA (ss), 44 µA (ff)
     - pump bench, schematic
   * - trim range, DN-to-UP ratio from code 0 to -16 and to +15
     - -32.8% and +30.4% (tt), both pumps alike
     - pump bench, schematic

Oscillator
----------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - lowest frequency of band 0 over the window (GHz)
     - 2.39
     - 1.47
     - 4.35
     - at most 4.8
   * - highest frequency of band 7 over the window (GHz)
     - 12.08
     - 8.85
     - 15.98
     - at least 6.4
   * - least overlap of adjacent bands (%)
     - 30.3
     - 25.0
     - 28.7
     - at least 5
   * - the same three with wire loads doubled
     - 2.37, 10.53, 37.7
     - 1.45, 7.59, 32.3
     - 4.32, 14.25, 34.7
     -
   * - ring at 6.4 GHz, vtail moved -25 and +25 mV (GHz)
     - 5.06, 7.46
     - 5.43, 7.18
     - 5.15, 7.38
     - rising at every step

Osc bench, schematic, control window 0.22 to 0.38 V. Each band spans 1.6 to 2 times over the
window, and adjacent bands overlap by 25% or more. The tail sweep moves vtail alone, with the
band and vctrl of the 6.4 GHz point, in steps of 10 mV about its rest.

Proportional path
-----------------

The kick bench applies 24 reference cycles of ±50 ps skew to the whole core with vctrl on C1,
after four zero-skew cycles with the pumps on, and fits the ring's advance in each cycle against
that baseline to a proportional gain g (the fraction of the skew that one cycle corrects) and an
integral gain h (its growth a cycle). The damping estimate is (g + h) / (2 √h) with the means of
both signs.

Each cell gives the figure without mismatch, then with the loop's seed. The rows in
``benches/kick/kick.toml`` bound the ratio to 0.8 to 1.25 and the damping estimate to at least 1.1, and
1.25 at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band and vctrl at 6.4 GHz (V)
     - 4, 0.286 / 4, 0.315
     - 6, 0.273 / 6, 0.298
     - 0, 0.285 / 0, 0.314
   * - g, feedback late (UP), first cycle and steady
     - 0.245, 0.256 / 0.214, 0.221
     - 0.173, 0.190 / 0.142, 0.163
     - 0.260, 0.261 / 0.225, 0.229
   * - g, feedback early (DN), first cycle and steady
     - 0.251, 0.262 / 0.199, 0.206
     - 0.180, 0.202 / 0.143, 0.157
     - 0.241, 0.246 / 0.200, 0.203
   * - h, UP and DN
     - 0.0102, 0.0065 / 0.0081, 0.0051
     - 0.0052, 0.0028 / 0.0047, 0.0019
     - 0.0218, 0.0152 / 0.0168, 0.0125
   * - DN-to-UP gain ratio
     - 1.02 / 0.93
     - 1.06 / 0.96
     - 0.94 / 0.89
   * - damping estimate
     - 1.47 / 1.36
     - 1.58 / 1.42
     - 1.00 / 0.95
   * - ring frequency rising with vtail over ±25 mV, with the seed
     - yes
     - yes
     - yes

Kick bench, schematic, from ``make kick`` at each corner (doc/runs.rst); without mismatch the ring
against vtail is the osc bench's row. The two signs' h differ because the pumps' net charge at the
reset overlap keeps moving vctrl through the train, which the fit reads as a growth common to both
signs. At ff the damping estimate misses the 1.1 that the rows ask, because h is two to three
times its tt value while g is not (``doc/failures.rst``).

A 3-sigma offset of the bias replicas (50.3 mV planted on the half-buffer's loads, the loop preset
again) moves g to 0.363 and 0.175 at tt, 40% and 33% off its 0.259, against the 15% that the loop
design allows (replica bench, schematic, ``make replica CORNER=tt``). The damping estimate stays
between 1.25 and 1.67. This is open in ``doc/failures.rst``.

Loop dynamics
-------------

The model bench (``make model-bench``, outside CI) fits the loop model to schematic benches at its
corner, once without mismatch and once with the loop's seed, and runs cold starts and the
closed-loop phase response at N = 12, 14 and 16. Each figure is the worst over N and both fits,
with C1 at 7.5 pF. Noise is not modelled, so there is no jitter figure.

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt
     - ss
     - ff
     - limit
   * - lock time from a cold start (µs)
     - 1.67
     - 2.03
     - never at N = 12 with the seed, 1.49 otherwise
     - at most 3
   * - closed-loop bandwidth without mismatch / with the seed (MHz)
     - 20.2 to 20.4 / 15.2 to 15.4
     - 13.9 to 14.5 / 12.1
     - 22.7 to 24.3 / 18.5 to 19.2
     - 15 to 25
   * - closed-loop peaking (dB)
     - 0.86
     - 0.62
     - 1.72
     - at most 1.5
   * - the same three with wire loads doubled
     - 1.67, 17.0 to 23.4, 0.59
     - 1.85, 12.3 to 15.5, 0.59
     - never at N = 12 with the seed, 18.1 to 24.2, 1.76
     -

At ff with the seed the cold start at N = 12 ends with no_band: band 0 at the top of the control
window still runs above 4.8 GHz, because the seed moves the tuning curves by 37.6 mV. The ff
bandwidth with the seed is therefore given over N = 14 and 16. The seed lowers the bandwidth by
about a quarter at tt and a sixth at ss, through the bias replicas' offset (``doc/failures.rst``).

Divider chain, phase detector and monitor
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - bench
   * - divider miscounts at 4.8 GHz and at the ring's top plus 10%, all ratios
     - 0 (13.7 GHz)
     - 0 (10.3 GHz)
     - 0 (17.9 GHz)
     - divider, schematic
   * - monitor code step, worst of 8 seeds (ps)
     - 12.00 (12.04 with wire loads doubled)
     - 12.03 (15.97 with wire loads doubled)
     - 8.09 (8.09 with wire loads doubled)
     - monitor, schematic (limit at most 15 at ss)
   * - monitor code monotonic in skew, all 8 seeds
     - yes
     - yes
     - yes
     - monitor, schematic

Locked loop
-----------

The loop bench presets the loop at N = 16 in the band that holds 6.4 GHz, with the mismatch seed
of 30 mV for one fin on every transistor. Beside the preset it fits the loop model in that band,
with a leak on C1 taken from a zero-skew run, and locks the model there for its trim code and
vctrl. It then runs in two parts, both at that trim. The settling run keeps every block on
transistors except the ring and the dividers, which one behavioural oscillator replaces. Its
frequency is fitted to transistor runs of the ring against vtail and vbp at that corner and seed,
and must match a transistor preset point within 0.05% before the run. The run starts at the
model's vctrl with the reference 100 ps early and is judged over its last 16 reference cycles. The
transistor run then runs the whole deck from the same vctrl for ten reference cycles after the
same step; with the pumps off before the release its ring must run within 0.05% of what the
preset gives at that vctrl. locked is 1 when the settling run counts exactly 16 clocks a cycle
with under 2 ps of drift, and the transistor run counts 16 clocks between every two feedback
edges and corrects with the right sign. The model's own step is
compared with both runs for model_error_pct.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - band, preset vctrl
     - 4, 0.316 V
     - 6, 0.299 V
     - 0, 0.315 V
     -
   * - trim code from the model
     - 15
     - 15
     - 15
     -
   * - release offset, pumps off against the preset at the model's vctrl (%)
     - -0.012
     - -0.009
     - -0.029
     - within 0.05
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - settling run, phase drift over the last 16 cycles (ps)
     - 0.39
     - 0.68
     - 0.52
     - under 2
   * - static phase error at the model's trim (ps)
     - -4.0
     - -8.9
     - -3.3
     - at most 20 in magnitude
   * - transistor run, phase error at the step and ten cycles later (ps)
     - 110.9, 14.9
     - 105.5, 23.6
     - 118.2, 6.5
     -
   * - transistor run, g fitted at the release offset's drift, and the model's by the same fit
     - 0.195, 0.213
     - 0.146, 0.154
     - 0.212, 0.218
     -
   * - model_error_pct
     - 2450
     - 9.2
     - 31.6
     - at most 20
   * - reference spur, last 8 transistor cycles (dBc)
     - -21.0
     - -21.6
     - -20.4
     - at most -32
   * - supply power, last 8 transistor cycles (mW)
     - 0.71
     - 0.48
     - 1.22
     - at most 20 at tt

Loop bench, schematic, except the trim, which is the model's (doc/runs.rst, Loop bench with the
model's trim and Transistor run from the model's lock). At ff the settling deck has no dc operating point, so there it starts from the
preset's bias with uic. Both runs count exactly 16 clocks in every cycle. The spur is read while
the transistor run's error is still falling, so the figure holds that settling as well.
model_error_pct is met at ss and misses at tt and ff: at tt the settling run does not overshoot,
so its second-order fit ends at its bound, and at ff the fitted ω_n lies 24% below the model's.
The ten transistor cycles' g lies 3 to 9% from the model's (``doc/failures.rst``, Loop bench).

The whole transistor loop, run for the settling run's 70 cycles at tt with C1 at 5 pF and trim 0
(``make loop-full``), locked with 16 clocks in every cycle, 0.50 ps of drift and a static phase
error of -13.9 ps over its last 16 cycles. Its spur there, with the loop settled, is -30.2 dBc and
its power 0.687 mW (``loop_full_tt.png``, schematic, run log).

Static phase error
------------------

.. list-table::
   :header-rows: 1

   * - static phase error (ps)
     - tt
     - ss
     - ff
   * - before trim (code 0), settling run with C1 at 5 pF
     - -15.2
     - -21.7
     - -11.0
   * - after trim (the model's code 15), settling run with C1 at 7.5 pF
     - -4.0
     - -8.9
     - -3.3
   * - at code 15 in the model
     - -3.2
     - -8.4
     - -1.6

Loop bench, schematic, from the sign-off run recorded under Loop runs and from the runs with the
model's trim. The static error comes from the pumps' mismatch, from est_cpp's net charge at the
reset overlap and from a leak of 40 to 51 nA out of C1 that the pumps' dc currents do not show
and whose source is not found. The trim reaches its top code at every corner, so it does not null
the error, and the model does not set trimmed within its 6 µs.
