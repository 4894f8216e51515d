Design failures
===============

Each note is a failure met while the design was built, with its cause and the fix that went in.
Where the failure leaves a row open, the note gives the row, its best figure and every attempt
made on it. Figures are from schematic runs in ngspice at the corner named, unless a note says
model. The runs themselves are in the Run log.

Oscillator core
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first ring ran 1.5 to 4 times too fast (near 45 GHz, self-loaded).
     - Cells at 40 nm have too little capacitance for the band plan.
     - Every ring device at 80 nm, a wide input pair for gate capacitance, a small fixed capacitor.
   * - The high bands drifted by 3% over several ns.
     - The open plates of the band capacitors floated and charged through the switch junctions.
     - 200 kΩ from every plate to vss.
   * - Band steps were uneven (8.7% to 11.2%).
     - Switch resistance and the residue of the open switches change each segment's effect.
     - Segment sizes corrected from the measured steps.
   * - The first loop's proportional path corrected with the wrong sign once its error crossed zero,
       because with the seed the ring's frequency against vbp has its minimum where vbp rests
       (Design review, R25 and R32).
     - The loads run in weak and moderate inversion at 0.7 V, and their conductance, which sets the
       frequency, is least where they carry the replica's current. A 16-fin input pair at 20 nm and
       4 fF on every node left the minimum in place (6.52, 6.47 and 6.52 GHz at vbp 302, 312 and 322
       mV in band 6 at tt), and it follows vctrl (8.17 GHz at 270 mV, 5.06 GHz at 350 mV).
     - The proportional pump drives vtail, on which the ring's tails hang, and the tails run at 1.5
       times the replica. The frequency then rises over ±25 mV of vtail at tt, ss and ff without the
       seed (osc bench) and at tt with and without it (kick bench).
   * - With the tails at 1.5 times the replica, band 0 at ff started at 5.43 GHz.
     - More tail current raises every band, most at the bottom.
     - Fixed capacitor 1.25 fF and every segment 1.87 times its first size: 4.34 GHz at ff and 8.85
       GHz at the top of band 7 at ss.
   * - range_high at ss with doubled wires read 6.20 GHz.
     - Each output sees seven open plates whose wire capacitance doubles.
     - Fixed capacitor from 1.6 fF to 0.6 fF and segments scaled by 0.89.
   * - The osc bench voided its whole ff run in CI, so every oscillator row failed at ff.
     - One run of the tail sweep stopped with "Timestep too small" on the enable node at a 3.1 ps
       step, 68 ps in, and its frequency measure failed.
     - The tail sweep runs at 2 ps, and once more at 1.5 ps when a run stops short (ff then read
       5.15 to 7.38 GHz over -25 to +25 mV, rising at every step).
   * - The osc bench's transient operating point failed at some points.
     - An .ic on op and on.
     - The ring is started by a 100 µA, 20 ps current pulse.
   * - At ss the tuning bench read no frequency with the seed 25 mV below the tail's rest (two
       clk_out edges in 2.5 ns), and the replica bench judged its row in band 7 at vctrl 0.347 V
       (6.80% on bias attempt 4), while the loop runs 6.4 GHz in band 6 there.
     - Both benches guessed the band from band 4 with a step of 1.12, but at ss the step at the
       window centre is near 1.22 (4.09, 6.07 and 7.55 GHz in bands 4, 6 and 7 at 0.30 V). In band 7
       the seed's point lies at vctrl 0.3636 V, where 25 mV below rest the ring ran at 5.18 GHz with
       177 mV of swing against 250 mV, and est_d2c toggled only every third or fourth ring cycle.
     - Both benches probe the guessed band and take the band nearest 6.4 GHz (``nearest_band``), as
       the loop's preset does, so ss runs in band 6. The tuning bench also fails a point whose
       clk_out periods lie more than 2% from their mean or whose clk_out is more than 1% off the
       ring. The replica bench then read 7.28% at ss in band 6 at vctrl 0.28564 V.
   * - est_d2c drops ring edges once the ring's differential swing falls to about 170 mV at ss. At
       the loop's band 6 point with the seed its output is clean 35 mV below the tail's rest and
       fails at 45 mV (the ring fades near 55 mV). At the band 7 point it fails between 20 and 25 mV
       below rest.
     - The cross-coupled pair holds its state against input inverters that see about 100 mV.
       Mismatch is not needed for it: with every est_d2c device at its nominal threshold, clk_out
       ran at a third of the ring.
     - Open, est_d2c is unchanged. Outside the benches, at the band 7 point, the pair at 80 nm with
       4-fin input inverters gave clean edges to 35 mV below rest (63 mV of swing) and 16.64 GHz at
       the top of band 7 at ff. The pair at 40 nm alone held to 25 mV, and 16 fF coupling capacitors
       did not help.

