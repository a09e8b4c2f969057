Design review
=============

The plan was reviewed before design work by readers who had no part in it,
each working concrete cases by hand. A second reading of the plan and the
specification later found three more cases (S1 to S3). Each finding below
names the fix and the test or run that covers it. A covering run that is
not built yet is on the pending list, signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - DC current in the input resistors. With the pins at 0 V and the
       summing nodes near vcm/3, a bare inref gave about +60 mV equivalent,
       beyond the DAC, and resistor mismatch about 9 mV sigma.
     - blocks function and offset
     - pg_s2d is a differential-difference stage. in and inref drive gates,
       the feedback resistors sit between the outputs, and the test charge
       enters through matched MIM capacitors.
     - channel no-pulse windows and tp windows, offset bench
   * - R2
     - Mid-rail switches do not conduct at ss_cold (1.62 V, -20 C), so reset
       would not clear C_f and the high-range units would stay off.
     - blocks function and range at ss_cold
     - References at vlo with NMOS switches, bootstrapped NMOS switches at
       vcm, DAC string low with an NMOS tree.
     - function_corners and range_gain_ratio at ss_cold, switch table
       (doc/switch_table.rst)
   * - R3
     - C_S parity tied to the frame counter. trk0a re-tracked before B read
       C_S0a, so a 50 mV tail in A left 7.6 mV and was flagged, while the
       B-first case passed.
     - blocks function
     - The parity registers belong to the window and change at 7.5 (A) and
       2.5 (B), after the other path has read the held C_S.
     - channel tail windows with the first pulse in A and in B. The
       sequencer's self-checking bench is not built yet.
   * - R4
     - Charge hand-offs between cells on one clock edge drained C_S or C_M
       through the sum-node reset switch.
     - blocks function at some corner
     - Sum nodes are released at the rising edge of step 6 and the plates
       move at its falling edge, on the move phase (S2). Integrator reset
       is at steps 7 and 8.
     - sequencer_handoff row, channel at every corner
   * - R5
     - Residues and DAC step stated for 0.17 rather than the 1/6 array.
     - cosmetic
     - The channel bench measures both residues and centres the threshold
       between them in the same run.
     - channel prints residue_tail_mv, residue_pileup_mv and target_mv
   * - R6
     - Input stage too slow (about 3 ns), so the window fractions moved to
       0.804 and 0.172 and a 50 mV tail left +2.3 mV.
     - degrades margin
     - Input-stage settling goal of 1 ns at ss_cold. The first cut settles
       in 3.5 ns at tt and 4.0 ns at ss_cold, so this case is still open.
     - s2d_loop prints settle_ns, channel tail windows; listed as pending
   * - R7
     - Undefined reset state. A counter cleared to step 0 left A integrating
       its offset through reset.
     - degrades first frames
     - In reset both paths hold int low and trk and rst high. The first
       hit bit is path A's first window. The same reset
       state also sets the integrators' output common mode (design notes).
     - sequencer_reset row, channel window 0 (first crossing after release)
   * - R8
     - Sampling and comparator noise about three times its line.
     - blocks noise
     - Budget lines for each sampled term, 0.25 pF preamplifier load, 1/f
       corners below 300 kHz.
     - noise bench prints every term and the sum
   * - R9
     - CI time. A bisection per mismatch sample and a 25-minute channel run
       did not fit 30 minutes on 8 cores.
     - CI past its aim
     - Offset from the residues of a quiet and a 10 mV window in one run,
       each channel row once per range.
     - CPU times in the README
   * - R10
     - Input-stage current short by the feedback network's share.
     - cosmetic
     - pg_s2d budgeted at 1.3 mA, total 4.5 mA.
     - power row
   * - S1
     - The pins do not say which clk edge opens a window after release. Read
       one step late, a pulse meant to start 2 ns into a window starts 3 ns
       before it, and both crossings are flagged. A bench that times its
       pulses from inta cannot see this.
     - blocks function for the user
     - rst_n release must meet recovery to clk. Counting the first rising
       edge that meets it as the first, path A's first window opens on the
       tenth. The channel and offset benches time their pulses from clk and
       rst_n alone.
     - sequencer_first_window row, channel window 0
   * - S2
     - No phase moved the C_M and C_T plates at 6.5, so each cell would have
       moved them after a local delay from dec, and the order of release
       and move would depend on two cells' delays.
     - blocks function at some corner
     - A move phase for each path, high from 6.5 to 8 (A) and 1.5 to 3 (B),
       on pg_integrator and pg_subtractor. dec now only releases the sum
       node.
     - sequencer_handoff row, channel at every corner
   * - S3
     - The extracted core never goes back into the channel. An 8 fF
       imbalance from rd0 to sp and sn would move 6 mV equivalent after even
       windows only, which no code trims, while the gain rows still pass.
     - blocks function after layout
     - The layout description requires the extracted pg_integrator in the
       channel cases, both ranges, every corner, within the CPU budget.
     - signoff/pecgate.toml holds pg_integrator's layout key, so the channel
       cases run on the extracted core in both ranges at every corner; in
       the CI run of commit fd7e581 they miss none at ff_hot, 1 at tt (high
       range) and 2 and 7 at ss_cold, listed as pending (function_typical,
       function_corners); injection_imbalance_drawn reads at most 0.431 mV

