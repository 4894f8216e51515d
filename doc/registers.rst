Control logic
=============

est_ctrl (``rtl/est_ctrl.sv``) starts the loop, picks the ring's band, declares lock, watches for
loss of lock and trims the pumps. It is clocked by the reference (ref_clk, 400 MHz). A feedback
edge counter runs on the divided clock (fb_clk), and the rest of the logic reads it only through
synchronisers. rst_n is asynchronous and active low, and its release is synchronised to ref_clk,
so register writes are accepted from the third rising reference edge after rst_n rises.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - direction
     - function
   * - ref_clk
     - in
     - reference clock, 400 MHz
   * - fb_clk
     - in
     - divided clock; may be stopped or far off frequency
   * - rst_n
     - in
     - asynchronous reset, active low
   * - mon[19:0]
     - in
     - monitor arbiters as captured on the falling reference edge; the code is the count of ones
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register write port, sampled on the rising reference edge
   * - reg_rdata[7:0]
     - out
     - register read port, registered
   * - nsel[1:0]
     - out
     - divider ratio to s1 s0: 00 for N = 12, 01 for 14, 10 for 16
   * - band[2:0]
     - out
     - ring band, 0 slowest, about 10% a band
   * - trim[4:0]
     - out
     - DN current trim of both pumps, two's complement, 2% a step
   * - bias_en
     - out
     - bias generator enable
   * - vctrl_hold
     - out
     - holds vctrl at the centre of the control window
   * - pump_en
     - out
     - phase detector enable; low holds both pumps off
   * - locked, trimmed, lol, no_band, fail
     - out
     - status flags, also in the status register

Sequence
--------

After reset, after every restart and when the logic is enabled, the sequence runs from step 1.

1. bias_en is asserted, vctrl is held and the phase detector is held in reset for 64 reference
   cycles (0.16 µs), so that the bias settles and neither pump acts during the search.
2. The band is searched by successive approximation. The first trial is band 4, the second band 6
   when the first count was below 64 and band 2 otherwise, and the third goes one band up or down
   by the same rule. A fourth trial is made on the neighbour of the third trial's band that its
   count points to (band 6 when band 7 still counts low). Each trial lets the ring settle for 8
   cycles and counts feedback edges over 64 cycles. Of the four trials, the band whose count is
   nearest 64 is kept, and a tie goes to the lower band.
3. vctrl_hold falls and pump_en rises on the same reference edge.
4. Lock is declared when the loop is stationary over one counting window of 64 cycles: the
   feedback count is 64 ± 1, the monitor code stays between 1 and 19, and no code in the window is
   more than one step from the window's mean. Windows follow each other from the release on. If
   lock is not declared within 512 cycles of the release, the attempt has timed out.
5. Once locked, the trim runs (see below) and loss of lock is watched.

With a band override set, step 2 is skipped and the written band is released in step 3.

The search and release take about 0.94 µs after reset (64 cycles of bias and four trials of about
78 cycles each). Each counting window is followed by a few cycles in which the count is handed
over from the feedback clock (see below).

Timeouts and restarts
---------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - event
     - action
   * - acquisition times out in band 1 to 6, or in an end band that is not beyond the target
     - restart from step 1; the attempt is counted
   * - acquisition times out in band 0 with the last count above 65, or with the code at 0 or 20
       for the whole last window
     - no_band is asserted and the sequence stops there, pumps on, without restart
   * - acquisition times out in band 7 with the last count below 63, or with the code at 20 or 0
       for the whole last window
     - no_band is asserted and the sequence stops there, pumps on, without restart
   * - the code sits at 0 or 20 for 8 consecutive cycles while locked
     - lol is asserted and the sequence restarts from step 1; the attempt is counted
   * - the third counted attempt in a row without lock
     - fail is asserted and the sequence stops with the pumps off and vctrl held
   * - a valid write of the ratio, any write of the band register, or enable written from 0 to 1
     - restart from step 1; the attempt count and the no_band and fail flags are cleared

The code test for no_band is there because the proportional path alone can pull the ring by up to
about 30% when vctrl is railed, so an end band just short of the target can hold the count near
64 with the feedback a large fraction of a cycle early (band 0) or late (band 7). A target that is
reachable only near the edge of an end band's control window locks before the timeout and raises
no flag.