Bias generator
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - vbn stayed at 68 mV with en low.
     - With a foot switch the amplifier's pair still led the mirror current into vbn.
     - An enable header on the mirror supply instead of the foot.
   * - The replica sat 54 mV above vctrl at 0.38 V.
     - The grounded-source pair drew 100 µA at the top of the window and saturated the mirror.
     - A 10 kΩ source resistor as the amplifier's tail.
   * - A 3-sigma offset of the bias replicas moved the proportional gain by 40.15% at tt, against
       the 15% of replica_offset_gain (50.3 mV on the half-buffer's loads: g 0.363 and 0.175 against
       0.259, damping 1.67 and 1.25 against 1.47).
     - The pumps mirrored vbn, while the ring followed vtail through a half-buffer and tail buffer
       with no servo, so the loop's move of vctrl by about 45 mV moved every pump current by the
       offset's share. One device at a time at dc, the 1-sigma move was 12.6% at tt (nvd 7.5%, nbt
       6.6%, nvs 5.6%, nbl1 and nbl2 3.6% each, every other device under 1.2%). Open-loop copies of
       the half-buffer left 7 to 20 mV of tracking error over the window.
     - Attempt 4 is in the design, and the row is met (7.974, 7.282 and 8.484% at tt, ss and ff in
       the full CI on 35e53e7). The attempts:

       - Attempt 1, vbn from vtail through 80 kΩ and 1 pF: g_shift_pct 1.43 at tt, but the pump
         window opened at 0.352, 0.335 and 0.316 V at tt, ss and ff against 0.22 V. Not taken.
       - Attempt 2, vbn from vtail through 10 kΩ and 0.2 pF and a servo of about 50 nA holding vtail
         on vamp: 14.57, 13.99 and 15.53%, a miss at ff. Replaced.
       - Attempt 3, a four-stack diode of 136 fins, a 128-fin servo pair and the half-buffer at
         twice the replica: 8.11, 7.82 and 9.19%, seed shift -4.3, -1.6 and -3.4 mV. A 12-cycle kick
         pair at tt read -14% against the bench's -8.1%, which does not confirm it, because both
         trains drifted.
       - Attempt 4, the servo on a copy of the tail buffer (next note): 8.03, 6.80 and 8.56%, seed
         shift -1.49, -1.12 and 0.19 mV, pump window from 0.198, 0.194 and 0.212 V (Run log, Bias
         generator benches).
   * - On bias attempt 3, after the servo's start window closed, vtail lay 2.9 mV below its settled
       value at tt, so the ring ran 2.6% slow at 14 ns and 1.2% slow at 100 ns (2.8% and 0.8% slow
       at ff, 4.1% and 0.7% fast at ss). Benches that read their presets at 14 to 20 ns saw it (5 mV
       of vctrl in the tt preset of the kick trains).
     - The servo's current falls about 300 times at the window's end, so its mirror's gate rises
       about 0.2 V and that charge lands on cx, leaving vx about 14 mV high. The slow servo takes it
       out with a time constant of about 0.1 µs at tt.
     - Open (replica_offset). The ring is within 0.05% of its settled frequency from 10 ns at tt and
       ff. At ss it is 0.22% slow at 14 ns, 0.10% at 20 ns and within 0.05% from about 23 ns, and at
       the window's top (0.38 V) it is 0.21% slow at tt and 1.69% at ss at 14 ns. The attempts:

       - Attempt 1, a two-stage servo with a Miller capacitor: vtail fell 33 mV when the window
         closed. Not taken.
       - Attempt 2, the rf bypass during the window and a start current about 300 times the slow
         one: the offset above, and a start current 4 times larger or smaller left the same offset
         or did not settle. Replaced.
       - Attempt 3, in the design: a copy of the tail buffer on vtr, servoed onto vamp at a fixed 20
         µA (unity gain near 75 MHz at tt), sets the main sink nvx, and the rf bypass is 16-fin
         slvt. The residue above stays, because vtail approaches with the diode's time constant on
         C2 and at ss vbn lies 1.8 mV below vtail when the window closes. Dummies on the bypass
         switches did not move vbn's step, and a tie of vtail to vtr during the window overshot by
         21 mV at 8 ns.

       vbn taken from a second copy of the buffer would keep rf's current off vtail, but the pumps
       would then follow the copy's mismatch, which the fault pump_bias_from_replica shows to cost
       g.
   * - With the seed the model found no band for N = 12 at ff, and its bandwidth at ss was 12.1 MHz
       (13.9 MHz without mismatch) against 15 MHz (model bench, C1 at 7.5 pF, model).
     - The bias replicas' offset (above) moved the tuning curves by 35 to 38 mV at every corner and
       lowered g by 14 to 18%, so band 0 at ff still ran above 4.8 GHz at the top of the window
       (4.35 GHz without mismatch). At ss g is lower than at tt even without mismatch (0.197 against
       0.259).
     - Bias attempts 3 and 4. On the merged design with C1 at 7.5 pF the model read 16.2 to 17.9 MHz
       at ss, and in the full CI on 35e53e7 (C1 at 10 pF) every cold start locks and the least
       bandwidth is 15.22 MHz, at ss with the seed (model).

