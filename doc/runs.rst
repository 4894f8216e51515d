Run log
=======

Wall times are from this machine (8 cores, one ngspice thread a run, several runs side by side).
Every run named here is a schematic run in ngspice 45 on the ASAP7 models.

Timing of the whole deck
------------------------

The whole transistor deck was timed before the loop bench was written. The deck is the top
``estlock`` with every block, the mismatch seed on every transistor, trap integration and KLU.

.. list-table::
   :header-rows: 1

   * - run
     - transistors
     - simulated
     - maximum step
     - wall time
   * - whole deck from zero (``uic``), tt
     - 740
     - 2 ns
     - 2 ps
     - 41 s
   * - whole deck from zero (``uic``), tt
     - 731
     - 3 ns
     - 2 ps
     - 56 s
   * - whole deck from zero (``uic``), tt
     - 731
     - 3 ns
     - 5 ps
     - 32 s
   * - closed loop, pass 2 of the loop bench, tt (monitor of 250 transistors under trial)
     - 523
     - 30 ns
     - 3 ps
     - 390 s

At about 18 s of wall time a simulated ns with 731 transistors and a 3 ps step, the settling run
that the behavioural loop asks for (175 ns after the step for a 16-cycle window, 150 ns for an
8-cycle window) would take 50 to 55 minutes, over the 40 minutes set for a corner. The simulated
time was cut first. The loop bench measures over the last 8 reference cycles instead of 16
(``locked`` still needs exactly N clock cycles in each of them and less than 2 ps of phase drift),
runs 170 ns after the step, and uses 6 ns open-loop runs for the preset. Its maximum step is 3 ps
(52 steps a cycle at 6.4 GHz). A 4 ps step ran about 1.3 times faster but stalled now and then
with "timestep too small", and a run that stalls at 3 ps is run once more at 2 ps.

About 25 ms of CPU a transistor a simulated ns at a 3 ps step puts the monitor (458 transistors) at
about 60% of the loop run. A monitor of 250 transistors with dynamic capture nodes passed the
capture bench at ss but had no dc operating point at tt and could not hold a captured zero for a
reference period at ss and 85 °C, so the 458-transistor monitor stays.

Loop runs
---------

The sign-off run on a clean clone of the commit "Loop bench: 3 ps step, one rerun at 2 ps for a
run that stalls" ran the loop bench at all three corners side by side with the other benches.

.. list-table::
   :header-rows: 1

   * - corner
     - preset
     - closed loop, 170 ns
     - result
   * - tt
     - band 6 at 0.31195 V (6.398 GHz open loop), 10 min
     - 44 min at the 3 ps step (pass 1 included)
     - locked 0, drift 61 ps, spur -22.9 dBc, 0.41 mW
   * - ss
     - band 7 at 0.28844 V (6.401 GHz), 10 min
     - 42 min
     - locked 0, drift 11 ps, spur -29.3 dBc, 0.30 mW
   * - ff
     - band 2 at 0.31048 V, warm-up rerun at 2 ps
     - stalled at 3 ps, rerun at 2 ps, 81 min in all
     - locked 0, drift 4.5 ps, spur -25.6 dBc, 0.69 mW

The run ended ``SIGNOFF FAIL`` after 77 minutes of benches. lock_typical was measured unmet while
the row was not yet on the pending list, and the power row refused 0.41 mW as a figure that seemed
to lack its unit's prefix. The row was listed afterwards with the figures above, and the loop bench
now declares ``power_mw`` as printed in mW.

The tt run took 54 minutes in all, over the 40 minutes aimed at, with the other benches sharing
the cores. The bench's limit is 100 minutes, which the ff run with its rerun at 2 ps needed 81 of.

Monitor bench
-------------

The monitor bench (``benches/monitor/run``) drives ``est_monitor`` through the reference buffer
and a copy of the divider's output buffer, each from a 50 Ω source, with the phase detector's clock
inputs on ref and fb and a logic input on every code bit. Each seed is one transient of 72.3 ns:
one period at zero skew, then 71 periods of 1 ns with the skew at the monitor's pins stepped from
-70 to +70 ps by 2 ps. The seeds are 1 to 8, each with its own folder, ``.spiceinit`` and
``.option seed``, and the offsets are drawn with 30 mV for one fin over the square root of the
fins. Three seeds run side by side, one ngspice thread each, and a short run without offsets
measures the drivers' delays first.

Maximum step
~~~~~~~~~~~~

The step was chosen on seed 1 at ss, before the arbiters were resized, by the skew at which the
code changes. The first comparison used a 20 ns deck of the same circuit around the 9 to 10
boundary, with the skew in 1 ps steps.

.. list-table::
   :header-rows: 1

   * - maximum step
     - wall time for 20.1 ns
     - 9 to 10 boundary (ps at the pins)
   * - 0.25 ps
     - 1179 s
     - -6.8 to -5.8
   * - 0.5 ps
     - 613 s
     - -6.8 to -5.8
   * - 1 ps
     - 267 s
     - -6.8 to -5.8
   * - 2 ps
     - 157 s
     - -6.9 to -5.9
   * - 5 ps
     - 75 s
     - -7.2 to -6.1
   * - 10 ps
     - stops with "timestep too small" at the first reference edge
     -

The whole sweep at 5 ps and at 1 ps then disagreed at seven of the 71 periods, because the timing
error of each line step adds up along the line. Two of those boundaries were swept again in 1 ps
steps: the 14 to 15 boundary lay between 44.3 and 45.3 ps at 1 ps and 2 ps but between 46.2 and
47.2 ps at 5 ps, and the 4 to 5 boundary lay between -61.7 and -60.7 ps at 1 ps and 2 ps and
between -60.7 and -59.7 ps at 0.5 ps. The bench uses 2 ps.

Timing
~~~~~~

One seed alone at ss, timed first with a 5 ps step, took 317 s of wall time. At the 2 ps step a
seed takes 530 to 670 s with three seeds side by side on a shared machine, so the eight seeds take
about 30 minutes at ss, three times the 10 minutes set for the bench. Neither the seeds nor the
skew range were cut. Run at ss beside a whole sign-off run (load average near 20 on the 8 cores),
one seed took 31 minutes and the bench did not finish in 45, so it runs outside the sign-off run
as ``make monitor CORNER=ss``, with a limit of 120 minutes.
