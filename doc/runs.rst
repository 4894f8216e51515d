Run log
=======

Every run in this log is a schematic run in ngspice 45 on the ASAP7 models. A figure marked model
comes from the C++ loop model fitted to schematic benches at that corner, and no figure comes from
an extracted layout. Wall times are from one machine with 8 cores and one ngspice thread a run.
Where other work shared the machine, its load average or the other runs are given beside the time.

Sign-off runs
-------------

A full local CI is ``.ci/run`` with an empty HOME on a clean clone of the commit. It builds the
tree, runs the unit tests and then ``signoff run signoff/estlock.toml``, whose last line is the
verdict.

The latest full local CI ran on a1fa324, which changes only the documents. It ran from 14:55:54
to 16:34:21 on 24 Dec 2026, 98.5 minutes, alone on the machine, and ended ``SIGNOFF OPEN`` with
exit 0. The specification rows took 3352 s, with 43 of 51 items passed, every failing item on the
pending list and the same worst figures as the runs on 35e53e7 and 116b1ae. The faults took 2425 s, with
4 of 5 caught and band_segments_swapped the listed miss. The run is 34 minutes longer than the one
on 116b1ae with no change to any bench, so a sign-off run no longer fits in 75 minutes on this
machine. Its bench times in the table below run from the creation of each bench's run folder to
its last written file.

The full local CI on 116b1ae plants the fault cpp_up_source_at_unit_count in
every sign-off run again. It ran from 08:48:54 to 09:52:55 on 23 Dec 2026, 64 minutes, alone on
the machine, and ended ``SIGNOFF OPEN`` with exit 0. The specification rows took 2063 s, with 43
of 51 items passed, every failing item on the pending list and every figure equal to the run on
35e53e7. The faults took 1707 s, with 4 of 5 caught and band_segments_swapped the listed miss. For
cpp_up_source_at_unit_count signoff ran the model bench at tt, ss and ff one after another, and it
read sign_ratio_nominal 1.687, 1.605 and 1.733 against at most 1.25.

The full local CI on 35e53e7 ran from 06:16:39 to 07:18:48 on 23 Dec 2026, 62.2 minutes, and ended
``SIGNOFF OPEN`` with exit 0. The specification rows took 3018 s, with 43 of 51 items passed and
every failing item on the pending list, and the faults 604 s, with 3 of the 4 faults planted in it
caught and band_segments_swapped the listed miss. A model bench of other work at niceness 19, at
most two ngspice runs, shared the machine from 06:55, and the load average stayed between 7 and 11
until 07:05. The figures of both runs are given under each bench below.

.. list-table::
   :header-rows: 1

   * - bench, wall time (s)
     - 35e53e7, tt, ss and ff
     - 116b1ae, tt, ss and ff
     - a1fa324, tt, ss and ff
   * - loop
     - 2031, 2100, 2740
     - 1523, 1463, 1879
     - 2460, 2155, 3178
   * - loop, transistor run
     - 912, 812, 1207
     - not recorded
     - not recorded
   * - model
     - 1016, 1199, 1376
     - 948, 777, 797
     - 1219, 1022, 1493
   * - model with cpp_up_source_at_unit_count planted
     - not planted
     - 454, 525, 727
     - not recorded
   * - monitor
     - 2231, 2592, 1727
     - not recorded
     - 2527, 2801, 1814
   * - replica (from 06:53, at niceness 10, on 35e53e7)
     - 883, 859, 909
     - not recorded
     - 1177, 987, 830
   * - tuning
     - 539, 541, 426
     - not recorded
     - 506, 487, 496
   * - osc, drawn and doubled wire loads
     - 163 and 195, 186 and 192, 150 and 167
     - not recorded
     - 196 and 187, 214 and 178, 173 and 159

The logic and reset benches run in every sign-off run as well, and this log records no figures of
theirs.

.. list-table:: Earlier sign-off runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - 519cf0b
     - full local CI, alone on the machine
     - ``SIGNOFF OPEN`` in 62 minutes, the specification rows in 52 with the ff loop bench the
       longest, the faults in 8
   * - dc2ce7a
     - full local CI, beside one loop bench at the lowest priority
     - ``SIGNOFF OPEN`` in 60.4 minutes (3621 s), with the ff loop bench the longest
   * - e0c3d08
     - full local CI, beside one model bench at niceness 10 and, in its last minutes, two ngspice
       runs of other work
     - ``SIGNOFF OPEN`` with exit 0 in 38.4 minutes (2306 s), the specification rows in 1993 s, loop
       bench 1438, 1570 and 1992 s at tt, ss and ff
   * - c10ee0e
     - full local CI, alone on the machine
     - ``SIGNOFF OPEN`` with exit 0 in 34.0 minutes (2041 s), the specification rows in 1758 s, loop
       bench 890, 968 and 1758 s at tt, ss and ff
   * - 25f4ae5
     - full local CI, alone on the machine
     - ``SIGNOFF OPEN`` with exit 0 in 33.0 minutes (1978 s), loop figures equal to c10ee0e's
   * - c1f61d7
     - full local CI, 09:13 to 11:03 on 22 Dec 2026, beside three replica runs in its first minutes
     - failed: ``SIGNOFF FAIL`` in about 110 minutes, the specification rows in 4216 s with 41 of 51
       passed, the faults in 2244 s with 3 of 5 caught. The replica bench timed out at two corners,
       so pump_bias_from_replica found no figure, and the tuning bench read no frequency at ss
       (Design failures, Sign-off run and Oscillator core)
   * - 3b2eb78
     - full local CI from 18:39 on 22 Dec 2026, alone on the machine
     - failed, verdict not recorded: the model bench at ff timed out at 60 minutes and the loop
       bench at ff at 120 minutes in its transistor run, with the faults begun at 20:45
   * - 086bcaf
     - CI
     - failed: not finished within its 7200 s (Design failures, Sign-off run)
   * - the commit before 9e5765d
     - full local CI
     - stopped after 20 minutes, because every bench still counted the monitor's runs at niceness 10
       while it waited for a core
   * - 9e5765d
     - full local CI, 00:28 to 02:46 on 23 Dec 2026, beside dc decks and pump benches of other work
       at niceness 19 (at most two ngspice runs)
     - ``SIGNOFF OPEN`` with exit 0 in 138 minutes: the specification rows in 5141 s with 43 of 51
       passed, the faults in 2984 s with 4 of 5 caught. The loop bench at ff ran from 00:37 to
       01:53, the model bench for cpp_up_source_at_unit_count from 01:56 to 02:46
   * - d5d0404
     - ``signoff run signoff/estlock.toml --only faults``, from 02:56 on 23 Dec 2026, alone
     - stopped at 03:21 in signoff's clean baseline of the model row, no verdict. Every one of the
       four planted faults had its report by 03:17
   * - 116b1ae
     - full local CI from 07:22:51 on 23 Dec 2026, beside dc decks and a model bench of other work,
       all at niceness 19
     - stopped at 08:23 in the faults, no verdict. The specification rows took 3362 s with 43 of 51
       passed, and every loop figure equals the run on 35e53e7