Charge pumps
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - est_cpi delivered 0.38 fC of extra DN charge per event (about 190 ps of static phase error,
       far beyond the trim).
     - At turn-off the charge on the source nodes of the 65-fin source-switched DN array kept
       flowing into vctrl.
     - The trim moved into the static NMOS reference, and the switched DN source is one small device
       (net +0.012 fC at tt).
   * - The trim range was -23% to +18% instead of about ±30%.
     - The DN segments shared one source switch, and the weak-inversion PMOS units saw its drop
       change with the code.
     - Trim in the NMOS reference, one switch fin a unit.
   * - DN was 20% low at the bottom of the window.
     - The PMOS diode ran at a higher current density than the ring load.
     - The diode is pmos_slvt at 80 nm at the ring load's density, so its gate follows vctrl.
   * - The pump bench's dc operating point failed at every point.
     - The source node between an off switch and an off current source has no dc path.
     - ``rshunt`` of 10 GΩ in the pump bench (0.05 nA of error at 0.5 V).
   * - With the ring's tails at 1.5 times the replica, the pump bench's I_D read 64.0 µA against the
       replica's 74.2 µA at vctrl = 0.30 V (tt).
     - The ring's tails work at a lower drain voltage than the replica tail, and vtail falls below
       vbn at the bottom of the window.
     - I_D is read from the replica tail's own drain current.
   * - At the window centre est_cpi's DN was 3.8% below its UP at trim 0 (tt), and est_cpp's UP was
       low by about as much.
     - The always-on switch of est_trimref's fixed part had its gate on vbn instead of vdd.
     - The switch is gated from vdd through a new vdd port of est_trimref (-0.5% at the centre).
   * - est_cpi's DN then still fell to 5.3% below its UP at vctrl = 0.22 V (tt).
     - pg sat up to 50 mV below vctrl, so the reference and the single 80 nm PMOS mirror worked at
       other drain voltages than the output.
     - A two-stacked DN mirror at 29:3, and a diode density that holds pg within 15 mV of vctrl
       (-0.8% to +0.3% over 0.22 to 0.38 V at every corner).
   * - With est_cpp driving vtail, the control window at tt was 0.263 to 0.599 V, and est_cpp's
       mismatch at trim 0 reached +23.5% at vctrl = 0.22 V.
     - The UP source copied a PMOS diode near vctrl and the DN sink copied vbn with its drain at
       vtail, so at 0.22 V both outputs worked about 0.2 V from their references' drains.
     - Both halves come from 48-unit references through PMOS diodes of equal density, the DN half
       through an NMOS diode near vbn and so near vtail (within 1% over 0.22 to 0.38 V, window from
       0.19 V, 0.21 V at ff).
   * - The trim moved est_cpp's DN-to-UP ratio from -24.4% to +43.9% (tt).
     - The trim set the UP source with 50 - t units, so the ratio went as 50/(50 - t).
     - The trimmed reference sets the DN sink, as in est_cpi, so both pumps step alike.
   * - With 50 units est_cpp's ratio rose by only 27.6% to 28.0% at code +15 (vctrl = 0.30 V).
     - At code +15 the reference's drain voltage falls, and the mirrors compress the ratio by about
       2%.
     - est_trimref's fixed part is 32 units, so 48 + t units step by 2.1% a code, and est_cpp's
       diodes are three-stacks of 96 fins (+29.9% to +30.6% and -32.4% to -32.9% at the window
       centre for both pumps).
   * - A three-stack DN mirror in est_cpi left a net -0.085 fC at a 40 ps overlap (0.30 V, tt),
       about 16 ps of static phase error.
     - The stack's inner nodes charge more slowly than a 40 ps pulse.
     - Two-stacks, as in the sinks (-0.007 fC).
   * - est_cpp's DN sink delivered 0.007 fC in a 40 ps pulse, where its current gives 0.53 fC (tt,
       window centre).
     - The DN switch's edges kicked the sink gates, which hung on the high-impedance NMOS diode
       node.
     - 10 kΩ and 50 fF between the diode and the sink gates, as on vbnf (0.74 fC).
   * - The pump bench's trim sweeps went into gmin stepping at every code and took 75 s each at tt.
     - Several bits flip at once between codes, and the source nodes of the units turned off float.
     - The sweep steps through a gray sequence, with the shunt at 1 GΩ for the code sweeps only (0.7
       nA at most). The bench takes under 1.5 min at tt.
   * - At zero skew 22.8 nA left C1 at tt (about 40 nA with the seed) and est_cpp left 0.386 fC of
       DN charge on vtail a cycle, so the trim sat at code 15 and the spur read about -31.6 dBc
       (Design review, R26 and R27).
     - est_cpi took UP from up and DN from dnb, est_cpp UP from upb and DN from dn, and est_pfd's
       NOR outputs outlasted its NAND complements by about 10 ps. The switches sat at the mirrors'
       sources, whose inner nodes recharged from the output after each pulse.
     - Matched outputs in est_pfd (Phase detector). Both halves of both pumps run all the time and
       are steered between the output and a dump node that a unity-gain buffer holds at the output's
       voltage. The pump bench prints each pump's net charge a period, driven by est_pfd.
   * - Attempt 1 of the steering, 4-fin nmos and 6-fin pmos pairs, left est_cpp -0.094 fC at zero
       skew at tt and -0.077 fC at ss (vctrl 0.30 V), and est_cpi -0.011 fC.
     - The 6-fin pmos pair dropped 92 mV, so both its devices were off around the crossing of upb
       and up, and the up half lost charge at its edges. 16-fin devices move several times the
       charge of est_cpi's 5 µA pulse at their edges.
     - est_cpp has 16-fin pairs, and est_cpi 4-fin nmos and 6-fin pmos pairs with gate-only dummies,
       so each of up, upb, dn and dnb sees 16 nmos and 16 pmos fins (-0.009 and -0.032 fC at tt).
       The other attempts:

       - Attempt 2, nmos pairs on every half: est_cpp +0.018 fC, but the window's low edge rose to
         0.249 V at tt and est_cpi read -0.044 fC. Not taken.
       - Attempt 3, 16-fin pairs in both pumps: est_cpp -0.025 fC, est_cpi -0.060 fC at tt.
   * - The pump bench's transient from est_pfd stopped with "Transient op failed, timestep too
       small" at ss, and at tt and ss when the dummies had their sources and drains on the dump.
     - The transient started from the last point of the trim sweeps, at the 1 GΩ shunt and with
       est_cpi's dn held on.
     - The transient runs right after the first one, before the trim sweeps, and the dummies hang on
       the rails.
   * - At ff the pump bench's trim sweep with up held on had no dc operating point, so every pump
       row read no value at ff.
     - With up held on, each pump's other half sends its whole current into the dump (up to 46 units
       in est_cpp at code +15), while the 5-transistor buffer could carry only its 16-unit tail. The
       dump fell up to 0.35 V from the output at tt.
     - An nmos output stage at the mirror's current density against a fixed pmos source (56 units in
       est_cpp, 10 in est_cpi) with 100 fF of Miller capacitance. Either half held on leaves the
       dump within 2.5 mV of the output over 0.22 to 0.38 V at tt and ff. The attempts:

       - Attempt 1, nmos_rvt clamps of 2 and 8 fins between dump and output: no change, taken out.
       - Attempt 2, a pmos second stage against a fixed nmos sink: the dump 13 to 77 mV off (tt).
       - Attempt 3, the stage above: every pump row holds at tt, ss and ff.
   * - With those buffers the trim sweep with up held on lost its operating point at ss (window
       centre 0.38 V, code 23 to 24), and the earlier circuit did the same from 0.42 V.
     - The default sparse solver fails to reach the next code's point from the last one, while a
       fresh operating point at that code converges.
     - The pump bench solves with KLU (sweeps at ss hold up to 0.42 V). Half steps with the changing
       bit ramped failed at the first step and took three times as long.
   * - est_cpp left -0.056 fC at zero skew at ff with the new buffers (-0.0625 fC before).
     - dn outlasted upb by 0.56 ps at ff, and est_cpp takes DN from dn and UP from upb.
     - dn's pull-down in est_pfd is 7 fins against up's 6 (dn less upb -0.32 ps at ff): est_cpp
       +0.005, +0.011 and -0.022 fC at tt, ss and ff.
   * - The seed rows judged both pumps' net charge at zero skew, where the loop with mismatch does
       not settle.
     - With mismatch the loop settles where est_cpi's net charge is zero, and est_cpp's charge at
       that skew sets the spur.
     - The charge deck adds events at ±5 ps. The seed row reads est_cpp's charge at the skew where
       est_cpi's is zero, interpolated between 0, ±5 and ±20 ps, and est_cpi's charge with the seed
       is judged only through the trim.
   * - After the matched pumps and the tracking bias were merged, the seed shifted the tuning curves
       by 18.3 mV at tt and 17.9 mV at ff (-1.5 and 0.2 mV in the bias's own runs), and est_cpp's
       charge at est_cpi's balance rose from +0.072, +0.100 and +0.032 fC to +0.173, +0.141 and
       +0.164 fC.
     - The seed's draws follow the order of device lines in the netlist, and the merge changed that
       order in est_cpi, est_cpp and est_bias, so every device drew another offset. The sizes had
       been judged on one set of draws.
     - Sizes are judged against the 3-sigma spread of the mismatch rule, not against one set of
       draws.
   * - With the loop's seed the trim settles above +7 and est_cpp leaves charge at est_cpi's balance
       (model_trim_high, loop_trim_high, pump_seed_cpp_net_charge). In the full CI on 35e53e7 the
       model's trim reaches 8 at ff (7 at tt, 6 at ss), the loop locks at 8, 9 and 12 at tt, ss and
       ff (2.8, 5.6 and 1.2 ps after trim), and est_cpp leaves +0.173, +0.141 and +0.164 fC.
     - With the seed est_cpi's DN current is 20% below its UP at ff (6.78 against 8.44 µA at dc),
       and the trim moves DN by 2% a code. Under the mismatch rule the DN-to-UP ratio spreads by
       18.8% at 1σ in est_cpi and 14.1% in est_cpp (vctrl 0.30 V, tt, 148 seeds of a Monte Carlo
       deck outside the benches), so the trim cannot null 3σ within -8 to +7. The rule gives every
       device 30 mV over the square root of its fins and ignores its length: est_cpi's 5-fin sink
       alone gives 17% and its 3-fin dn mirror 10%, est_cpp's 10-fin nmos diode 10%.
     - Open. The attempts:

       - Attempt 3, est_cpi's sink (16 × 40 fins), dn mirror (16 × 24) and diode (16 × 232) as
         sixteen-stacks, est_cpp's nmos diode and dn sink as eight-stacks: spread 5.3% and 8.8% at
         1σ (81 seeds), the model's trim at ff -2 without mismatch and -5 with the seed, the loop
         model's -6 at ff, est_cpp +0.147 fC at tt and +0.127 fC at ff (Run log, Pumps against the
         mismatch seed).
       - Attempt 3 with est_cpp back on its two-stacks: est_cpp +0.0066, +0.023 and -0.0487 fC at
         tt, ss and ff, met. Not landed, because the model bench's dc deck lost its trim sweep at ss
         (Loop bench, below).
       - Eight-stack units in est_trimref as well: spread 3.0% and 5.3% (100 seeds), but the pump
         bench lost its trim sweeps at ss and ff. Not taken.
       - Ties for est_trimref's switched-off units on attempt 3's cells: the dc deck held every
         code, but the seed's new draws put est_cpp at +0.196, +0.163 and +0.207 fC. Not landed (Run
         log, Ties for the trim's switched-off units).
       - The ties and the sixteen-stacks on 35e53e7 (branch wt-trim4): at ss trim -7 to -3, 16.06 to
         16.58 MHz and 0.485 dB, with est_cpp at +0.21 fC a cycle in the trains. At ff the seed's dc
         deck was lost, and tt was stopped before its rows. Not judged at every corner.
       - Attempt 4, the sixteen-stacks without the ties on the mended dc deck (branch wt-stacks16,
         61b7c28): est_cpp +0.0066, +0.023 and -0.0487 fC, met, but the new draws put the model's
         trim at -2 to 9, -3 to 15 and -2 to 8, the loop model's at 15, 15 and 14, and the bandwidth
         at N = 12 with the seed at 30.90 MHz at tt and 33.05 MHz at ff. Not landed (Run log,
         Sixteen-stacks with the mended dc deck).
   * - Eight-stacks of 4 fins a unit in est_trimref lost the pump bench's trim sweeps at ss and ff
       ("timestep too small" at codes 12.5 and 8.5).
     - Every unit that a code turns off leaves seven floating inner nodes.
     - est_trimref keeps its two-stack units.
   * - At 80 nm the sixteen-stacks carried about 3% less current than the two-stack units (x_i
       0.0657 against 0.0689 at tt).
     - A channel 16 times 80 nm long no longer gains from the short-channel effects of the 160 nm
       two-stack.
     - est_cpi's sink devices are 77 nm long (x_i 0.0682 at tt). The mirrors keep their ratios,
       because each stack mirrors a diode built the same way.
   * - est_cpp's nmos diode and dn sink as eight-stacks (8 × 40 and 8 × 140 fins) cut its spread
       from 14.1% to 8.8% at 1σ, but left -0.061 fC at zero skew at ff against ±0.05 fC.
     - Not found. The sink's gate and drain capacitance grew about sixteenfold, behind the 10 kΩ on
       ndf and at the steering node.
     - est_cpp keeps its two-stacks, and its spread stays open.

