estlock datasheet
=================

estlock multiplies a 400 MHz reference by 12, 14 or 16 with a self-biased ring PLL. The oscillator
is a three-stage differential ring of symmetric-load cells with eight capacitor bands. The integral
pump charges C1 on vctrl, the bias generator turns vctrl into the tail bias vbn and the load bias
vbp, and the proportional pump injects into vbp, whose output resistance replaces the loop
resistor. Both pump currents are mirrored from vbn, so the loop gain follows the ring's current.

Every figure below is labelled with its source. "Schematic" means a pre-layout transistor netlist
in ngspice 45 on the ASAP7 models. No figure comes from the loop model or from an extracted layout
yet, because neither exists. The corners are tt (0.7 V, 25 °C), ss (0.665 V, 85 °C) and ff
(0.735 V, 0 °C), with resistors and capacitors at 1.0, 1.2 and 0.8 times nominal.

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
     - DN current trim of both pumps, two's complement, about 1.9% a step
   * - m19 .. m0
     - out
     - phase-error monitor code, a thermometer captured on the falling reference edge
   * - vdd vss
     - supply
     - 0.7 V ±5%

Loop constants
--------------

The constants were set with the behavioural loop (``benches/behav/loop.sp``) from the oscillator's
measured gains at 6.4 GHz at tt. The ring gains -34.6 GHz/V from vctrl (the bias moves tail and
loads together) but only -10.9 GHz/V from vbp alone, so the proportional pump carries 1.48 times
the tail current.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - C1 on vctrl
     - 5 pF
     - design
   * - C2 on vbp
     - 0.3 pF
     - design
   * - integral pump x_i
     - 0.070 of I_D
     - pump bench, tt, schematic
   * - proportional pump x_p
     - 1.48 of I_D
     - pump bench, tt, schematic
   * - I_D at 6.4 GHz
     - 26 µA at the pump bench's centre, 67 µA in band 5
     - pump and osc benches, tt, schematic
   * - bias output resistance at vbp
     - 1.56 kΩ (tt), 2.67 kΩ (ss), 0.93 kΩ (ff)
     - bias .ac run, schematic
   * - natural frequency, damping, -3 dB bandwidth (designed)
     - 6.6 MHz, 1.27, 19 MHz
     - behavioural loop, tt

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
     - 2.49
     - 1.69
     - 4.34
     - at most 4.8
   * - highest frequency of band 7 over the window (GHz)
     - 12.45
     - 9.34
     - 16.27
     - at least 6.4
   * - least overlap of adjacent bands (%)
     - 78.2
     - 63.3
     - 74.2
     - at least 5
   * - the same three with wire loads doubled
     - 2.44, 10.84, 91.4
     - 1.66, 7.95, 75.8
     - 4.26, 14.59, 85.6
     -

Osc bench, schematic, control window 0.22 to 0.38 V. Each band spans about 2.3 times over the
window, far more than the 20% that the band plan needs, so adjacent bands overlap by 60% or more.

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
   * - phase detector reset overlap (ps)
     - 41.6
     - 55.7
     - 33.3
     - pfd, schematic
   * - reference buffer delay (ps)
     - 17.6
     - 21.7
     - 14.6
     - pfd, schematic
   * - monitor tap delay tau (ps)
     - 7.9
     - 10.4
     - 6.4
     - capture, schematic
   * - captured code at -60, -30, 0, +30, +60 ps
     - 3, 7, 10, 14, 18
     - 5, 8, 10, 13, 16
     - 1, 6, 10, 15, 20
     - capture, schematic

Locked loop
-----------

The whole transistor deck (731 transistors, one mismatch seed of 30 mV for one fin) starts from
the preset state at N = 16 with the reference 100 ps early and runs 170 ns. The figures are over the
last 8 reference cycles, from the sign-off run in ``doc/runs.rst``. The loop does not hold lock yet.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - band, preset vctrl
     - 6, 0.312 V
     - 7, 0.288 V
     - 2, 0.310 V
     -
   * - locked (exactly 16 clocks a cycle and under 2 ps of drift)
     - 0
     - 0
     - 0
     - 1
   * - phase drift over the window (ps)
     - 61
     - 11
     - 4.5
     - under 2
   * - reference spur (dBc)
     - -22.9
     - -29.3
     - -25.6
     - at most -32
   * - supply power (mW)
     - 0.41
     - 0.30
     - 0.69
     - at most 20 at tt

At tt the phase error falls from 100 ps at about 2 ps/ns, crosses zero at 62 ns, reaches -80 ps
at 122 ns and is back at +32 ps at 173 ns (``doc/lock_tt.png``). At ss it rises to 150 ps and
decays to 23 ps by 165 ns. Both runs count exactly 16 clocks in every cycle of the window, so the
divider chain holds, but the proportional path acts far more weakly than the behavioural loop
predicts.

Static phase error
------------------

The static phase error before and after trim is not given yet. The trim code comes from the loop
model, which is not built, and the loop bench runs with the trim at 0 and does not settle yet.