A lock clears the attempt count. lol stays asserted after the restart until a 1 is written to its
status bit. locked and trimmed fall on every restart. The trim code is kept across restarts, so
the trim resumes from it after the next lock.

Trim
----

The trim reduces the static phase error about the boundary between the monitor's two centre codes,
where zero skew lies (10 for a small early feedback, 11 for a small late one), within its reach of
-16 to +15 codes. On every locked cycle it adds the code minus 10.5 to a sum. When the sum reaches
+64 (a code of 11 held for 128 cycles) the feedback is late, so the DN current is too large and trim
steps down by one. When the sum reaches -64 trim steps up by one. The sum restarts from zero after
each step. Near the boundary, where the code dithers between 10 and 11, a step takes at least 128
cycles (0.32 µs), which is long against the loop's settling at its 15 to 25 MHz bandwidth, so each
step is judged on a settled phase. Far from the boundary the steps come faster, down to one every 7
cycles.

When the step direction has reversed twice, trimmed is asserted and the trim stops. The trim also
stops after 256 steps without trimmed being asserted. Where the pumps' mismatch exceeds the trim's
reach, the trim saturates at -16 or +15 and part of the static phase error remains (Design review,
Review of the matched pumps and the tracking bias, R34). The trim override stops the trim, and
trimmed keeps its value until the next restart.

Feedback counter
----------------

The counting window is opened and closed by a ref_clk flop, passed to fb_clk through two flops. The
counter counts the fb_clk edges at which the synchronised window is high, and it saturates at 255.
The synchronised window is returned to ref_clk through two more flops. The count is read only after
that acknowledge has risen during the window and fallen again after it, so the count is stable when
it is read. When the acknowledge does not rise during the window, or does not fall within 32 cycles
of its close, the count reads 0. A stopped feedback clock therefore counts 0, and so does one below
about a tenth of the reference. The fb_clk flops take rst_n without synchronisation, because a
stopped fb_clk would never release a synchronised reset, and their inputs are low at release.

Registers
---------

Reads are registered, so reg_rdata shows the register addressed at the previous rising edge.
Unlisted bits read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 9 10 9 9 9 54

   * - address
     - name
     - bits
     - access
     - reset
     - function
   * - 0
     - CTRL
     - 0
     - rw
     - 1
     - enable. Writing 0 deasserts bias_en, holds vctrl, stops the sequence and clears the flags
       other than lol. Writing 1 while disabled starts the sequence from step 1.
   * - 1
     - RATIO
     - 1:0
     - rw
     - 10
     - divider ratio (nsel): 00 for N = 12, 01 for 14, 10 for 16. A valid write restarts the
       sequence, even with an unchanged value. A write of 11 is ignored and leaves the ratio and
       the loop as they were.
   * - 2
     - BAND
     - 7
     - rw
     - 0
     - band override. When set, the band written in bits 2:0 replaces the search's choice. The
       band must place the target near the centre of the control window, because the divider
       chain stops dividing in its upper part.
   * -
     -
     - 2:0
     - rw
     - 4
     - band. A write sets the override band, and reads return the band in use. Every write to
       this register restarts the sequence.
   * - 3
     - TRIM
     - 7
     - rw
     - 0
     - trim override. When set, the trim loop does not run.
   * -
     -
     - 4:0
     - rw
     - 0
     - trim, two's complement. A write loads the trim in use, without a restart. Reads return
       the trim in use.
   * - 4
     - STATUS
     - 0
     - r
     - 0
     - locked
   * -
     -
     - 1
     - r
     - 0
     - trimmed
   * -
     -
     - 2
     - r, w1c
     - 0
     - lol. Writing 1 clears it.
   * -
     -
     - 3
     - r
     - 0
     - no_band
   * -
     -
     - 4
     - r
     - 0
     - fail
   * -
     -
     - 6:5
     - r
     - 0
     - attempts counted since the last lock or restarting write
   * - 5
     - COUNT
     - 7:0
     - r
     - 0
     - last feedback count over 64 cycles, from the search or the lock windows
   * - 6
     - CODE
     - 7:0
     - r
     - 84
     - mean monitor code over the last 64 cycles, in eighths of a step (84 is 10.5)
   * - 7
     -
     -
     -
     -
     - unused. Reads 0, and writes are ignored.