Phase detector
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The reset overlap was 90 ps at tt with the outputs taken from QN.
     - The kit flip-flop takes 65 ps from RESETN to QN and 58 ps from CLK to QN at tt.
     - The outputs are gated by the delayed reset (NOR and NAND): 41.6 ps.
   * - The pfd bench stopped with "timestep too small" at 7.99 ns.
     - The reference and feedback sources had breakpoints a rounding error apart.
     - Feedback edges 0.3 ps behind the reference source, with the skew measured at the pins.
   * - With the revised pump switches as loads, the shortest DN pulse reached 91% of the supply at
       ff (93.5% at tt, 94.8% at ss), with a 10-90% rise of 44 ps at ss.
     - dn drove the 35-fin sink switch of est_cpp through a NOR with 3-fin series pull-ups.
     - Pull-ups of 8 fins and pull-downs of 4 on dn, pull-downs of 6 and pull-ups of 4 on upb, and a
       2-fin first inverter in the reset delay: every output reaches the rail, with an overlap of
       42.4, 56.3 and 34.2 ps at tt, ss and ff.
   * - The kick bench gave DN 1.76 times the proportional gain of UP at tt (g_steady 0.330 against
       0.188), and 1.21 times with the seed.
     - At the 40 ps overlap est_cpp's DN half delivered 2.32 fC and its UP half 1.85 fC, and the
       bench enabled the pumps with the first train cycle, so the net -0.47 fC added to both signs
       against 1.69 and 1.76 fC from the 50 ps skew.
     - Four zero-skew cycles with the pumps on before the train put the overlap charge in the
       baseline: ratios 1.02 and 0.93 (seed). dn pull-downs of 11 fins, tried as well, gave 1.19 and
       0.82 and moved the loop's static error at tt from 15.2 to 19.3 ps, so they were not taken.
   * - At zero skew up outlasted dnb and dn outlasted upb by about 10 ps (6.4 and 8.0 ps at ss).
     - up and dn came from NOR gates with series pull-ups and upb and dnb from NAND gates with
       series pull-downs, each sized for another switch.
     - Each side makes one pulse in a NOR and splits it into a true and complement pair held
       together by a cross-coupled pair, driving up and upb (dn and dnb) from equal inverters. The
       pfd bench holds each pair within 2 ps.
   * - With 4-fin nmos and 3-fin pmos output inverters, dnb outlasted up by 2.3 ps at ss.
     - The output inverters rose more slowly than they fell into the switch gates.
     - 6-fin nmos and 5-fin pmos output inverters (-0.24 and +0.51 ps at tt, -0.81 and +0.34 ps at
       ss, -0.01 and +0.56 ps at ff).
   * - Near zero skew the detector's gain is 25 to 40% above its gain at ±50 ps (at ±5 ps 32% at tt,
       40% at ss, 29% at ff), and 17 to 30% above at ±10 ps.
     - Past a few ps of skew the late side's pulse is 1.5 to 2.5 ps shorter than at zero skew. The
       cause inside the detector was not found.
     - Not attempted, and no row holds it. The pfd bench prints the width difference at 0, ±5, ±10,
       ±20 and ±50 ps and the figure gain_near_lock_pct.

