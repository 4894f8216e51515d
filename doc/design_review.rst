Design review
=============

The plan was reviewed before any circuit was drawn, against the specification alone. Each finding
below is a concrete case that broke the plan, with the fix that went into the plan and the bench or
run that now covers it. A later review of the plan added the cases S1 to S3. "Exists" says whether the
covering test or run is in the tree and in CI today; a part that is not built yet is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - R1
     - high
     - Lock required the monitor code near its centre and the trim ran only after lock. At ff a
       15% pump mismatch holds the code at 13, so neither lock nor loss of lock is ever declared.
     - Lock means a stationary loop (count 64 ± 1, code off its ends and within one step of its
       own mean for 64 cycles). The trim follows and sets its own flag within 256 steps.
     - Logic bench cases ``cpi_up_plus_15`` to ``cpi_up_minus_28``, cold starts of the model with
       est_ctrl on the fast set. The model bench's cold starts on sets fitted at tt, ss and ff,
       with and without the seed, in the sign-off run.
     - yes
   * - R2
     - high
     - Binary-weighted band capacitors give uneven steps, and the top pair overlaps by only
       2 to 3% at ss.
     - Eight geometric bands from seven thermometer segments, at least 8% overlap at tt and
       6% at ss.
     - Osc bench printing every adjacent overlap at tt, ss and ff and with the wire load doubled.
       Fault ``band_segments_swapped`` plants a decoder slip against it.
     - yes
   * - R3
     - high
     - Gates are 1.28 times slower at ss and 0.83 times the delay at ff, so a band set sized at tt
       misses 6.4 GHz at ss.
     - Bands sized at tt for the ss and ff shifts. Dividers count up to the ring's top at each
       corner plus 10% (17.9 GHz at ff).
     - Osc bench at ss and ff, and the divider bench at its top frequency at every corner.
     - yes
   * - R4
     - high
     - With only C1 held during the band search, the proportional pump forms a type-I loop
       through vbp and most bands count alike.
     - est_pfd has an enable. The logic holds the PFD in reset for the whole search and releases
       it together with vctrl.
     - est_pfd's enable is in the pfd bench (``en_blocks``). The model cold start with band 0
       15% above the target is pending.
     - partly
   * - R5
     - high
     - Three-trial bisection never measures band 0, and 32-cycle counts can keep a band 8% off.
     - Three successive-approximation trials, a fourth on the other neighbour, 64-cycle counts,
       no-band judged at both ends.
     - Logic bench cases ``no_band_*`` at both ends and ``band_centre_1p08``. The two held no-band
       cases miss (``doc/registers.rst``).
     - yes
   * - R6
     - high
     - After loss of lock or a write of N, acquisition restarted in the same band from a railed
       vctrl and cycled for ever.
     - Restart the whole sequence from the preset with the pumps off. Three restarts without lock
       set fail.
     - Logic bench case ``ratio_16_to_12``, a model run with est_ctrl.
     - yes
   * - R7
     - high
     - ζ = 1.0 with slow parasitic poles peaks by 1.6 dB, and C1's -20% at ff lowers ζ further.
     - ζ at least 1.25 at tt and 1.1 at ff. C2 pole and bias bandwidth at least 10 ω_c at ss.
     - The model bench's damping rows ``kick_damping_*`` (at least 1.25 at tt and 1.1 elsewhere,
       with and without the seed) and its peaking and bandwidth per N, at every corner in the
       sign-off run.
     - yes (damping 2.06 and 2.12 at tt and 1.50 and 1.43 at ff, peaking 1.20 dB at worst;
       bandwidth_high misses at ff, listed)
   * - R8
     - high
     - The whole transistor loop may take 40 to 75 minutes a corner.
     - Time a 2 ns run first, start from the preset state with the step applied, and use the
       two-run form at a corner that would exceed 30 minutes.
     - Timing runs recorded in the run log (Timing of the whole deck).
     - yes
   * - R9
     - high
     - The monitor bench needs 1 ps resolution over ±70 ps on a large deck, for several seeds.
     - 8 seeds, the skew ramped in 4 ps steps at a 0.6 ns period, and at ss one more period at
       the midpoint of each code change, so the thresholds there are known to 2 ps.
     - Monitor bench in the sign-off run at tt, ss and ff (about 12 to 17 CPU-minutes a corner);
       its doubled-wire rerun runs as ``make monitor-wire2x``.
     - yes
   * - R10
     - high
     - Comparing 5% settling times cannot resolve a 20% error in ω_n or ζ.
     - Fit ω_n and ζ to the per-cycle phase-error trajectories of model and transistors.
     - Model tests ``second_order_fit`` and ``loop_equation_fit`` on analytic trajectories.
     - yes
   * - R11
     - medium
     - Arbiters cleared between edges and read on the rising edge give codes near 0 or 3.
     - Capture on the falling reference edge, clear after capture.
     - Capture bench on transistors at every corner, printing the captured code at several skews.
     - yes
   * - R12
     - medium
     - An untrimmed proportional pump leaves a net charge on vbp every cycle.
     - The trim moves the DN current of both pumps. The loop deck carries one mismatch seed on
       every transistor.
     - Loop bench spur with the seed at every corner. The model's spur against skew is pending.
     - partly
   * - R13
     - medium
     - Without mismatch in the loop run, the static phase error never sees the monitor offset.
     - The loop deck's fixed seed, and the spread over the monitor bench's seeds in the datasheet.
     - Loop bench with the seed (exists). The monitor bench prints each seed's offset, the skew
       at which the code passes from 10 to 11 (exists). spe_ps from the model's trim code
       (exists; the model's monitor offsets are not fitted).
     - partly
   * - S1
     - high
     - No bench checked that the dividers count right. A divider that stalls above 7 GHz at ff
       sends the band search to band 7 and every row still passes.
     - A divider bench counts the divider chain at all three ratios at 4.8 GHz and at the ring's
       highest frequency at the corner plus 10%, and a row of the project's configuration fails on
       any miscount.
     - Divider bench, row ``divider_count``.
     - yes
   * - S2
     - medium
     - A 19% error in both ω_n and ζ passes a 20% row on each, while the settling differs by
       about 30% and the circuit's bandwidth is 1.36 times the model's.
     - The model comparison must also print the largest relative difference of the times at which
       the two trajectories reach fixed levels (50%, 1/e and the zero crossing).
     - Loop bench ``model_error_pct``, which takes the times to 50%, 1/e and 10% of the step.
     - yes
   * - S3
     - high
     - Loss of lock armed before lock restarts a healthy acquisition, and with lock detection
       alone a dead pump waits in step 4 for ever.
     - lol is armed only after locked is set, and step 4 gets a timeout of 512 reference cycles
       that restarts the sequence and counts towards fail.
     - Logic bench cases ``slow_acquisition`` and ``dead_pumps``, and the fault
       ``lol_armed_early`` against them.
     - yes

Review of the first loop
------------------------

The first transistor loop did not lock. Its netlists, benches and run were read as a review, and
short open-loop decks took the proportional path apart. The findings below changed the plan; the
last column says what covers each today.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - R14
     - high
     - The preset measured the ring while the bias was still recovering from a restart, 0.53%
       fast at tt, and at ff stopped 0.66% off and ran on.
     - Every preset point runs 20 ns from zero and counts only once flat to 0.05%; the transistor
       run measures its own frequency before release and stops the bench above 0.05%.
     - Loop bench, ``release_error_pct`` at every corner.
     - yes
   * - R15
     - high
     - With the seed the proportional path corrected 0.12 to 0.14 of the error a cycle, half the
       behavioural loop's figure.
     - A kick bench with and without the seed sets the loop constants from measured gains.
     - The model bench's kick trains at every corner, with rows on the ratio of the two signs'
       steady gains and on the damping estimate, with and without the seed.
     - yes (every kick row met in the sign-off run; the 3-sigma replica offset is R29's)
   * - R16
     - high
     - The whole transistor loop takes 44 to 81 minutes a corner.
     - Two-run form at every corner; the whole transistor settling run is ``make loop-full``.
     - Loop bench; ``make loop-full CORNER=tt`` recorded in the run log.
     - yes (the loop bench runs at every corner; ``make loop-full CORNER=tt`` locked on an
       earlier design and has not been run on the current one, run log)
   * - R17
     - high
     - The two-run form alone passes a transistor loop whose proportional path is half the fitted
       one.
     - model_error_pct compares the g and h fitted to the ten transistor cycles with the model's.
     - Loop bench ``model_error_pct``.
     - yes (met at every corner, 15.94% at worst, with R31's comparison)
   * - R18
     - high
     - no_band from a count at the window's centre flags a band that reaches the target near the
       window's edge.
     - no_band only when acquisition in an end band times out beyond the target.
     - Logic bench cases ``edge_of_band_0``, ``no_band_*``.
     - yes
   * - R19
     - medium
     - 100 MΩ on every node draws about 3 nA from vctrl.
     - No shunt in the loop decks; the settling deck starts from a dc operating point instead.
     - Loop bench decks.
     - yes
   * - R20
     - high
     - The total correction over ten cycles cannot tell g = 0.13 from 0.26.
     - g and h fitted to the ten transistor cycles after a 100 ps step, with d from the ring's
       frequency at the release, because with d free the fit does not separate them.
     - Loop bench ``trans_g``, ``trans_h``; ``estmodel fit --d-ps``.
     - yes
   * - R21
     - high
     - Something cancelled most of the proportional path over a long run.
     - The kick bench reports g of each sign in the first cycle and in the steady state, and the
       model with the first loop's gains must reproduce its recorded run.
     - The model bench's trains, which print g of each sign in the first cycle and in the steady
       state; model test ``recorded_first_loop_run``.
     - yes
   * - R22
     - high
     - Sized at one seed, the loop without mismatch has twice the g.
     - Kick bench and model with and without the seed; the bandwidth rows hold at both.
     - The model bench's trains and rows, without mismatch and with the seed.
     - yes (every N locks at every corner with both fits; bandwidth_high misses at ff, listed)
   * - R23
     - high
     - The settling deck with the monitor costs as much as the whole transistor run.
     - The settling deck carries no ring, dividers or monitor; its timings are in the run log.
     - Loop bench wall times.
     - yes
   * - R24
     - high
     - A behavioural ring fitted on vctrl sits in the wrong band under the seed.
     - The behavioural ring reads vtail and vbp, is fitted at the corner with the seed on the same
       deck, passes through the preset point and must match the nearest preset points within
       0.05%.
     - Loop bench ``ring_check_error_pct``.
     - yes
   * - R25
     - high
     - With the seed the ring's frequency against vbp has its minimum where vbp rests, so DN
       pulses sped the ring.
     - The minimum is the load's conductance minimum in weak inversion and sits where the load
       carries the replica's current, with or without the seed (the cause as R32 corrected it).
       The proportional pump drives the ring's tail bias instead, with the tails at 1.5 times the
       replica, where the frequency rises with one sign.
     - Osc bench row ``osc_tail_monotonic`` (±25 mV about rest, without the seed), tuning bench
       row ``osc_tail_monotonic_seed`` (with it), and the model bench's rows on the ratio of the
       two signs' gains, every corner.
     - yes (osc and ratio rows met at every corner; the seed's row met at tt and ff, and the
       tuning bench has no figure at ss, listed)

Review of the locked loop
-------------------------

The loop that locked at tt, ss and ff in the two-run form was reviewed in the same way, from its
netlists, the pump, phase detector and loop benches of a clean-clone sign-off run, short decks of
the bias generator, the hold switch, both pumps, the detector and the reference buffer at tt, and
the model against closed-form references of the sampled loop. The findings below changed the plan,
and no requirement was eased. "Exists" names the rows and benches that cover each finding in the
sign-off run and gives their result in the full local CI on a clean clone of commit 35e53e7
(23 Dec 2026). Every miss named there is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - R26
     - high
     - About 40 to 50 nA left C1 at zero skew and drove the trim to its top code at every corner.
       Most of it was est_cpi's own net charge. The detector's NOR outputs outlast its NAND
       complements by about 10 ps, and est_cpi took UP from the long pulse and DN from the short.
     - Every switch pair of both pumps is driven by pulses of equal width into its real load, the
       currents are steered rather than switched at their sources, and each pump's net charge at
       zero skew is at most 0.05 fC, so the trim settles near its centre.
     - pump_charge rows ``pump_cpi_net_charge`` and ``pump_cpp_net_charge`` (without the seed),
       pump_seed row ``pump_seed_cpp_net_charge`` (with it), pfd rows ``pfd_width_up_dnb`` and
       ``pfd_width_dn_upb``, the trim rows ``model_trim_low``, ``model_trim_high``,
       ``loop_trim_low`` and ``loop_trim_high`` (-8 to +7), and the fault
       ``cpp_dn_switched_at_source`` against ``pump_cpp_net_charge``.
     - yes (charges -0.006 and -0.023 fC and widths 0.45 and -1.05 ps at worst, met at every
       corner; with the seed est_cpp misses at every corner, and the trim reaches 8 at ff in the
       model bench and 8, 9 and 12 in the loop bench, listed)
   * - R27
     - high
     - The reference spur was the proportional pump's net charge on vtail. est_cpp took DN from
       the long pulse, so it left 0.39 fC a cycle at zero skew, and the skew that balanced est_cpi
       doubled it (-28.5 dBc estimated).
     - The matched drive of R26 for est_cpp too, with steering or dummies so that its unequal
       switches cancel.
     - pump_charge row ``pump_cpp_net_charge``, pump_seed row ``pump_seed_cpp_net_charge`` at
       est_cpi's balance with the seed, and the loop bench's ``spur_dbc`` in lock.
     - yes (spur -54.55, -50.72 and -51.91 dBc at tt, ss and ff, met with the stretch; est_cpp
       leaves +0.14 to +0.17 fC at est_cpi's balance with the seed, missed and listed)
   * - R28
     - high
     - spur_dbc was read while the phase error still fell from 111 to 15 ps, so it showed the
       settling and no design could meet it.
     - The transistor run holds lock at the model's state and trim until its error stays within
       ±2 ps, reads the spur over the next 16 cycles and then takes its step. The settling run's
       spur over its last 16 cycles is printed beside it.
     - Loop bench ``spur_dbc`` and ``settle_spur_dbc`` at every corner.
     - yes (the settling run reads -50.10, -48.54 and -46.78 dBc beside the spur in lock)
   * - R29
     - high
     - A 3σ offset of the bias replicas moved g by 38% and the seed shifted the tuning curves by
       35 to 38 mV, because the pumps mirrored vbn while the ring followed a tail buffer with no
       servo. Hence 12.1 MHz at ss, no band for N = 12 at ff with the seed and 1.72 dB at ff.
     - The pumps and the ring take their current from the same node, and the tail buffer tracks
       the replica over the control window. The replica bench plants 3σ offsets on every device
       that matters, both signs.
     - Replica bench row ``replica_offset_gain`` and the fault ``pump_bias_from_replica``
       against it; tuning bench row ``osc_tail_monotonic_seed`` and its figure of the seed's
       shift of the tuning curves; model bench rows with the seed, every corner.
     - yes (the replica bench read 7.97, 7.28 and 8.48% at tt, ss and ff; the seed shifts the
       tuning curves by 18.3, 22.7 and 17.9 mV at tt, ss and ff against the few millivolts aimed
       at; bandwidth_high misses at ff with 26.24 MHz, listed)
   * - R30
     - high
     - The model, kick and monitor benches ran outside the sign-off run because they were timed
       under heavy load, so a third of the specification's rows were judged by no sign-off run.
     - One script serves as the model and the loop bench, the model bench reads the kick rows from
       its own trains, every command waits for a free core before each ngspice run, the monitor
       bench ramps in 4 ps steps, and the replica bench works at dc.
     - ``signoff/estlock.toml`` holding every bench; CI wall time in the run log.
     - yes (every bench built so far runs in the sign-off run, and the kick bench is gone; the
       full local CI on 35e53e7 took 62 minutes, 50 in the specification rows and 10 in the
       faults, with the model and loop benches sharing the seed's decks, the preset's points run
       side by side and the transistor run stepping after its first hold window; the model-row
       fault is planted in every run, 64 minutes in all on 116b1ae; the doubled-wire reruns of
       the model and monitor benches stay make targets, listed)
   * - R31
     - high
     - model_error_pct read 2450% at tt for a model that matched the settling run, because a
       second-order fit to an overdamped trajectory is ill-conditioned and the two runs started
       at different distances from their own lock.
     - Each run is differenced against an unstepped twin from the same start and normalised to
       the step; the figure is the worst of the crossing times, the largest difference at any
       cycle and the first cycle's correction. ω_n and ζ are printed only inside their fit's
       bounds.
     - Loop bench ``model_error_pct``; model tests ``start_off_lock_cancels`` and ``excursion`` on
       analytic trajectories, and ``cli_compare`` on the command line.
     - yes (12.30, 15.94 and 9.63% at tt, ss and ff, met)
   * - R32
     - medium
     - The first text of R25 blamed the next stage's input-pair gate capacitance for the minimum
       of the frequency against vbp. A narrower pair and fixed capacitance left it in place.
     - The cause is the loads' conductance minimum in weak and moderate inversion, as R25 now
       reads. The proportional pump drives vtail.
     - Osc bench row ``osc_tail_monotonic`` at every corner.
     - yes (met at tt, ss and ff)
   * - R33
     - high
     - The model bench fitted no leak and locked at a trim the loop never reaches, so its
       bandwidth and peaking were taken at the wrong trim. A 5 ps response step crossed ff's
       static error. The first-loop test held on three points only with the steady gains.
     - The model bench fits each pump's net charge from its own trains and takes the response at
       the trim and operating point where its cold start locks, with a step well under the static
       error. The first-loop test states its gains and bounds the whole trajectory's rms
       difference.
     - Model bench rows at every corner, with a 0.5 ps response step; model test
       ``recorded_first_loop_run``, which uses the steady gains of each sign and bounds the rms
       difference at 20 ps.
     - yes (the model bench ran at every corner in that run; the test reads 17.04 ps rms)

Review of the matched pumps and the tracking bias
-------------------------------------------------

The design with matched pump drive, steered pumps and the servoed tail buffer was read as a design
review: its netlists, the run log, the failure notes, the logic, and the model, loop and monitor
benches of a clean-clone sign-off run that ended ``SIGNOFF OPEN``. The spur of the transistor run
at ss was measured again from its clk_out edges, -54.1 dBc against the bench's -50.7 dBc. R34 rests
on a Monte Carlo deck of the pumps and R35 on a .noise deck, both outside the project's benches.
The findings below changed the plan, and no requirement was eased. The rows and benches that cover
them are not in the tree yet, so "exists" reads no until they run in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - exists
   * - R34
     - high
     - Under the stated mismatch rule the DN-to-UP ratio spreads by 18.8% at 1σ in est_cpi and 14.1%
       in est_cpp (148 seeds at tt), while the trim spans about ±30%, 1.6σ. One code moves the phase
       by 0.48 ps at tt, so ±16 codes reach ±7.7 ps, against 8 ps for the monitor's 3σ offset alone.
       Once the trim nulls est_cpi, about one part in three leaves the 0.8 to 1.25 row on the ratio
       of the gains. The loop's one seed already settles at codes 8, 9 and 12, and the single-seed
       rows move whenever a device is added, because the seed then draws other offsets for every
       later device.
     - Each pump's DN-to-UP ratio has σ of at most 6% under the stated rule: current sources and
       mirrors as tall stacks in strong inversion, and est_trimref's units stacked with each unit's
       switch at its drain end, so a unit that is off leaves no floating node. The trim's reach
       covers 3σ of the pumps' and the monitor's offsets together, with a larger code step or reset
       overlap where needed. The loop's one seed stays as one sample.
     - Pump Monte Carlo bench ``pump_mc`` over 64 fixed seeds at dc: each pump's σ of the DN-to-UP
       ratio at most 6% and ``trim_reach_sigma`` at least 3, at every corner. The loop bench's trim
       code.
     - no
   * - R35
     - high
     - Noise on vtail, the ring's proportional input (6.3e10 Hz/V at tt), can break the jitter row.
       Below C2's pole the tail diode, Nvs and Nvx, and the servo's 128-fin pair give about 1.5, 2.7
       and 5.1 ps rms at 6.4 GHz through the loop's high-pass (an estimate). A .noise run of
       est_bias loaded by est_ring and est_cpp at tt gave 1.5e-16 V²/Hz on vtail from 1 to 40 MHz
       and 5.1 ps, against the 4 ps row, the 3 ps stretch row and 1.0 ps budgeted for the pumps and
       bias. An estimate from the ring's own devices alone misses it.
     - The jitter estimate takes the noise of est_bias and est_cpp on vtail, vbp and vctrl from
       .noise at the locked operating point, times the ring's measured gain against each node,
       besides the ring's own devices through its impulse sensitivity, and tabulates each source.
       Where the row misses, vx is filtered well below the crossover, the servo's pair made quieter
       and the loop resistor's noise lowered at the same g. .noise decks run without KLU.
     - The noise bench's ``vtail_jitter_ps``, at most 2 ps at tt and printed at every corner, and
       later the model bench's ``jitter_ps`` with its table by source.
     - no
   * - R36
     - medium
     - The lock test needs every code of a 64-cycle window within one code of the window's mean, and
       no bench or model run has phase noise. At ff one code is 8.0 ps. With 4 ps rms at the
       detector and a correlation of 0.7 a cycle, a model of the test passes a window about 9% of
       the time, so about 14% of parts would set fail after three attempts. A behavioural loop
       around est_ctrl with that noise at an 8 ps code step locked at 1.32 to 1.68 µs with 0 to 3 ps
       rms, at 3.91 µs with 4 ps, and not within 5 µs with 5 ps (one noise seed each).
     - Stationarity is judged on the means of the two half-windows, the count and the end codes, not
       on each code's distance from the mean. The model's phase takes a seeded random term of given
       rms and correlation.
     - Logic bench case with 5 ps rms of phase noise and a correlation of 0.7 at ff's 8 ps code
       step, which must lock.
     - no
   * - R37
     - high
     - The bandwidth spreads from 15.22 MHz (ss, N = 12, seed) to 26.24 MHz (ff, N = 12, seed), a
       ratio of 1.72 against the 1.67 that 15 to 25 MHz allows. The corners give 1.49 of it, because
       the ring's gain against vtail as a share of its frequency is only 0.69 of tt's at ss while
       I_p·R holds at 30.6, 31.9 and 32.4 mV at tt, ss and ff. N adds 1.075 to 1.155 within a
       corner, from where vctrl lands in its band. A pump current set by N alone does not help,
       because the band search already keeps N C_B nearly constant.
     - The proportional gain follows the ring's speed as the band search finds it: the control logic
       sets est_cpp's range code p from the chosen band, N and the search's count in that band, so
       that every N and corner lands inside 15 to 25 MHz with margin, with and without the seed. The
       band alone cannot single out ff at N = 12, because at ff every N lands in band 0. ζ and the
       peaking at ff are checked again.
     - The model bench's bandwidth and peaking rows at every corner, with est_cpp's range code p set
       by the control logic from the band, N and the search's count.
     - no (every deck ties p to code 4)
   * - R38
     - medium
     - The datasheet must state the static phase error before and after trim, but no run measures it
       at code 0, and no row or pending item holds it. The trim moves the loop by 8, 9 and 12 codes,
       about 3.9 to 5 ps, comparable to the 2.8, 5.6 and 1.2 ps left after trim, so nothing shows
       that the trim helps.
     - The loop bench runs the settling run once more at code 0, from the model's lock at code 0,
       and prints the static phase error there beside the one after trim.
     - Loop bench ``spe_code0_ps`` at every corner.
     - no
   * - R39
     - medium
     - Biased from vbn, est_div2 stops dividing in the control window's upper part at ss. The
       documents claimed the whole window, a trim that always nulls, and trimmed low under
       override.
     - Documents narrowed, bias unchanged.
     - No bench.
     - no