Review of the first channel
---------------------------

The first whole channel was read and rerun in signoff's simulator mode, and
eleven more cases were found (V1 to V11). Each is answered in the design or
in its bench, and each has its own row or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - pg_s2d held its output common mode weakly. At ff, 1.62 V and 85 C it
       rested 64 mV below vlo in the channel, and 75 mV below it alone on
       the 26 uA that pg_bias gives there.
     - margin at a crossing
     - The CMFB resistor, the cascode-bias diode and fold-sink degeneration
       were retuned, and the loop bench now draws its current from pg_bias.
       The outputs hold within 15.6 mV of vlo at ss_cold and at the three
       crossings, but 38.1 mV at ff_hot stays open (nine attempts recorded).
     - s2d_output_cm row (s2d_loop driven from pg_bias and pg_vref, every
       corner), crossings in doc/crossings.rst
   * - V2
     - The offset bench read path A alone at the sum nodes, after a window
       that subtracted B's reset state, and divided by a gain read in the
       same sample. Samples out of their working state gave gains from
       -12.2 to +11.2 mV/mV and a meaningless 337 mV sigma.
     - measurement
     - Both paths are read at the preamplifier outputs just before their
       strobes, each from a quiet and a 10 mV window that follow a quiet
       window of the other path. The bench prints the mean offset, the
       path difference and each path's gain, with each path's integrator
       outputs, sum nodes and preamplifier outputs beside them. Over 30
       samples at tt (CI run of commit 881cd9c) the path difference reads
       13.6 mV at 3 sigma (10.5 mV at best), and two samples whose
       untrimmed offset compresses the preamplifier read gains up to 16.7 %
       off; both rows stay open.
     - offset_sigma, offset_path_difference and offset_gain rows (30
       samples)
   * - V3
     - With the input stage at zero the other noise terms still summed to
       about 141 uV, and every bias came from an ideal noiseless source.
     - budget
     - The OTA's fold sinks are long and run at 0.28 V of saturation
       voltage, with a wider lvt pair, which takes its term from 102 to
       65 uV. The noise bench draws every bias from pg_bias and every
       reference from pg_vref. The input stage stays at about 335 uV, so
       the row stays open with its attempts recorded.
     - noise row
   * - V4
     - DAC DNL of 5.9e-5 LSB, since nothing varied between the units.
     - measurement
     - The DAC bench also runs on 30 mismatch samples.
     - dac_dnl_mismatch and dac_monotonic_mismatch rows
   * - V5
     - No single command ran the main job.
     - usability
     - ``make channel`` runs the channel at tt in the low range and prints
       its window table and decisions; ``make test`` runs every test.
     - README
   * - V6
     - pg_s2d settled in 3.5 ns (tt) and 4.0 ns (ss_cold) against 1 ns, so
       the 50 mV tail left +0.7 to +1.2 mV equivalent.
     - margin
     - Not fixed. The stage settles by its loop bandwidth, near 100 MHz,
       which the output pole limits; faster loops lost their margins (six
       attempts recorded).
     - s2d_settling row (at most 1.5 ns, every corner)
   * - V7
     - The start-up bench ramped the supply in 1 us, which itself kicked the
       loop out of its zero-current state.
     - measurement
     - pg_bias starts from its zero-current state with the supply up, and
       after a 10 ns ramp; the later settling time is printed.
     - bias_startup row, every corner
   * - V8
     - The linearity bench drove pg_integrator from an ideal stand-in, so
       the input stage's own nonlinearity was left out.
     - measurement
     - The pulse enters at the pad through its termination, pg_s2d and
       pg_integrator, with path B's integrator as a load and pg_bias and
       pg_vref as sources.
     - inl_low and inl_high rows
   * - V9
     - vcm and vlo came from an unbuffered divider that the channel loads,
       up to 155 mV low in reset and 50 mV low at window 5 (ss_cold).
     - blocks references
     - vcm and vlo are driven by buffers inside pg_vref, self-biased from a
       res_high_po, with the vlo buffer sinking up to 490 uA, on taps of a
       divider that the DAC string does not load, with 24 pF of nfet gates
       more on vcm and about 50 pF of pfet gates more on vlo. The worst
       deviation at the sampling instants fell from 155 mV to 18 mV (tt)
       with the first buffers, and now to 4.3 mV at tt, 5.7 mV at ss_cold
       and 4.6 mV at ff_hot over both ranges.
     - reference_hold row on the channel (every corner, both ranges,
       release at ss_cold included)
   * - V10
     - The trim searched on path A alone, so path B carried the whole path
       difference.
     - blocks function on some channels
     - A's and B's searches run interleaved in windows 8 to 21, each trial
       code set just after the other path's strobe, and the code is set
       midway between the two results.
     - channel prints code_a, code_b and code; channel mismatch samples in
       doc/crossings.rst
   * - V11
     - The integrators' reset state did not hold their outputs under
       mismatch (1.2 to 1.44 V with vcm at 0.84 V), which gave window gains
       of 0.0, 11.2 and -12.2 mV/mV.
     - blocks function under mismatch
     - In the reset state two lvt pfets short the outputs and a small
       common-mode amplifier, biased only then, drives the CMFB control
       node to put the outputs at vcm. The track phases now drop for three
       steps after release, so the track bootstraps charge before each
       path's first window. Each path's first reset opens 5 ns before its
       int, as every later one, and the offset bench reads the outputs
       only in the reset state and at release: the worst of 30 samples at
       tt is 39.5 mV from vcm in the CI run of commit 881cd9c (28.4 mV
       before the references got their own divider; 320 mV before, when the
       bench also read A while it integrated).
     - integrator_release row on the offset bench (30 samples), the four
       reset_state rows