Dividers
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - est_div2 did not divide, both outputs equal.
     - The latch pair is exactly symmetric and the simulation sat at the balanced point.
     - A 200 kΩ leak on one master node gives a few mV of offset.
   * - est_div2 followed its input (ratio 1) from 3 to 6 GHz.
     - The hold pair's loop gain was near one, so the latches lost state at each handover.
     - Hold pair three times the input pair.
   * - est_div2 self-oscillated at low input frequency.
     - Diode loads or a collapsed swing left too little hold gain during the slow clock crossing.
     - Triode loads only, and clock devices sized to the ring's I_D window.
   * - est_div2 self-oscillated at 3 GHz with vbn about 0.36 V.
     - The clock devices were sized for vbn of 0.40 to 0.47 V, above the ring's window.
     - Resized from the oscillator's bias figures and checked over 33 to 127 µA of I_D.
   * - The dc operating point of est_div678 failed with a static clock.
     - The dynamic TSPC nodes float at dc.
     - Benches start with est_d2c in front (clock at its trip point), or from a stored state.

Phase-error monitor
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Every captured code read 0.
     - A transmission gate into a weakly kept latch gave too short a window, and the latch pulled
       the arbiter's low output up to 0.25 V.
     - The capture cell is written by two-stack pull-downs driven from the arbiter outputs, so the
       arbiters see gate loads only.
   * - The arbiters would lose their state before the falling-edge capture.
     - With an odd divide ratio fb falls before the reference does.
     - Hold latches on both line inputs, released by a delayed copy of the reference after capture.
   * - tau read 17.3 ps at ss with the wire load doubled.
     - Line inverters of one fin are slowed by the doubled wire.
     - Line inverters of two fins: 10.4 ps at ss, 64 ps for ten steps at ff.
   * - The monitor bench read a step of 16.0 ps at ss (seed 6 of 8) against 15 ps, with tau at 10.4
       ps.
     - The arbiters' offsets: on seed 6, offsets on the line steps alone gave code steps of 10 to 12
       ps and on the arbiters alone up to 18 ps. Arbiters of one fin raced against r0 and f0, which
       rose in 10.4 ps with eleven arbiters on each. SLVT arbiters or 2-fin input NMOS did not help.
     - Arbiters of two fins, line inverters of three (tau 9.6 ps at ss, ten steps 61 ps at ff) and
       hold latch outputs of twelve (r0 rises in 8.8 ps). Seeds 1, 2 and 6 then read 12 ps.