Loop bench
----------

The loop bench runs the two-run form at N = 16 with the loop's mismatch seed: a settling run with
a behavioural ring and divider fitted at the corner, and a transistor run of the whole deck
released at the model's lock and trim. Its latest figures are those of the full local CI on
35e53e7, and the run on 116b1ae printed the same to the last digit. The trim is the model's, and
every other figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - preset band, vctrl (V)
     - 4, 0.31633
     - 6, 0.30511
     - 0, 0.31790
   * - trim (model), spe_ps, model_error_pct
     - 8, 2.805, 12.301
     - 9, 5.626, 15.942
     - 12, 1.219, 9.626
   * - spur_dbc in lock, settling run's spur (dBc)
     - -54.55, -50.10
     - -50.72, -48.54
     - -51.91, -46.78
   * - power_mw
     - 0.9824
     - 0.6404
     - 1.7318
   * - hold window of the transistor run, cycles from the release
     - 3
     - 0
     - 4
   * - wall time of the bench and of its transistor run (s)
     - 2031, 912
     - 2100, 812
     - 2740, 1207

The preset search took probes of bands 4 and 3 and then band 4's points at tt (five runs in a
row, 556 s), band 7's and band 6's points and one secant step at ss (four runs, 606 s), and band
0's points and two steps at ff (four runs, 447 s). The seed's preset at ff lies within its 0.05%
of the earlier search's (0.31790 V against 0.31785 V on ba162c3), which moved the fitted curves,
the gains and the model's lock against the runs before it.

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - first loop
     - whole transistor deck for 170 ns after the step, at every corner
     - failed: no lock at any corner (drift over the last 8 cycles 61, 11 and 4.5 ps at tt, ss and
       ff)
   * - 2dd2ae6, ff on 5ed831b
     - sign-off run of the two-run form at trim 0, with the osc fix, the monitor merge and the kick
       pairing on top, load average 15 to 24
     - locked at every corner, presets band 4 at 0.31611 V, band 6 at 0.29880 V and band 0 at
       0.31513 V. Static phase error at trim 0 -15.2, -21.7 and -11.0 ps, drift 0.074, 1.5 and 0.083
       ps, ten transistor cycles from about 90 ps to 6.7, 18.9 and -3.3 ps (g 0.347, 0.455 and
       0.228), spur -21.5, -22.1 and -21.0 dBc, 0.683, 0.460 and 1.18 mW, release error -0.021,
       -0.014 and -0.035%. Wall times a preset point 509 to 543, 483 to 749 and 623 to 782 s,
       settling run 2254, 1604 and 803 s, transistor run 2528, 1961 and 993 s. Pass 1 at ff failed
       at its operating point and ran later from the preset's bias with uic (tt bench 91 minutes)
   * - uncommitted
     - the ff settling deck alone from the preset's bias with uic, 26 ns
     - 323 s on a lightly loaded machine
   * - not landed
     - loop bench running the model, attempt 1, tt
     - locked 1, model_error_pct 8003%, static phase error 20.5 ps at the model's trim of -4 (2440
       s)
   * - not landed
     - the same, attempt 2, tt, and with C1 at 7.5 pF at ss and ff (ff beside a sign-off run at the
       lowest priority)
     - at tt locked 1, 92.4%, 5.1 ps at trim 15, -21.8 dBc, 0.707 mW (2602 s). At ss failed: locked
       0, with the transistor run's fitted g -0.06, 798%, 8.5 ps, -23.8 dBc, 0.477 mW (4216 s). At
       ff locked 1, 56.8%, 3.2 ps, -21.7 dBc, 1.22 mW (6765 s)
   * - 1eafa2c
     - C1 at 7.5 pF, the model's trim and start, the three corners side by side in their own copies
       beside a kick bench and two model benches (load average 9 to 26)
     - locked at every corner at trim 15, the top code. Leak on C1 39.6, 43.5 and 50.7 nA, static
       phase error -4.03, -8.92 and -3.26 ps, model_error_pct 2450, 258 and 101% (missed), spur over
       the last 8 transistor cycles -21.6, -23.0 and -21.1 dBc, 0.707, 0.477 and 1.22 mW (2541, 2657
       and 3403 s)
   * - 4760411
     - the transistor run from the model's vctrl, the three corners side by side, alone
     - model_error_pct 2450, 9.2 and 31.6% (met at ss only). At ff one reference cycle held 17
       clocks, so locked read 0, and counted between feedback edges the same waves give 16 in every
       cycle. Spur -21.0, -21.6 and -20.4 dBc (824, 914 and 1773 s)
   * - change e3fbd54, tt
     - three runs on the way to the held transistor run, with the old comparison put back, so their
       model_error_pct is not a figure of this bench
     - run 1 stopped at the hold (16.3 minutes), run 2 stopped after its transistor run, whose 16
       cycles strayed 2.06 ps (33.5 minutes). Run 3, the landed bench, in 40.7 minutes and 63.4
       CPU-minutes: the model locked at trim 15 at 0.31586 V with -3.22 ps, the settling run read
       -3.42 ps and -29.47 dBc over its last 16 cycles, the transistor run's first 16 cycles in lock
       began one cycle after the release and read -32.64 dBc and 0.706 mW, and its step fell from
       102.3 to 6.2 ps in ten cycles (g 0.221)
   * - merged matched pumps and tracking bias, tt
     - ``signoff sim`` of the loop bench
     - failed: stopped at its release check (0.051% against 0.05%). The settling run locked and read
       -50.7 dBc over its last 16 cycles
   * - 3b2eb78
     - full local CI
     - the model locked at trim 8, 9 and 12. At ss trim 9, spe 5.662 ps, model_error_pct 18.30%,
       spur -52.07 dBc, 0.640 mW, as on c1f61d7. At ff timed out at 120 minutes
   * - uncommitted tree of 264c11e
     - tt and ff with the shared memo, and a second tt run with the stepped transistor run, from
       23:07 on 22 Dec 2026 (load average 6 to 9)
     - the ff runs were stopped in the seed preset (4 to 21 minutes a point), and tt with the old
       transistor run in that run. The stepped run found its hold window at 72.07 ns, stepped at
       reference edge 20 instead of 49 and ended at 97 ns instead of 170 ns, in 1495 s against 2289
       s, with the figures of the CI on 3b2eb78 (spur -56.88 against -56.89 dBc, 0.9824 mW,
       model_error_pct 11.652%, spe 2.795 ps, trim 8). A seed up train at ff ran in 686 CPU-seconds
       with KLU against 786 without, its 391 clock edges within 0.0003 ps
   * - 9e5765d
     - full local CI
     - trim 8, 9 and 12, spe 2.795, 5.644 and 1.216 ps, model_error_pct 11.667, 18.289 and 7.873%,
       spur -56.73, -51.83 and -54.26 dBc, 0.9824, 0.6404 and 1.7318 mW, hold window 3, 0 and 4
       cycles. Bench 3898, 3444 and 4518 s, transistor run 1656, 1291 and 2077 s
   * - ba162c3 and 35e53e7
     - the seed's preset search at ff, each stopped after the preset
     - 444 s with the old search (0.31785 V, 6.401532 GHz) and 499 s with the new one (the
       quadratic's 0.31804 V at 6.396146 GHz, then 0.31790 V at 6.399726 GHz), the second beside the
       first and test decks, so the saving is not shown by these times
   * - 23 Dec 2026
     - a preset point at ff at a largest step of 3 ps and 2.5 ps
     - failed: "timestep too small" at node en between 0.85 and 3.3 ns, also with 100 fF on en, with
       Gear integration and with the inputs driven through 1 Ω, so ff stays at 2 ps

Whole transistor loop
---------------------

``make loop-full CORNER=tt`` runs the whole transistor deck for the settling run's 199 ns from the
bench's own preset with the seed, the reference 100 ps early and the trim at 0. Its last run, on
5c8bbf6, was made with C1 at 5 pF and the first pumps. It took 180 minutes of wall time and 96
CPU-minutes, 7028 s of them in the transistor run, beside four other runs (load average 8 to 21).
The preset put band 4 at vctrl 0.31611 V, 6.3998 GHz, and the run started 0.021% below 6.4 GHz.
Over the last 16 of its 70 cycles after the step:

.. list-table::
   :header-rows: 1

   * - figure
     - whole transistor loop, tt
   * - clock cycles in every reference cycle
     - 16 (locked 1)
   * - drift of the phase error
     - 0.50 ps
   * - static phase error, trim 0
     - -13.9 ps
   * - reference spur
     - -30.2 dBc (lower sideband -30.4 dBc)
   * - supply power
     - 0.687 mW

The error falls from 90 ps to zero in 11 cycles after the pumps are released and approaches its
static value from above without ringing, as doc/loop_full_tt.png shows. The static error lies
1.3 ps from the settling run's -15.2 ps at trim 0 on 2dd2ae6, and the spur misses its -32 dBc by
1.8 dB at trim 0. A first run beside a sign-off run reached 23.5 ns of its transistor run in 26
minutes and was stopped.

Timing of the whole deck
------------------------

The whole transistor deck was timed before the loop bench was written, as the top ``estlock``
with every block, the mismatch seed on every transistor, trap integration and KLU.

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

At about 18 s a simulated ns with 731 transistors and a 3 ps step, a settling run of 150 to 175 ns
would take 50 to 55 minutes, over the 40 minutes set for a corner. A 4 ps step ran about 1.3 times
faster but stalled now and then with "timestep too small", so the decks use 3 ps and rerun at
2 ps. At about 25 ms of CPU a transistor a simulated ns, the 458-transistor monitor costs about
60% of the loop run. A monitor of 250 transistors with dynamic capture nodes had no dc operating
point at tt and could not hold a captured zero for a reference period at ss and 85 °C, so the
458-transistor monitor stays.

Model bench
-----------

The model bench fits the loop model at its corner, once without mismatch and once with the
loop's seed, and runs the cold starts and closed-loop responses at N = 12, 14 and 16. Its latest
figures are those of the full local CI on 35e53e7, equal on 116b1ae. The rows marked model come
from the fitted model, and the ratio and damping rows from the bench's own schematic trains.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - bandwidth over N (MHz), model
     - 22.28 to 23.96
     - 15.22 to 17.58
     - 23.53 to 26.24 (bandwidth_high missed)
   * - peaking, worst N (dB), model
     - 0.41
     - 0.42
     - 1.20
   * - lock time from a cold start, worst N (µs), model
     - 1.85
     - 2.03
     - 1.49
   * - trim codes of the cold starts, model
     - -3 to 7
     - -5 to 6
     - -3 to 8 (model_trim_high missed)
   * - DN-to-UP ratio of g, without mismatch and with the seed
     - 0.992, 0.882
     - 0.934, 0.848
     - 1.047, 0.898
   * - damping estimate, without mismatch and with the seed
     - 2.061, 2.118
     - 2.133, 2.194
     - 1.497, 1.425

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - e993ccc
     - ``make model-bench CORNER=tt``, both wire loads one after the other, 61.6 minutes and 143
       core-minutes, load average 8 to 18
     - lock 1.495 µs, bandwidth 16.18 to 21.16 MHz (17.86 to 24.17 MHz with doubled wires), peaking
       1.16 dB (0.80 dB), band 4 and trim -4 at N = 16 with the seed. With the seed ζ was 1.11 to
       1.17, below the 1.25 set at tt, and the seed's curves were the nominal ones moved by -36.0 mV
       and scaled by 0.977. Of the fits the osc deck took 333 s, the seed preset 554 s and the kick
       trains 934 to 952 s. A 3 µs cold start of the model took 0.084 s, against about 54000 s for
       the whole transistor deck. ss and ff were not run, and the bench left the sign-off
       configuration for its time
   * - e993ccc
     - fault cpp_dn_sink_integral_size, outside signoff
     - est_cpp's DN 5.78 µA against 40.5 µA of UP at dc (4.56 and 36.4 µA with the seed). With that
       DN current the fitted tt files give 5.6 to 6.2 dB and 8.3 to 9.2 MHz (an estimate, model)
   * - "C1 at 7.5 pF, which lowers h by a third for damping 1.1 at ff with the seed" (not landed in
       that form)
     - ``make model-bench CORNER=tt``, 38.3 minutes, load average 11 to 18
     - lock 1.673 µs, 20.2 to 20.4 MHz without mismatch and 15.2 to 15.4 MHz with the seed, peaking
       0.86 dB (16.98 to 23.38 MHz and 0.59 dB with doubled wires), band 4 and trim -4
   * - 33e3fed
     - the same at ss, 1682 s (1233 s of fits with doubled wires)
     - failed: 13.9 to 14.5 MHz without mismatch and 12.06 to 12.08 MHz with the seed, lock 2.03 µs,
       0.62 dB (12.35 to 15.46 MHz, 0.59 dB and 1.85 µs with doubled wires), band 6 and trim -3
   * - before 714e7de
     - the same at ff
     - failed: stopped with "band 0 does not reach 4.8 GHz inside the control window"
   * - 714e7de
     - the same at ff, 1856 s (1923 s with doubled wires)
     - failed: no lock at N = 12 with the seed (no_band at the slow end), 1.49 µs otherwise, 22.7 to
       24.3 MHz without mismatch and 18.5 and 19.2 MHz with the seed, 1.72 dB at N = 12 without
       mismatch (ζ 0.84). With doubled wires 18.1 to 24.2 MHz and 1.76 dB. The seed moved the curves
       by -36.0, -35.3 and -37.6 mV and scaled them by 0.977, 0.973 and 0.976 at tt, ss and ff
   * - change e3fbd54
     - ``signoff sim`` of the model bench at tt (``ESTLOCK_JOBS=3``, 509 s, about 22 CPU-minutes,
       load average 3.1 to 5.7) and at ff (12.6 minutes, 31.2 CPU-minutes)
     - failed: trims 11 and 13 without mismatch and with the seed, bandwidth 26.74 to 26.92 and
       19.93 to 20.13 MHz at tt and 27.01 to 28.73 and 20.94 to 22.00 MHz at ff, peaking 0.46 and
       0.67 dB at tt and 1.54 and 1.61 dB at ff, no lock at N = 12 with the seed at ff. At tt
       est_cpp left -0.406 and -0.145 fC at zero skew and the leak on C1 was 28.9 and 40.0 nA. Every
       kick row held. The doubled-wire rerun stopped at once, as it must outside ``make
       model-wire2x``
   * - scratch command
     - UP and DN trains of 24 cycles at ±50 ps at ff without mismatch, read over 12 and 24 cycles
       (14.1 minutes)
     - damping estimate 1.170 over 12 cycles and 1.181 over 24, DN-to-UP ratio 0.968 and 0.964, the
       second equal to the kick bench at ff with C1 at 7.5 pF
   * - merged matched pumps and tracking bias
     - ``signoff sim`` of the model bench at every corner, C1 at 7.5 pF, load average 4 to 6 (639,
       758 and 1082 s)
     - failed at ff: 22.5 to 23.8, 16.2 to 17.9 and 24.3 to 27.6 MHz, peaking 0.52, 0.51 and 1.54
       dB, lock 1.67, 1.85 and 1.49 µs, trims -4 to 7, -5 to 7 and -3 to 8. The ff run was repeated
       after its dc deck stalled. The same fitted files with C1 at 10 pF give 24.3 to 26.4 MHz and
       1.24 dB at ff and 16.1 to 17.5 MHz at ss (model)
   * - c1f61d7
     - full local CI
     - lock 1.85, 2.03 and 1.49 µs, bandwidth 22.50 to 26.36 MHz (bandwidth_high missed), peaking at
       most 1.20 dB, trim -5 to 8
   * - 3b2eb78
     - full local CI
     - failed at ff: timed out at 60 minutes (seed up train 677 s, seed preset 1424 s). tt and ss as
       on c1f61d7
   * - uncommitted tree of 264c11e
     - tt with the shared memo
     - the same 100 figures as the CI on 3b2eb78 in 1589 s
   * - 9e5765d
     - full local CI
     - figures as on c1f61d7, 2030, 1905 and 2593 s. With cpp_up_source_at_unit_count planted,
       sign_ratio_nominal 1.687 at tt, caught

Kick bench
----------

The kick bench measured the proportional and integral gains from pairs of kick trains until the
model bench took its trains over. Its last runs, with C1 at 7.5 pF, ran at tt and ff side by side
on "C1 at 7.5 pF, which lowers h by a third for damping 1.1 at ff with the seed" (96.2 and 90.8
minutes, load average 15 to 21) and at ss on 33e3fed (about 63 minutes), with the same netlists.
Every kick row holds at every corner. The two rows held at tt only read as missed when judged at
ff, so ``make kick CORNER=ff`` exits non-zero on them.

.. list-table::
   :header-rows: 1

   * - figure, without mismatch / with the seed
     - tt
     - ss
     - ff
   * - band and vctrl at 6.4 GHz (V)
     - 4, 0.2863 / 4, 0.3151
     - 6, 0.2730 / 6, 0.2976
     - 0, 0.2848 / 0, 0.3141
   * - g, mean of both signs
     - 0.259 / 0.212
     - 0.197 / 0.161
     - 0.250 / 0.214
   * - h, mean of both signs
     - 0.00552 / 0.00442
     - 0.00266 / 0.00219
     - 0.0123 / 0.00973
   * - DN-to-UP ratio
     - 1.041 / 0.937
     - 1.112 / 0.941
     - 0.964 / 0.903
   * - damping estimate
     - 1.781 / 1.627
     - 1.932 / 1.740
     - 1.181 / 1.132
   * - ring rising with vtail over ±25 mV, with the seed
     - 1 (5.03 to 7.49 GHz)
     - 1 (5.44 to 7.19 GHz)
     - 1 (5.09 to 7.42 GHz)

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - 8e81606
     - kick bench at tt, 22 minutes, nearly alone
     - sign ratios 1.023 and 0.930, damping 1.466 and 1.355, ring rising with vtail
   * - 2b00189
     - kick bench at ss, 101 minutes, load average 12 to 18
     - sign ratios 1.063 and 0.964, damping 1.581 and 1.422
   * - uncommitted
     - kick bench at ff, 65 minutes
     - failed: sign ratios 0.943 and 0.890, damping 1.000 and 0.953 against 1.1
   * - 8e81606
     - fault cpp_up_source_at_unit_count at tt, outside signoff, 70 minutes
     - UP's steady gain fell from 0.256 to 0.172, sign ratio 1.526 and 1.295
       (kick_sign_ratio_nominal missed by 22%), damping 1.236 and 1.113
   * - uncommitted
     - dc deck of est_bias, est_ring and est_cpi over vctrl 0.25 to 0.35 V at tt and ff, outside the
       benches
     - from tt to ff the replica current rises from 82.8 to 147.6 µA and est_cpi's from 5.78 to
       10.10 µA, the ring's slope against vctrl from -19.4 to -20.1 GHz/V, so with C1 at 0.8 of its
       value h rises 2.3 times
   * - bb66ae2
     - one pair of 12-cycle trains at tt, without mismatch and with the replica bench's worst
       3-sigma vector, outside the benches (30 minutes)
     - g fell from 0.238 to 0.204 (-14.3%) against the replica bench's -8.11%, which does not
       confirm it, because both variants drifted as their servos settled. A rerun from the operating
       point failed, because the core deck with the phase detector found none

Monitor bench
-------------

The monitor bench runs 8 seeds at the drawn wire load, each one transient with a reference period
of 0.6 ns, the skew at the pins ramped from -62 to +62 ps in 4 ps steps, and at ss one more period
at the midpoint of every code change. In the full local CI on 35e53e7 it read a worst step of
12.03 ps at ss with every seed monotonic at every corner, as the full CIs on 3b2eb78 and 9e5765d
did. The
per-seed figures below are from ``signoff sim`` on e5d23f3 (395, 304 and 265 s at ss, tt and ff)
and from ``make monitor-wire2x`` on 2671192 (409, 304 and 285 s). Steps at tt and ff are read
with 4 ps resolution and are not judged.

.. list-table::
   :header-rows: 1

   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - step at ss (ps)
     - 12.00
     - 12.00
     - 12.03
     - 10.04
     - 12.02
     - 12.03
     - 12.00
     - 12.00
   * - offset at ss (ps)
     - 4.19
     - 4.28
     - 1.62
     - 1.04
     - 0.57
     - 3.78
     - 4.64
     - -0.45
   * - step at tt (ps)
     - 8.03
     - 12.00
     - 10.96
     - 8.04
     - 8.03
     - 8.59
     - 8.03
     - 8.04
   * - step at ff (ps)
     - 8.09
     - 8.09
     - 8.07
     - 8.07
     - 8.09
     - 8.03
     - 8.08
     - 8.06
   * - step at ss, wire loads doubled (ps)
     - 12.05
     - 14.00
     - 14.00
     - 14.00
     - 14.01
     - 15.97
     - 14.03
     - 14.01
   * - step at tt, wire loads doubled (ps)
     - 12.00
     - 12.00
     - 12.04
     - 12.03
     - 12.00
     - 12.03
     - 12.02
     - 12.00
   * - step at ff, wire loads doubled (ps)
     - 8.02
     - 8.02
     - 8.07
     - 8.07
     - 8.04
     - 8.09
     - 8.04
     - 8.05

monitor_step is met at ss with 12.03 ps, and monitor_step_wire2x is missed at ss with 15.97 ps
(seed 6). Every seed's code is monotonic at every corner at both wire loads.

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - before the arbiters were resized
     - seed 1 at ss, a 20 ns deck around the 9 to 10 boundary in 1 ps skew steps, at several largest
       steps
     - the boundary at -6.8 to -5.8 ps with 0.25, 0.5 and 1 ps (1179, 613 and 267 s), -6.9 to -5.9
       ps with 2 ps (157 s), -7.2 to -6.1 ps with 5 ps (75 s). At 10 ps failed with "timestep too
       small" at the first reference edge
   * - the same
     - whole sweeps of seed 1 at ss at 5 ps and 1 ps
     - disagreed at 7 of 71 periods: the 14 to 15 boundary at 44.3 to 45.3 ps with 1 and 2 ps and
       46.2 to 47.2 ps with 5 ps, the 4 to 5 boundary at -61.7 to -60.7 ps with 1 and 2 ps and -60.7
       to -59.7 ps with 0.5 ps. The bench uses 2 ps
   * - the same
     - one seed alone at ss, and 8 seeds three at a time
     - 317 s at 5 ps, 530 to 670 s a seed at 2 ps, so about 30 minutes at ss for 8 seeds
   * - the same
     - the bench at ss beside a whole sign-off run (load average near 20)
     - failed: one seed took 31 minutes and the bench did not finish in 45, so it left the sign-off
       run for ``make monitor``
   * - 33e5eb1
     - ``make monitor CORNER=ss``, 2 ps steps at a 1 ns period, both wire loads, 77.5 minutes
     - step 12.0 ps at every seed, offsets 4.19, 4.28, 1.62, 1.04, 0.57, 3.77, 4.64 and -0.45 ps,
       16.0 ps with doubled wires (seed 6, the stretch row missed), monotonic
   * - 5c8bbf6
     - ``make monitor CORNER=tt``, 97 minutes, load average 15 to 21
     - worst step 10.0 ps (12.0 ps with doubled wires), offsets 2.39, 2.46, -0.03, 1.03, 0.67, 1.59,
       2.72 and -0.57 ps, codes 2 or 3 to 18, monotonic
   * - 5c8bbf6
     - ``make monitor CORNER=ff``, 54 minutes, load average 8 to 16
     - steps 7.99 to 8.05 ps (10.0 ps with doubled wires), offsets 2.43, 2.48, 0.14, 1.02, 0.69,
       1.50, 2.68 and 1.32 ps, codes 1 to 20, monotonic
   * - before e5d23f3
     - seed 1 at ss by ``signoff sim`` of a copy of the bench: the 2 ps sweep at 1 ns, and the 4 ps
       ramp with 12 midpoints at 1 ns and at 0.6 ns
     - 239, 158 and 109 s, every threshold the same within 0.01 ps (step 12.00 ps, offset 4.19 ps).
       The first refinement attempt failed (Design failures, Monitor bench)
   * - e5d23f3
     - the doubled-wire reruns inside ``signoff sim``
     - stopped at once with the message, as they must, so signoff exited with 1 and printed the two
       doubled-wire rows as not measured

Bias generator benches
----------------------

The replica bench plants 3-sigma offsets on every device of the bias generator that moves the
proportional gain, and the tuning bench runs the ring with the loop's seed in the loop's band.
Their latest figures are those of the full local CI on 35e53e7.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - replica: band, g_shift_pct (replica_offset_gain, at most 15%)
     - 4, 7.974
     - 6, 7.282
     - 0, 8.484
   * - tuning: seed_shift_mv
     - 18.33
     - 22.65
     - 17.89
   * - tuning: tail_monotonic_seed
     - 1
     - 1
     - 1

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - uncommitted
     - ``make replica CORNER=tt``, 50.3 mV on the half-buffer's loads, both signs, 97 minutes
     - failed: g_shift_pct 40.15. vctrl 0.2437 and 0.3371 V against 0.2863 V, g 0.363 and 0.175
       against 0.259, damping 1.673 and 1.249 against 1.466
   * - dc2ce7a (bias attempt 1, not landed)
     - ``make replica CORNER=tt`` (89 minutes), and the osc, pfd and pump benches
     - g 0.252 without the offset and 0.255 and 0.256 with it (1.43%). osc and pfd met at tt. The
       pump bench missed pump_window_low at 0.352, 0.335 and 0.316 V at tt, ss and ff
   * - bias attempt 2
     - replica and pump benches at every corner
     - failed at ff: 14.57, 13.99 and 15.53%, pump window from 0.208, 0.214 and 0.217 V
   * - bb66ae2 (bias attempt 3)
     - replica, tuning and pump benches, start-up transients
     - 8.11, 7.82 and 9.19%, seed shift -4.3, -1.6 and -3.4 mV, pump window from 0.207, 0.218 and
       0.216 V. At 14 ns from zero the ring read 6.238, 6.663 and 6.227 GHz against a settled 6.40
       GHz and still drifted at 100 ns. The fault pump_bias_from_replica read 18.2% at tt. The
       seed's draws weighted by the bench's slopes give -3.5, -3.1 and -4.1% (an estimate, not a
       run)
   * - da3a6e1 (bias attempt 4)
     - replica bench, load average 0.6 to 4.6 (2.3, 4.3 and 5.4 minutes)
     - 8.03, 6.80 (band 7 at ss) and 8.56%. Loop resistor 825, 1824 and 512 Ω at 16 MHz, ring
       current 296, 124 and 509 µA, est_cpp 36.7, 14.8 and 63.1 µA. The largest single moves at tt
       came from the diode's upper device (3.8%) and the copy's nws (3.3%). The first ff run failed
       with no vctrl within 0.2% of 6.4 GHz after three secant steps, so the bench takes six
   * - da3a6e1
     - tuning bench (3.7 to 4.4 minutes a corner)
     - bands 4, 7 and 0, seed_shift_mv -1.49, -1.12 and 0.19, the ring with the seed over ±25 mV
       5.31 to 7.37, 5.59 to 7.76 and 5.29 to 7.30 GHz, monotonic
   * - da3a6e1
     - fault pump_bias_from_replica, replica bench at every corner (4.5 minutes a corner)
     - 32.9, 46.9 and 28.8%, so the row fails at every corner as it must
   * - da3a6e1
     - est_bias, est_ring, est_div2, est_d2c and the clock load from zero, vctrl forced at the 6.4
       GHz point, 100 ns
     - against the settled mean at 10, 14, 20 and 25 ns: +0.04, +0.02, 0.00 and +0.01% at tt, -0.97,
       -0.22, -0.10 and -0.03% at ss, +0.01, +0.01, 0.00 and 0.00% at ff, and within ±0.015% from 30
       ns. vtr was within 40 µV of its final value at 14 ns
   * - da3a6e1
     - the same at vctrl 0.22 and 0.38 V, 40 ns
     - at 14 ns within 0.01% at 0.22 V, and at 0.38 V -0.21, -1.69 and 0.00% at tt, ss and ff. At ss
       and 0.38 V -0.58% at 20 ns and -0.20% at 25 ns, not settled at 30 ns
   * - da3a6e1
     - ac of vtail with C2 and the ring at the same points
     - 828, 1851 and 513 Ω at 1 MHz, 3 dB down near 316, 112 and 631 MHz
   * - c1f61d7
     - full local CI
     - failed: the replica bench timed out at two corners, and the tuning bench at ss stopped on its
       point 25 mV below the tail's rest. The tuning bench at ss again by ``signoff sim`` stopped
       the same way. ``make replica CORNER=tt`` on 297c88b, beside the CI, read 7.97%
   * - c1f61d7
     - the tuning bench's point at ss in band 7 with the seed, 3 ns decks outside the bench with
       vtail forced
     - the ring at 6.384 GHz with 250 mV of swing at rest and clean clk_out to -15 mV, one long
       period at -20 mV, two edges at -25 mV (5.178 GHz, 177 mV), and a fading ring by -50 mV.
       Without the seed, 25 mV below rest gave 5.117 GHz with clean edges. The est_d2c variants are
       in Design failures, Oscillator core
   * - band probe on bias attempt 4
     - replica bench at ss, 21 minutes, load average 6 to 8.4
     - band 6 at 0.28564 V and 7.28%, loop resistor 1238 Ω, ring current 200.6 µA, est_cpp 25.3 µA.
       The probe read 7.594 GHz in band 7 against 4.111 GHz in band 4, a step of 1.23
   * - the same
     - fault pump_bias_from_replica at tt, 11 minutes
     - band 4 at 0.29995 V, 32.72%, so the row fails as it must
   * - c1f61d7 with the band probe
     - tuning bench at every corner, one ngspice process, load average near 6
     - bands 4, 6 and 0, vctrl without mismatch and with the seed 0.29856 and 0.31689, 0.28398 and
       0.30663, 0.30001 and 0.31790 V, seed_shift_mv 18.33, 22.65 and 17.89, the ring with the seed
       over ±25 mV 5.119 to 7.521, 5.420 to 7.205 and 5.118 to 7.433 GHz, monotonic (7.6, 8.3 and
       8.8 minutes)
   * - 3b2eb78
     - full local CI
     - replica 7.97, 7.28 and 8.48% in bands 4, 6 and 0, tuning shifts 18.33, 22.65 and 17.89 mV
   * - 9e5765d and d5d0404
     - fault pump_bias_from_replica in the sign-off run
     - 32.72% at tt (28 minutes over the three corners two points at a time), and 32.72, 28.58 and
       28.60% in 8, 6 and 7 minutes with four points at a time
   * - ba162c3
     - replica bench at tt, four points at once, then a point a core
     - 3.0 minutes alone (7.974%), 5.1 minutes with the fault beside two loop benches (32.716%), 3.1
       minutes with a point a core beside the same benches (7.974%)

Block benches
-------------

These are the decks of single blocks. Their latest figures are those of the full local CI on
35e53e7, unchanged since 9e5765d.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - result
   * - osc
     - band 0's lowest and band 7's highest frequency, least overlap, worst corners
     - 4.16 GHz at ff, 9.24 GHz at ss, 37.7% at ss
   * - osc
     - the same with doubled wires
     - 4.13 GHz at ff, 7.93 GHz and 46.4% at ss
   * - osc
     - ring rising with vtail over ±25 mV (osc_tail_monotonic)
     - met at tt, ss and ff
   * - divider
     - miscounts at 4.8 GHz and at the ring's top plus 10%
     - 0 at tt, ss and ff
   * - pump
     - control window, worst corners
     - 0.209 to 0.563 V
   * - pump
     - trim fall and rise of each pump's DN-to-UP ratio
     - 29.6 to 32.9%
   * - pump_charge
     - net charge a zero-skew event, est_cpi and est_cpp, worst
     - -0.006 and -0.023 fC
   * - pump_seed
     - est_cpp at est_cpi's balance with the seed
     - +0.173, +0.141 and +0.164 fC at tt, ss and ff (missed)
   * - pfd
     - width differences up less dnb and dn less upb, worst
     - 0.45 and -1.05 ps
   * - capture
     - captured code steady and rising with skew over ±60 ps
     - met at tt, ss and ff

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - matched pump drive
     - pfd, pump with the charge transient and pump_seed, with the matched outputs and steered
       pumps, two runs at a time (load average 6 to 8)
     - pfd (27 s at tt): up less dnb -0.24, -0.81 and -0.01 ps, dn less upb 0.51, 0.34 and 0.56 ps,
       overlap 23.8, 27.7 and 20.2 ps, gain error 16.3, 25.4 and 13.6%. Net charge at zero skew
       est_cpi -0.0088, -0.0072 and -0.0066 fC, est_cpp -0.030, -0.021 and -0.0625 fC. With the seed
       at tt +0.015 and +0.240 fC. The pump bench at ff failed in its trim sweep
   * - the two-stage dump buffers
     - pump (36, 42 and 49 s), pump_charge with ±5 ps (2.4, 2.5 and 2.3 minutes), pump_seed (2.1,
       2.0 and 2.3 minutes), load average 3 to 7
     - window 0.188 to 0.600, 0.178 to 0.573 and 0.204 to 0.600 V, trims 29.6% or more, monotonic.
       est_cpi -0.0060, -0.0061 and -0.0024 fC, est_cpp +0.0045, +0.0108 and -0.0218 fC. With the
       seed the balance at -6.33, -8.49 and -4.74 ps and est_cpp there +0.072, +0.100 and +0.032 fC,
       met
   * - the same
     - pump_seed at tt with the seed on one group of blocks at a time
     - est_cpi and est_cpp +0.008 and +0.108 fC on est_pfd alone, -0.007 and +0.030 fC on the pumps
       and est_trimref, -0.005 and -0.001 fC on the bias, ring and buffers, against +0.040 and
       +0.381 fC with all of it. The parts do not add up to the whole
   * - the same
     - pfd with four more cycles (53, 37 and 62 s)
     - gain near zero skew at most 31.5, 39.8 and 29.3% above its gain at ±50 ps, up less dnb +0.30,
       -0.05 and +0.45 ps, dn less upb -0.54, -1.05 and -0.32 ps
   * - the same
     - fault cpp_dn_switched_at_source, pump_charge at every corner
     - pump_cpp_net_charge failed as it must, with -0.545, -0.460 and -0.596 fC
   * - da3a6e1 (bias attempt 4)
     - osc (3.8 to 4.5 minutes with both wire loads) and pump benches
     - band 0 from 2.24, 1.36 and 4.16 GHz, band 7 to 12.67, 9.24 and 16.85 GHz, least overlap 43.3,
       37.7 and 40.6% (2.22 to 11.07 GHz and 52.0%, 1.35 to 7.93 GHz and 46.4%, 4.13 to 15.06 GHz
       and 47.7% with doubled wires), 6.4 GHz in bands 4, 6 and 0 at 0.2991, 0.2838 and 0.3008 V,
       osc_tail_monotonic 1. Pump window 0.198 to 0.6, 0.194 to 0.555 and 0.212 to 0.6 V
   * - c1f61d7 and 9e5765d
     - full local CIs
     - pump_seed +0.173, +0.141 and +0.164 fC, after the merge redrew the seed (Design failures,
       Charge pumps)

Crossing corners
----------------

The specification's ranges of supply, temperature and passive spread allow combinations that the
three sign-off corners do not hold. Four of them are corners of ``benches/crossings.toml``, run
outside CI with ``make crossing BENCH=... CORNER=...``, and each bench is held to its own rows.

.. list-table::
   :header-rows: 1

   * - crossing
     - models
     - supply
     - temperature
     - rscale and cscale
   * - ``ss_cold``
     - ss
     - 0.665 V
     - 0 °C
     - 1.2
   * - ``ff_hot_low_vdd``
     - ff
     - 0.665 V
     - 85 °C
     - 0.8
   * - ``ss_passives_low``
     - ss
     - 0.665 V
     - 85 °C
     - 0.8
   * - ``ff_passives_high``
     - ff
     - 0.735 V
     - 0 °C
     - 1.2

The latest run of each bench at each crossing is below. The osc bench ran on c1f61d7, beside a
sign-off run, the pump and pfd benches on the matched pumps, and the divider and capture benches
on 2b00189.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold
     - ff_hot_low_vdd
     - ss_passives_low
     - ff_passives_high
   * - osc: band 0 lowest, band 7 highest (GHz), least overlap (%)
     - no operating point at the drawn wire load (1.07, 8.24, 69.4 with doubled wires)
     - 2.86, 13.17, 46.7 (2.83, 11.66, 55.6)
     - 1.96, 10.34, 38.5 (1.93, 8.83, 47.3)
     - 3.02, 15.64, 40.8 (3.02, 13.99, 47.5)
   * - pump: window (V), every row met
     - 0.168 to 0.600
     - 0.183 to 0.569
     - 0.178 to 0.576
     - 0.204 to 0.600
   * - pfd: dn less upb (ps), gain near lock (%)
     - no operating point
     - -1.14, 40.9
     - -1.05, 39.8
     - -0.32, 29.3
   * - divider: count_errors, top frequency (GHz)
     - 0, 10.3
     - 0, 10.3
     - 0, 10.3
     - 0, 17.9
   * - capture: codes at -60 to +60 ps, τ (ps)
     - 4 to 17, 8.90
     - 2 to 19, 7.18
     - 4 to 17, 9.64
     - 1 to 20, 6.07

The divider deck takes its top frequency from the supply alone (10.3 GHz below 0.68 V, 17.9 GHz
above 0.72 V), which lies below the ring's top plus 10% at ff_hot_low_vdd and ss_passives_low.
At ff_passives_high the captured code reaches 20, its end, at +60 ps, so the monitor's range there
ends at about 61 ps.

.. list-table:: Earlier runs
   :header-rows: 1
   :widths: 12 28 60

   * - commit
     - run
     - result
   * - 2b00189
     - every crossing, one bench at a time, load average 5 to 18
     - pfd en_blocks 1 at all four (98 to 108 s). Pump window 0.175 to 0.600, 0.194 to 0.567, 0.188
       to 0.571 and 0.209 to 0.600 V, every row met. At ss_cold the capture and osc decks failed at
       their operating point
   * - 2b00189 with the deck changes
     - osc with 1000 Newton iterations and capture from ``uic``
     - osc 1.18 to 9.20 GHz and 44.5% at ss_cold (1914 s), 3.10 to 12.55 GHz and 32.0%, 2.09 to 9.94
       GHz and 27.1%, 3.20 to 14.78 GHz and 28.0% at the other three, every row met at both wire
       loads. Capture met at all four, and at tt (τ 7.42 ps, 1068 s)
   * - 2b00189
     - copies of the divider deck with the top at 13.81 and 10.94 GHz
     - count_errors 0 at ff_hot_low_vdd and ss_passives_low (76 and 70 s)

Runs of changes that were not landed
------------------------------------

These runs were made on branches or uncommitted trees whose change did not land. Their failures
and attempts are in Design failures.

Tail diode in rvt
~~~~~~~~~~~~~~~~~

The tail buffer's diode and its copy in rvt, against the bandwidth's spread over the corners. The
dc deck of the bias generator, hold and both pumps ran outside the benches at each corner's
nominal preset with C1 at 10 pF. R is vtail's move for ±2 µA and I_p est_cpp's UP current.

.. list-table::
   :header-rows: 1

   * - diode
     - R at tt, ss, ff (Ω)
     - I_p at tt, ss, ff (µA)
     - I_p·R at tt, ss, ff (mV)
   * - lvt, 136 fins a device
     - 828, 1243, 512
     - 36.9, 25.6, 63.2
     - 30.6, 31.9, 32.4
   * - rvt, 330 fins (attempt 2)
     - 827, 1217, 458
     - 37.2, 25.9, 63.5
     - 30.8, 31.5, 29.1
   * - rvt, 300 fins
     - 903, 1326, 500
     - 37.2, 25.9, 63.6
     - 33.6, 34.4, 31.8
   * - sram flavour, 300 fins
     - 4187, 4898, 2043
     - 37.6, 26.3, 64.3
     - 157.5, 129.0, 131.3

The sram flavour puts ss and ff at the same share of tt and was not taken.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - design
     - run
     - result
   * - lvt, C1 at 10 pF
     - model bench at ff (``ESTLOCK_JOBS=2``)
     - stopped after its nominal trains to free the cores: g 0.297 UP and 0.311 DN
   * - rvt, 330 fins
     - model bench at ff
     - stopped after its nominal UP train: g 0.258, r_prop_ohm 461.7, so ss was projected below 15
       MHz
   * - rvt, 314 fins
     - model bench at ff
     - failed in its dc deck (Design failures, Loop bench)
   * - rvt, 316 fins (attempt 3)
     - model bench at ff, and at ss with one ngspice process
     - at ff nominal UP train g 0.272, r_prop_ohm 480.9, at ss g 0.233 and 0.220 on the nominal
       trains, r_prop_ohm 1284. Both stopped in their seed presets, so no bandwidth was printed. tt,
       and the replica, osc, tuning and pump benches, were not run

Scaled by these gains, the CI's bandwidths on the lvt diode would become about 16.0 to 17.9 MHz at
ss and 21.5 to 24.1 MHz at ff, and tt, where R rose by 4%, might reach about 25 MHz. That is an
estimate, not a run.

Pumps against the mismatch seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 on the trim: est_cpi's sink, dn mirror and diode as sixteen-stacks at the W/L of their
old two-stacks. The first runs also had est_cpp's nmos diode and dn sink as eight-stacks. The
spreads come from a Monte Carlo deck outside the benches (est_bias, the ring and both pumps at dc,
vctrl 0.30 V, tt, one ``.option seed`` a run).

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - cells
     - run
     - result
   * - c1f61d7 and attempt 3
     - Monte Carlo deck
     - 1σ of the DN-to-UP ratio 18.8 and 14.1% before (148 seeds), 5.3 and 8.8% on attempt 3 (81
       seeds), est_cpi and est_cpp. Before, by groups (40 seeds): est_cpi 17.0% from its sink, 10.0%
       from its dn mirror, 4.0% from est_trimref, 3.2% from its diode, est_cpp 9.9% from its nmos
       diode, 5.6% from both references, 5.0% from its dn sink, 3.7% from Nm. With eight-stack units
       in est_trimref 3.0 and 5.3% (100 seeds)
   * - attempt 3, est_cpp of c1f61d7
     - pump bench
     - every row met: window 0.209 to 0.600, 0.204 to 0.566 and 0.2197 to 0.600 V, x_i 0.0682,
       0.0693 and 0.0671 (0.0689 before at tt), trim falls and rises of est_cpi 33.3 and 31.0, 32.7
       and 30.5, 33.2 and 31.0%, a code step of 2.07, 2.04 and 2.07%
   * - attempt 3, est_cpp's eight-stacks
     - pump seed bench at tt and ff
     - failed: est_cpp 0.147 and 0.127 fC at balances of -4.60 and -3.19 ps
   * - attempt 3, est_cpp's eight-stacks
     - model bench at ff (2661 s)
     - trim -2 without mismatch and -5 with the seed, static error -0.36 and -0.03 ps, 24.84 and
       24.94 MHz at N = 12, peaking 1.23 and 1.49 dB, lock 1.49 µs, sign ratios 1.071 and 1.026,
       damping 1.452 and 1.328. Not run at tt or ss
   * - attempt 3, est_cpp's eight-stacks
     - loop bench at ff, stopped once the model had locked
     - the model locked in band 0 at 0.30145 V with trim -6 and -0.41 ps. No transistor run
   * - attempt 3, est_cpp of c1f61d7
     - pump, pump charge and pump seed benches again
     - every pump row met (est_cpp's mismatch 0.69, 0.97 and 1.08% over the window). Net charge at
       zero skew -0.0031 and +0.0036, -0.0025 and +0.0106, +0.0016 and -0.0228 fC, met. On the
       eight-stack est_cpp it had read -0.061 fC at ff. Pump seed at ff -0.0487 fC at -3.24 ps, met
       by 1.3 aF
   * - clean clone of main with these cells
     - pump seed and model benches, 18:19 to 18:37 on 22 Dec 2026, load average near 8
     - pump seed +0.0066 fC at tt and +0.023 fC at ss, met. Failed: the model bench at ss lost its
       dc deck's trim sweep at code 16.5 with both solvers, and tt and ff were stopped there.
       est_cpi went back to its two-stacks on 3b2eb78
   * - attempt 3
     - the model bench's dc deck outside the bench (``ngspice -b``) at ss
     - without mismatch lost at code 20.5 (16.5 with KLU) at 0.28381 V and at 4.5 at 0.29 V, held at
       0.28 and 0.30 V. With the seed held from 0.22 to 0.31 V. Two-stacks held. A sweep restarted
       at 15.5 held, every code solved afresh held without mismatch but lost code 19.5 with the seed
       at 0.30498 V, 10 MΩ shunts held with gmin stepping at one code, drain-side switches with gmin
       stepping at more. A deck split at code 16.5 held at every corner with the same currents to
       five digits
   * - attempt 3
     - pump benches by ``signoff sim``
     - every pump row met, pump seed +0.0066, +0.0231 and -0.0487 fC at tt, ss and ff (balances
       -4.61, -9.37 and -3.24 ps), met

Ties for the trim's switched-off units
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two one-fin slvt pmos a unit of est_trimref tie its source and inner node to pg while the unit is
off, on attempt 3's sixteen-stacks. The dc decks are the model bench's deck of the bias generator
and pumps, run outside the bench with the default solver beside the full CI. The model and loop
benches were not run on these cells.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - cells
     - run
     - result
   * - ties
     - dc decks at tt, ss and ff with and without the seed, 25 sweeps
     - every sweep held all 32 codes, with gmin stepping at 15 to 23 of them
   * - ties
     - trim ratios against the units without ties, and with the seed against a control netlist with
       the same devices on pg
     - within 0.082% (one code at tt, 0.031% elsewhere), and with the seed within 0.016% except at
       codes 1 and 7 at ff. There the control, which lost its sweep at every corner, put unit 0 at
       0.100 µA against 0.159 µA, a false point of its floating nodes
   * - ties
     - pump and pump charge benches
     - every row met, trim fall and rise up to 0.3 points lower, net charge -0.0031 and +0.0036,
       -0.0026 and +0.0106, +0.0016 and -0.0227 fC
   * - ties
     - pump seed bench
     - failed: est_cpp +0.196, +0.163 and +0.207 fC at balances of -4.47, -9.07 and -3.09 ps. On
       cells whose ties have drain and source on pg the tt deck gives +0.474 fC at zero skew as with
       the ties, so the change is in the seed's draws

Sixteen-stacks with the mended dc deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 4 on the trim: est_cpi's sixteen-stacks without the ties, on the branch wt-stacks16
(61b7c28), whose dc deck drives the enable directly, holds vtail through 1 Ω and allows 500
iterations a point.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - deck or branch
     - run
     - result
   * - dc deck variants
     - 54 sweeps over vctrl 0.22 to 0.38 V at tt, ss and ff with and without the seed, outside the
       bench at niceness 19
     - with vtail through 1 mΩ, 1 to 3 sweeps lost in the first 13 to 37. With the enable driven
       directly and vtail through 1 Ω none lost, the pump currents at ss within 0.12% and the trim
       currents within 0.045%. With the ties (branch wt-trim4) lost at ff at code 24.5 (2.5 with
       KLU)
   * - wt-stacks16
     - pump seed bench
     - +0.0066, +0.023 and -0.0487 fC, met
   * - wt-stacks16
     - full local CI from 08:26:42 on 23 Dec 2026, stopped at 08:49 once the model benches had
       printed their rows
     - trim codes -2 to 9, -3 to 15 and -2 to 8, bandwidth at N = 12 23.22 and 30.90, 17.11 and
       24.85, 25.04 and 33.05 MHz without mismatch and with the seed (model), DN-to-UP ratio with
       the seed 1.131, 0.895 and 1.126, damping 1.781, 2.050 and 1.275, est_cpi's charge with the
       seed -0.055, -0.097 and -0.054 fC. The loop bench's model locked at trim 15, 15 and 14
   * - wt-trim4 (35e53e7 with the sixteen-stacks and ties)
     - model bench at ss, 07:10 to 08:17, at niceness 19
     - trim -7 to -3, 16.06 to 16.58 MHz, 0.485 dB, every row met there, est_cpp +0.21 fC a cycle
       with the seed. At ff it lost the seed's dc deck, and tt was stopped at 08:24 before its rows
