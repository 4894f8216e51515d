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
runs 150 ns after the step, and uses 6 ns open-loop runs for the preset. Its maximum step is 4 ps
(39 steps a cycle at 6.4 GHz), which moved the ring's frequency by under 0.4% against a 2 ps step in
the timing runs, the same in the preset and in the closed loop. The bench's limit is 60 minutes.

The 5.5 ms of CPU a transistor a simulated ns at a 3 ps step puts the monitor (458 transistors) at
about 60% of the loop run. A monitor of 250 transistors with dynamic capture nodes passed the
capture bench at ss but had no dc operating point at tt and lost a stored zero through leakage at
ss and 85 °C, so the 458-transistor monitor stays.

Loop runs
---------

LOOP_RUNS