Verification
------------

``make test-logic`` runs a directed testbench in Icarus around a small behavioural loop (a
divided clock whose frequency follows the band and an integrated vctrl, an ideal phase detector
with a proportional kick, mismatched pumps and a monitor code from the skew). It covers a cold
start at each N, no band at either end (with the count beyond the target and with the count held
near 64), a target reachable only near the edge of band 0 and of band 7, a write of N from 16 to
12 while locked, a dead pump, a stopped feedback clock (low and high), reset during the search,
writes of the unused ratio code and of address 7, and a forced loss of lock. It prints each case
and ``failures = N``, and exits non-zero on any failed check.

The logic bench (``signoff sim signoff/estlock.toml logic --corner tt``, or ``benches/logic/run``
with ``SIGNOFF_DIR`` set) closes est_ctrl, compiled by Verilator, around the loop model
(``doc/model.rst``) and runs one ``estmodel coldstart`` a case. The parameter sets in
``tests/cases/logic`` are written by hand from the documents' figures at tt, ss and ff (typical,
slow and fast), with the proportional pump on vtail, until the model bench fits them. The bench
builds the model from the tree's own RTL first, so a changed est_ctrl is always the one simulated.
It prints one line a case, ``failures`` (the failed checks over all cases) and
``no_band_flagged`` (1 when every no-band case raises no_band). It exits with an error only when it
cannot run: a missing tool or parameter set, or a failed build. A case whose run fails counts as a
failed check.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - case
     - set, N
     - checks
   * - cold_{typical,slow,fast}_n{12,14,16}
     - each set, each N
     - locked and then trimmed within 3 µs of reset, N as asked, one release, no restart and no
       other flag
   * - no_band_slow_end, no_band_fast_end
     - every band 1.6 times faster (N = 12), or half as fast (N = 16)
     - no_band in band 0 or band 7, never locked, no fail, one release and no restart within 8 µs
   * - no_band_slow_end_held, no_band_fast_end_held
     - 1.35 times faster (N = 12), or 0.55 times as fast (N = 16)
     - the same, with the end band near enough that the proportional path can hold the count
   * - edge_of_band_0
     - target within the last 5% of band 0's window (N = 12)
     - locked within 3 µs in band 0, no flag (design review, R18)
   * - cpi_up_{plus,minus}_{15,28}
     - fast, integral UP ±15% and ±28% off its DN (N = 16)
     - locked within 3 µs, trimmed, static phase error within ±20 ps, no other flag (R1)
   * - band_centre_1p08
     - target 1.08 times band 4's centre and 0.967 times band 5's (N = 16)
     - band 5, the nearest, is kept (R5)
   * - ratio_16_to_12
     - typical, N = 12 written at 3 µs
     - a restart, locked again within 3 µs of the write at N = 12 in the nearest band, no flag (R6)
   * - slow_acquisition
     - fast with C1 doubled (N = 12)
     - at least 8 cycles at an end code before lock, yet no lol, one release, locked within 3 µs
   * - dead_pumps
     - typical, no pump current
     - fail after three releases and three restarts, pumps off and vctrl held at the end
   * - reset_in_search
     - typical, reset at 0.5 µs
     - the reset falls past the first trial; locked and trimmed within 3 µs of its release
   * - dead_feedback
     - typical, divider stopped
     - fail or no_band, never locked
   * - unused_writes
     - typical, ratio 11 at 3.2 µs, address 7 at 3.4 µs
     - every cycle and every figure as in cold_typical_n16

In the two held no-band cases the proportional path holds the end band at a count of 64 with the
feedback more than half a reference period early (band 0) or late (band 7), so the monitor pairs
it with the other reference edge and its code sits at the opposite end. The no-band test therefore
takes a code held at either end for a whole window, in an end band, as beyond the target.

The reset bench (``signoff sim signoff/estlock.toml reset --corner tt``) drives every input
unknown or random before and during reset, releases reset with the clocks running in four rounds
(feedback at the reference frequency with a steady code, a wandering feedback frequency with
random writes, a stopped feedback clock, and a fast feedback clock with random writes), and
reads every output bit on each of 3000 cycles after each release. It prints unknown_outputs, the
number of output bits that were ever unknown or undriven, and checked_bits, the bits read.