Monitor bench
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The same seed gave other offsets on every run, with the sign-off header every seed gave the
       same offsets, and the same loop seed gave a device different offsets in the kick and loop
       decks.
     - ngspice 45 draws ``agauss`` from the first ``.option seed`` it reads, in the order of the
       instances. ``set rndseed`` seeds only the control language, and without ``.option seed`` the
       draws follow the process id. The header carries ``.option seed=1``.
     - The monitor bench takes the seed option out of its copy of the header, each deck names its
       own ``.option seed``, and the bench stops when two seeds draw the same offset on a reference
       device. The loop decks take ``.option seed`` from the header and place the blocks in the
       top's order.
   * - Kit cell transistors kept a zero offset when ``delvtrand`` was appended to their lines.
     - The kit netlists end each transistor line with ``$x=`` and ``$y=`` annotations, and ngspice
       drops what follows them.
     - ``benches/mismatch.awk`` removes the annotations before it adds the offset, for every bench.
   * - The operating point failed with mismatch (gmin and source stepping, then "timestep too
       small").
     - Not found. The same deck without offsets converges by source stepping.
     - Every run starts with ``uic`` and one period at zero skew before the sweep.
   * - With a maximum step of 10 ps or more every run stopped with "timestep too small" at the first
       reference edge, and at 5 ps the thresholds six steps from the centre moved by 2 ps against a
       1 ps step.
     - The stop was not found (it also came with an ideal reference and with Gear integration). The
       timing error of each line step adds up along the line.
     - A maximum step of 2 ps, which puts the thresholds where a 1 ps step does, within 1 ps of a
       0.5 ps step.
   * - After the refinement was written into the feedback source of a paused run, the resumed run
       stepped over the new corners (a small test deck).
     - A PWL source sets its next breakpoint only when the time passes one of its own corners, and
       none after its last. ``source`` of a command file loaded an empty circuit.
     - The corners are loaded as a vector from a raw file and set by ``alter``, and the first
       feedback source holds a corner after the pause and one at the end.
   * - Attempt 1 of the refinement at ss, seed 1, put thresholds up to 2.4 ps from the 2 ps sweep's
       (-58.2 against -55.8 ps).
     - The midpoints were taken from the skews at the pins and the driver offset added again, so
       every refined period ran 0.8 ps low. The first refined period also followed the extra period
       at +66 ps, and the code leans towards the previous period's skew.
     - Attempt 2 takes the midpoints between the source skews and puts the extra period below the
       ramp (-64 ps). The 12 thresholds then match the 2 ps sweep's within 0.01 ps.

Loop bench
----------

The model bench is the same script as the loop bench, and the kick trains now run inside it, so
their notes are here too.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The whole deck had no dc operating point (singular matrix at flip-flop and pump source
       nodes).
     - Floating dynamic and switched nodes, with kit flip-flops and TSPC stages in one deck.
     - The deck starts from zero once with ``uic``, and every later run from the node voltages the
       run before ended with (``wrnodev``).
   * - In the first preset vbp sat 46 mV above vctrl once left free, and the ring ran 8% slower than
       the preset had measured.
     - The preset forced vbp to vctrl, but the seed offsets the half-buffer replica.
     - The preset forces vctrl only and leaves vbp to the bias generator.
   * - With the proportional pump at 0.49 of I_D the error fell by only 8 ps a cycle after the 100
       ps step, where the behavioural loop fell by 40% a cycle.
     - The constants came from the ring's gain against vctrl (-34.6 GHz/V), but the pump moves vbp
       alone, which gains only -10.9 GHz/V.
     - The behavioural ring takes the two gains apart, and the pump carries 1.48 of I_D.
   * - With the larger pump the divider counted 15, then 13, a few cycles after the step.
     - The sink switch edges coupled through the 105-fin sink's gate into vbn, which also biases the
       divide-by-2.
     - The sink gates of both pumps sit behind 10 kΩ and 200 fF of their own.
   * - With 200 fF there, vbn took over 10 ns to rise at ss, and the preset measured an unsettled
       ring.
     - The bias amplifier runs on about 10 µA and slews about 1 pF of gates on vbn.
     - 50 fF behind the 10 kΩ (a 320 MHz corner) and a 20 ns warm-up.
   * - The whole deck stopped at tt with "timestep too small" in a preset run and 38 ns into the
       closed loop.
     - The kit flip-flops in reset and the off stacks of kit gates leave floating nodes, which 10 GΩ
       did not hold.
     - 100 MΩ from every node to ground (7 nA at most). The shunts were later taken out, and the
       settling deck starts from a dc operating point (Design review, R19).
   * - At ff the whole deck stops with "timestep too small" 2 to 3 ns into the warm-up at a 4 ps
       step, at the reference buffer's input stage. A preset point at 3 ps or 2.5 ps stopped the
       same way at node en between 0.85 and 3.3 ns.
     - Not found. It also stops without mismatch, without KLU, with a ramped supply, with Gear
       integration, with a 50 Ω reference, with other buffer cells, without the monitor, with 100 fF
       on en and with the inputs driven through 1 Ω.
     - Decks at ff run at a 2 ps step.
   * - The first whole loop did not hold lock at tt: the error fell from 100 ps at about 2 ps/ns and
       swung through -80 ps and back within 170 ns.
     - The preset ran the ring 0.53% slow (a 13 ps lag every cycle), and with the seed every DN
       pulse sped the ring up (Oscillator core). After the step the first cycle corrected by about
       12 ps and each later one by about 1 ps.
     - The preset and the proportional path were redone (next note and Oscillator core).
   * - The preset read 6.398 GHz for a ring that settled at 6.366 GHz.
     - It measured 3 to 6 ns into runs that restart from a written state, while the bias still
       recovered.
     - Every point runs 20 ns from zero and counts only when its last 3 ns match the 3 ns before
       within 0.05%. The transistor run measures its own frequency before release and stops the
       bench above 0.05%.
   * - The settling deck stalled with "timestep too small" 14 ps after a start from zero, and at the
       first pump pulse when its step could grow to 10 ps.
     - The kit flip-flops held in reset, and a long step meeting the first pulse edge.
     - The settling deck starts from a dc operating point, which it has without the ring and the
       dividers, and keeps a 3 ps step.
   * - At ff the settling deck had no dc operating point, so the loop bench stopped after its
       preset.
     - Not found. .nodeset on vtail, vbp, vbn and the enable did not help, nor inverters in place of
       the monitor's input gate loads.
     - At ff the deck starts with uic from the preset's vtail, vbn and vbp, and the loop locks.
   * - The kick bench stopped at ss because its band probe in band 7 drifted by 0.05% between 14 to
       17 ns and 17 to 20 ns.
     - The band probes were held to the preset points' 0.05%, although they only choose a band.
     - Band probes may drift by 0.5%.
   * - The damping estimate at ff was 1.00 without mismatch and 0.95 with the seed, against 1.1
       (kick bench, C1 at 5 pF).
     - h at ff was 0.0185 against 0.0083 at tt, for nearly the same g. est_cpi keeps its share of
       the replica current, which is 1.78 times larger at ff, and with C1 20% smaller and band 0's
       slope that gives 2.27 against the trains' 2.22.
     - C1 at 7.5 pF: damping 1.78 and 1.63 at tt, 1.93 and 1.74 at ss, 1.18 and 1.13 at ff, and
       every kick row holds. C1 is 10 pF now (bandwidth_high, below).
   * - model_agreement missed while the loop locked, over four attempts of the comparison.
     - The second-order fit ends at its bound of ζ = 50 where the run does not overshoot, the fit of
       g, h and d does not separate them over ten cycles, and the transistor run started at the
       preset's vctrl, 0.29, 0.53 and 0.19 mV away from the model's lock at tt, ss and ff.
     - The comparison of Design review R31: each run against an unstepped twin, normalised to the
       step, by crossing times, the largest difference and the first correction. The full CI on
       35e53e7 reads 12.30, 15.94 and 9.63%. The attempts:

       - Attempt 1, the model without a leak: 8003% at tt, and the model trimmed to -4 (20.5 ps)
         because about 40 nA leaves C1 at zero skew. The leak is fitted since.
       - Attempt 2: 92.4% at tt, 798% at ss with locked 0 (fitted g -0.06), 56.8% at ff. d is since
         taken from the release.
       - Attempt 3: 2450%, 258% and 101% at tt, ss and ff, with the transistor run's g 11 to 30%
         below the model's.
       - Attempt 4, the transistor run from the model's vctrl: 2450% at tt, 9.2% at ss (met) and
         31.6% at ff.
   * - The settling run's step was 90 ps, not 100 ps, and the transistor run's 100.5 ps was right
       only by chance.
     - delay_ref counts from the source's mid-level crossing, 10 ps after the pulse starts, and the
       transistor run's feedback edge came about 10 ps late as well.
     - The pulse starts 10 ps early, and both runs print their first error. The settling run's step
       reads 100.0 ps at every corner and the transistor run's 105 to 111 ps.
   * - In attempt 4 the transistor run at ff counted 17 clocks in one reference cycle and read
       locked 0, although its error fell from 118 to 6.5 ps.
     - The count ran between reference edges, and a 118 ps step moved the ring by 0.72 of a clock
       over the ten cycles.
     - The transistor run counts between feedback edges: 16 in every cycle at every corner.
   * - The first loop bench with the held transistor run stopped at tt, because its settling twin
       stayed within 2 ps of its static error only from 45 cycles after the release.
     - The twin's error rose to +7.5 ps within ten cycles and then fell by about 0.2 ps a cycle, as
       the integral path slowly took out the model's small error in vctrl.
     - The hold is counted to the first 16 cycles within 2 ps of their own mean (4 cycles after the
       release on the same waves).
   * - The next run at tt stopped after its transistor run, whose 16 cycles from 8 after the release
       strayed 2.06 ps from their mean.
     - Pass 1 predicts the feedback edge only to the decks' 0.05%, so the transistor run met its
       first edge at +7.1 ps instead of -3.2 ps and then drifted by 0.2 to 0.3 ps a cycle.
     - The transistor run finds its own first 16 cycles in lock within 32 cycles of its release.
   * - The model bench's dc deck of the bias generator and pumps lost its trim sweep: on the steered
       pumps at ff at code 16 (and with KLU at code 4 with the seed at tt), on the rvt tail diode of
       314 fins at ff at code 8.5 (and 24.5 with KLU).
     - The dc solver, not the circuit. On the steered pumps a transient through the same codes
       stalls at the same bit changes, and the pump bench's sweeps hold with KLU. At 316 fins the
       rvt deck holds at every corner with and without the seed.
     - The trim ratios come from the sweep with the dn halves on less the idle current, and a dc
       deck that stalls runs once more with KLU. The rvt attempt used 316 fins.
   * - The loop bench at tt stopped at its release check on the matched pumps and the servoed bias,
       with the ring 0.051% below the preset against a 0.05% limit.
     - Starting from zero, the bias and the dump buffers kick vctrl on C1 by 0.116 mV within 2 ns,
       which the forced presets do not see.
     - Pass 1 shows the kick before its release, and the transistor run starts that much below the
       model's vctrl (``start_kick_mv``).
   * - The model's bandwidth at ff missed 25 MHz on the matched pumps and the tracking bias: 24.3 to
       27.6 MHz with C1 at 7.5 pF, against 16.2 to 17.9 at ss and 22.5 to 23.8 at tt
       (bandwidth_high). The full CI on 35e53e7 reads 26.24 MHz at ff (model, C1 at 10 pF).
     - The bandwidth follows g almost alone. g at ss is 0.72 of tt's and at ff 0.99, so the
       bandwidth spreads by 1.71 from ss to ff with the seed and by 1.69 from ss with the seed to ff
       without it, against the 1.67 of 15 to 25 MHz. I_p·R follows the reference within 6% (30.6,
       31.9 and 32.4 mV at tt, ss and ff), but g over I_p·R at ss is 0.69 of tt's, because the
       ring's gain against vtail as a share of its frequency falls there. C1 and x_p alone leave a
       spread of 1.64 to 1.67 for C1 from 10 to 20 pF (closed form of the sampled loop).
     - Open. The attempts:

       - Attempt 1, C1 at 10 pF: 1.24 dB at ff, 16.1 MHz at ss and still 26.4 MHz at ff (model on
         the fitted files). Landed. x_p 6% lower gave 24.9 and 15.0 MHz, no margin, not taken.
       - Attempt 2, the tail diode and its copy in rvt at 330 fins: I_p·R 30.8, 31.5 and 29.1 mV,
         and g at ff 0.258 against 0.297, so ss was projected below 15 MHz. Stopped.
       - Attempt 3, rvt at 316 fins: I_p·R 32.9 mV at ss and 30.3 mV at ff, g 0.227 at ss and 0.272
         at ff. The benches were stopped before the bandwidth, and tt was not run. Not landed (Run
         log, Tail diode in rvt).
   * - On est_cpi's sixteen-stacks the model bench's dc deck lost its trim sweep at ss without
       mismatch (code 20.5 with the default solver and 16.5 with KLU at 0.28381 V, 4.5 at 0.29 V).
       With the seed's draws of the ties' netlist, the units without ties lost it at tt, ss and ff.
     - Every code that turns off a unit of est_trimref leaves its source and inner node floating,
       held by leakage and the 1 GΩ shunt only, so the plain Newton step fails at 7 to 11 of the 32
       codes and gmin stepping must hold them. With the two-stacks it always did.
     - Not landed, so est_cpi keeps its two-stacks. The attempts:

       - A sweep started again at code 16.5, or every code solved afresh: each lost another point.
       - 10 MΩ from each unit's source node to vss: held, but moved the trim ratios by up to 0.38%.
       - The unit switches on the drain side: held at 0.28381 V with gmin stepping at more codes.
       - Ties of two one-fin slvt pmos a unit to pg, on while the unit is off: every code held at
         tt, ss and ff with and without the seed, the trim ratios within 0.082%, but the seed's
         draws moved (Charge pumps).
   * - With the ties the dc deck at ff with the seed lost its trim sweep at code 24.5 (2.5 with
       KLU). Without them, at 500 iterations a point, about one sweep in ten was lost over vctrl
       0.22 to 0.38 V at ss and ff.
     - The deck drove the enable through 1 kΩ and held vtail through 1 mΩ, and 1000 S beside devices
       of microsiemens leaves the Newton step badly conditioned.
     - On the branch wt-stacks16 the deck drives the enable directly, holds vtail through 1 Ω and
       allows 500 iterations a point: all 54 sweeps held, the pump currents within 0.12%. The mended
       deck is not on main, because it moves main's figures by up to 0.12% and needs a CI of its
       own.

Sign-off run
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Under ``signoff sim`` the monitor bench waited for a free core forever with five ngspice runs
       on the machine, and the first model bench with the wait started no run.
     - signoff sets ``OMP_NUM_THREADS=1`` for a bench, and ``nproc`` obeys it, so the library
       counted one core.
     - The bench library counts the cores with ``nproc --all``.
   * - In the full CI on c1f61d7 the replica bench timed out at two corners, so the fault
       pump_bias_from_replica found no figure.
     - Every bench waited before each ngspice run until fewer than eight ran, and the model and loop
       benches kept the cores full for most of an hour.
     - A bench with none of its own runs going starts one at once. The replica bench's limit is 45
       minutes.
   * - In the full CI on 3b2eb78 the model bench at ff timed out at 60 minutes and the loop bench at
       ff at 120 minutes.
     - Every bench now started at once, so the replica, tuning and monitor benches shared the cores
       from the start (the seed preset at ff alone took 1424 s).
     - The limits are 90 minutes for the model bench and 150 for the loop bench.
   * - CI on 086bcaf did not finish within 7200 s.
     - The model and loop benches simulated the seed's decks twice at every corner, the transistor
       run lasted 170 ns for a hold window that ended near cycle 29, and the loop bench at ff waited
       behind the monitor, replica and tuning benches.
     - The two benches share a deck simulated once at a corner, the transistor run steps after its
       first hold window (97 ns at tt), the core and transistor transients use KLU, and the monitor,
       replica and tuning benches run at niceness 10 and wait only on runs at their own priority or
       higher. The first CI with niceness alone still counted every run, so the monitor's runs held
       the loop bench at ff for 13 minutes, and it was stopped.
   * - The full CI on 9e5765d took 138 minutes, 86 in the specification rows and 50 in the faults.
     - signoff reruns a faulted row's bench at every corner in turn, which for
       cpp_up_source_at_unit_count is the model bench, and the replica fault ran two points at a
       time. The loop bench at ff started 7 minutes late, after the osc benches.
     - The replica bench runs as many points at once as there are cores, the loop and model benches
       are listed first, and the preset search runs the band's three points side by side. The
       model-row fault was planted at release only for the full CI on 35e53e7, which took 62
       minutes. With it planted again, the full CI on 116b1ae took 64 minutes.

Crossing corners
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - At ss_cold (ss, 0.665 V, 0 °C) the osc deck lost band 0 at every vctrl and band 7 at 0.22 and
       0.26 V, each with "timestep too small" at node ``en``.
     - The dc point of the bias and ring in the upper current range needs more than ngspice's
       default 100 Newton iterations there (band 6 at 0.30 V failed at 300).
     - The osc deck sets ``itl1=1000``, and every row of the deck was met at both wire loads.
   * - At ss_cold the capture deck had no dc point.
     - The monitor's dynamic capture nodes have almost no leakage at 0 °C, so the dc matrix is close
       to singular (it converges from 10 °C up).
     - The capture deck starts with ``uic``, reads nothing in its first reference cycle and measures
       the tap delays on the edges of cycle 1 by time.
   * - At ss_cold the osc deck on the servoed bias and the pfd deck on the matched detector find no
       operating point at the drawn wire load and print no figures (crossing_ss_cold).
     - Not pinned down for the osc deck, whose nodesets for the bias's new nodes were set at tt. The
       detector of 69b27e0, before the matched outputs, converges in the pfd deck, so the
       cross-coupled output pairs are the likely cause there.
     - Open. The other three crossings meet every osc, pump and pfd row. The attempts:

       - osc deck: not mended. With doubled wires it runs and meets its rows (1.07 to 8.24 GHz,
         69.4%).
       - pfd deck: gmin and source stepping fail at the start, with KLU as well.