Review of the drawn core
------------------------

The first drawn core was read by hand and its faults checked against
whole-channel runs on the same netlists: the schematic core decided every
case at tt and ss_cold in both ranges, and the extracted core missed cases
at tt in the high range and at ss_cold. Findings W1 to W10 follow, with
the figures of the compact core that answers them (circuit of commit
d6ee7d2, layout of commit 960e8c0, ``signoff sim signoff/pecgate.toml
BENCH --corner tt,ss_cold,ff_hot``, 2026-12-23). The input stage's
findings I1 to I3 are not taken up yet and their rows stay pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A track start joined C_M's and C_S's top plates, left at vlo by the
       move and read switches, to outputs near vcm, and the track
       bootstraps took their gate charge from the outputs too. On the
       first drawn core the outputs stood 152 to 183 mV from vcm at the
       window openings.
     - degrades margin, blocks function at ss_cold with the rest of the
       wiring
     - The move and read switches take the plates to vcm through
       bootstrapped nfets, and the tracks start inside rst once the move
       or read is done (pg_track_extend), so the CMFB has the rest of the
       reset. The compact core reads 62.4 to 94.4 mV (20.8 to 29.9 mV on
       its schematic), so the row is still open.
     - integrator_window_common on reset_state (every corner), pending
   * - W2
     - After a full-scale high-range window C_eq kept the window's output
       difference through the reset, and the next window read it.
     - blocks function in the high range
     - A bootstrapped nfet (W=20) shorts C_eq's plates during rst. The
       compact core reads 0.97 to 1.27 % (0.05 to 0.12 % on its
       schematic, 2.3 to 46.3 % on the first drawn core).
     - integrator_window_memory on reset_state (every corner), pending
   * - W3
     - The reset-state bench read the integrator's release with ideal
       references, no track start before the reading and no window before
       the reset, so it reported 19.5 mV where the channel read 42.7 mV.
     - measurement
     - reset_state now runs a short sequence on two extracted cores wired
       as in the channel, with pg_vref, pg_bias, pg_subtractor and
       pg_comparator around them and the phases from the mapped sequencer.
       In each range it passes through the reset state and the release
       with the first frame's track drop, then two quiet windows, a
       full-scale window on path A (0.4 V held at tt) and a 0.65 V window
       on path B, each followed by a quiet window. Phases from sources with
       100 ps edges read the common mode at the openings up to 40 mV lower
       than the channel at ss_cold, since the sequencer's own edges are
       near 1 ns there, so the bench keeps the sequencer. On commit
       a74668d's extracted core (``signoff sim signoff/pecgate.toml
       reset_state --corner C --samples 0``, 2026-12-23) it reads a
       release of 42.7 mV at tt, 55.4 mV at ss_cold and 39.4 mV at ff_hot.
       At every opening after the first the common mode stands 142 to
       167 mV from vcm at tt and 144 to 183 mV at ss_cold in the low range
       (window_common_mv 166.5, 182.8 and 152.2 mV at tt, ss_cold and
       ff_hot). In the high range a quiet window after a large one holds
       5.5 % (full scale) and 14.7 % (0.65 V) of it at tt, with 21.3 mV
       left between the outputs at the next opening, 46.3 % at ss_cold and
       2.3 % at ff_hot (window_memory_pct). Both agree with the channel,
       and the low range stays within 0.2 %.
     - integrator_window_common and integrator_window_memory rows (every
       corner) and the four release rows. At commit a74668d both window
       rows are open, and so are integrator_release_common at ss_cold and
       its mismatch row (30 samples at tt read 32.8 to 61.4 mV, 2 over
       50 mV)
   * - W4
     - The first drawn core measured 268,383 um2, with its own routing
       channels for every row and its own guard ring for every device, and
       270 fF on each virtual ground.
     - blocks function, area
     - The core is redrawn with the arrays as one common-centroid block,
       the OTA in three rows and the drivers and bootstraps as placed
       cells: 57,425 um2, and 24 of the 30 budgeted nets within half of
       their earlier wiring (doc/layout.rst). The outputs, tail, fold nodes
       and CMFB control are still over their budgets.
     - area goal in signoff/pg_integrator.toml, the net table in
       doc/layout.rst, channel rows on the extracted core
   * - W5
     - C_eq was sized against one extraction, so the schematic read a range
       ratio of 5.53 and two crossings missed.
     - degrades margin
     - C_eq is four times the low-range output load at the layout's budget,
       70 units a side. The extracted compact core reads 4.962 to 5.020 at
       the three corners, with e about 0.19 in both ranges at tt. On the
       schematic with the budget's wire loads ss_lowrc reads 4.738, so the
       crossings stay open.
     - range_gain_ratio on the extracted core, crossings_range_gain_ratio
       (pending)
   * - W6
     - The layout script was a per-row channel router, and a script wrote a
       schematic.
     - rule
     - The schematic writer is removed and pg_s2d_amp.sch stays a drawn
       source. The new layout script places and wires by hand with no
       router, but it is still 987 lines.
     - pending row layout_script
   * - W7
     - ``make channel`` printed one line of figures, not the window table
       and decisions that the README promises.
     - usability
     - The channel deck prints one line for every window with its path,
       the code in effect (untrimmed, trim trial or trimmed), the expected
       and decided hit and the latch input, and the target prints that
       table and the figure lines after the run, also when a row is
       missed.
     - ``make channel``
   * - W8
     - The channel-mismatch record counted the windows decided at the
       untrimmed code 41 with the trimmed cases, so every sample with a
       large offset reported misses and the misses after the trim were
       hidden among them.
     - measurement
     - The channel deck prints case_failures_untrimmed (windows 0 to 6) and
       case_failures_trimmed (windows 22 on) beside case_failures, and
       ``make channel-mismatch`` lists each sample's misses before and
       after the trim apart. The record in doc/crossings.rst is split the
       same way, from the same run.
     - ``make channel-mismatch``, doc/crossings.rst
   * - W9
     - The subtraction bench read C_S0 alone, so the binding row was judged
       on one of the two hold capacitors, while C_S1's plates carry about
       twice C_S0's wiring on the drawn core.
     - measurement
     - The bench reads C_S1 with trk1 and rd1 in place of trk0 and rd0,
       and prints ratio_cs0, ratio_cs1 and, as ratio, the one farther from
       0.17. On commit a74668d's extracted core
       (``signoff sim signoff/pecgate.toml subtraction --corner
       tt,ss_cold,ff_hot``, 2026-12-23) C_S0 reads 0.16336 to 0.16357 and
       C_S1 0.16326 to 0.16628, so ratio reads 0.16326 to 0.16344; the
       drawn core's own configuration reads the same.
     - subtraction_ratio and subtraction_ratio_drawn rows
   * - W10
     - The integrator's loop margins were read on pg_ota with stand-in
       loads, so they never saw the drawn core.
     - measurement
     - The loop bench loads the OTA with the drawn core's wiring, one block
       of net totals and loop couplings from an extraction
       (``signoff extract signoff/pg_integrator.toml pg_integrator``),
       reaching the OTA's inner nets by name. With the first drawn core's
       loads the low-range differential crossover at tt fell from 315 to
       107 MHz and the margins read at least 94.1 deg (differential) and
       93.9 deg (common mode). With the compact core's loads (layout of
       commit 960e8c0) and C_eq at 70 units they read at least 89.9 deg
       and 100.4 deg over the three corners, against 88.3 and 100.5 deg
       with the old stand-ins (``signoff sim signoff/pecgate.toml
       integrator_loop --corner tt,ss_cold,ff_hot``, 2026-12-23). The bench
       now draws the OTA's current from pg_bias and reads at least 89.0
       and 98.5 deg (same command, 2026-12-24).
     - integrator_dm_margin and integrator_cm_margin rows
   * - W11
     - Read and park gates reach only 1.70 to 1.81 V at ss_cold, so C_S0
       subtracts 0.110 at the strobe.
     - blocks subtraction
     - Their bootstraps sit beside the hold switches (gate lines 13 to
       14 fF).
     - subtraction_ratio_strobe
   * - W12
     - From the pad the range ratio read 4.64 at ff_hot, where constant-gm
       bias gives the OTA 27 uA and its gain falls.
     - blocks range ratio
     - pg_bias gives the OTAs 19.5 uA at tt, 13.3 at ff_hot.
     - range_gain_ratio_pad
   * - W13
     - At ss_cold, on the kit cells' extracted layouts, hit kept path B's 1
       over path A's 0: a falling-edge load decoded from the rising-edge
       count.
     - blocks function
     - Falling-edge registers decode their step from late.
     - function_corners
