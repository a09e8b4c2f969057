Design notes
============

These notes keep each design failure met while building pecgate, with its
cause and the fix, and the facts that a later change must not lose.

Sequencer
---------

The sequencer counts the ten steps of a frame with a five-bit Johnson counter
and a copy of it taken on the falling edge. Each phase is a product of
literals of these registers, so only one input of any gate moves on an edge
and no phase can glitch. Arming flags, window parities and hit change on
falling edges, when no step decode of the count moves, and read their step
from the falling-edge copy.

Reset and the first window
   rst_n clears every register asynchronously and holds both paths in reset
   (int low, trk, trk0, trk1 and rst high, dec, move and lat low, hit low).
   Its release must meet the recovery time to the next rising clk edge. That
   edge is the first after release, and the tenth (nine edges later) opens
   path A's first window. Path A's reset opens at step 9 of the first frame
   and path B's at step 4 of the second, and each path is armed half a step
   later. Both first windows are whole ones and start 5 ns after their
   reset opens, as every later window does, and the first hit bit is A's
   first decision, loaded at 8.5 of the second frame. Benches time their
   pulses from clk and rst_n alone.

Track phases after release
   trk stayed high from power-up until step 6 of each path's first window,
   so the bootstrap capacitors of the C_M and C_S track switches never
   charged before that window. With the closed-loop reset state at ss_cold
   the first window's 10 mV pulse left the same latch input as a quiet
   window, the trim went to code 0 and 18 cases were missed. A first fix
   let the track phases follow the count from release, which put trk low
   in steps 6 to 8 of the first frame for A. The channel at ss_cold then
   passed in both ranges at code 39 (``signoff sim signoff/pecgate.toml
   channel --corner ss_cold``, 2026-12-23), but the reset state, which
   pg_integrator detects as rst and trk high together, was off in those
   steps. The offset bench, reading the outputs in those steps, found them
   up to 282 mV from vcm, and over 50 mV in 25 of 30 mismatch samples. Both paths now
   drop trk in steps 1 to 3 of the first frame only, so the bootstraps
   charge and the reset state holds again for at least 27 ns before each
   path is armed. With rst_n low the count sits at step 0, where trk is
   high.

First reset opened 2.5 ns before int
   The first sequencer held each path's rst high until its arming flag
   rose, at 9.5 (A) and 4.5 (B), 2.5 ns before int, while every later reset
   opens at step 9 (A) or 4 (B), 5 ns before it. Opening the reset pulls
   the CMFB control node down by about 11 mV, and the OTA's sources then
   lift the output common mode by up to 50 mV before the CMFB brings it
   back, about 4 ns later. A hand transient of the offset bench's first
   mismatch sample at tt (2026-12-23, not kept) read path A's outputs 47 and
   41 mV above vcm 0.5 ns before int closed, while the reset_state bench,
   which opens the reset 5 ns before int, read 5.6 mV. rsta now also falls
   in step 9 of the first frame, and rstb in step 4 once A is armed, so the
   first release has the same 5 ns as every other one. The same sample now
   reads 13.6 mV.

Too many transistors in the first cut
   The first sequencer decoded a binary step counter into registered phases.
   It mapped to 133 cells (about 1,540 transistors), and 230 ns of it alone
   took 7.8 CPU-minutes in ngspice. The Johnson counter maps to 63 cells
   (about 650 transistors) and needs no output registers.

Liberty read before the check
   yosys' ``check -assert`` after ``dfflibmap`` reported every output as
   undriven, because the mapped cells were unknown modules without pin
   directions. The synthesis script reads the Liberty file with ``-lib``
   first.

Falling-edge registers on half a period
   hit, the arming flags and the window parities first read step decodes of
   the count, which moves on rising edges, so each had half a clock period
   after the count's clock-to-output. Path A's load of hit went from
   count[2] through three cells in it: A's load select, the cmpa/cmpb mux
   and the hold mux. With the kit cells simulated as their extracted
   layouts, which every bench now does from the cell list that make writes,
   at ss_cold hit kept path B's 1 wherever path A had to load a 0 after it
   (windows 2, 26, 28 and 38), the trim set path A to code 50 and B to 38,
   and 4 cases were missed in each range (``signoff sim signoff/pecgate.toml
   channel --corner ss_cold``, 2026-12-24, previous sequencer). On the kit's
   SPICE library, with no junction areas or wiring, the same path had
   fitted. These registers now decode their step from late, which holds the
   step before at their edge, so each has a whole period. The same run on
   this sequencer decides every case at ss_cold in both ranges, at code 39
   on both paths.

Simulation
----------

Maximum time step
   ngspice caps its internal step at the print step of ``tran``. A control-flow
   run of the channel bench with its blocks stubbed took 9 CPU-minutes with a
   20 ps print step and about 4 with ``tran 100p ... 0 500p``, which lets the
   step grow between edges.

Solver tolerance
   The sign-off configuration sets reltol to ngspice's default of 1e-3, and
   every channel figure in the documents was made with it.

Control-language vectors
   ``compose ... values 1 -1`` is read as the sum ``1 - 1``, so the window
   plan marks untested windows with 2. A ``meas`` that fails keeps its old
   value, so the channel bench sets each measured level to -1 first and
   counts a level still below -0.5 V as unread.

Integrator
----------

Figures in this section and the next come from ``signoff sim`` runs at tt on
2026-12-22 unless a paragraph names another run. The debugging transients
named below (pecgate at tt, code 41, 230 ns) were run by hand and are not
kept in the repository.

Output common mode in the first frames
   The switched-capacitor CMFB refreshes its capacitors on rst. In the
   sequencer's reset state rst stays high, so nothing refreshes, and the
   control node sees only capacitors at DC. A debugging transient before the
   fix started with both integrator outputs at 1.68 V. The sum nodes then fell to about
   0 V when C_M moved, and the first frames decided wrongly. We added a reset
   initialisation. A gate in pg_integrator detects rst and trk high together,
   which happens only in the sequencer's reset state, and then connects both
   outputs to vcm through bootstrapped switches and the control node to the
   OTA's replica bias. At release the sense capacitors hold the right charge,
   and the refresh keeps it. This initialisation failed under mismatch and
   was replaced (see the bootstrapped switches in the reset state).

Loading of vcm
   A first version of the fix drove the outputs to vcm in every rst phase.
   The OTA's common-mode current imbalance then flowed into vcm, about 14 uA
   a channel in an .op of pg_channel with vcm held by a source, and in the
   debugging transient it pulled vcm down by 75 mV and vlo by 45 mV through
   the shared divider. The initialisation now acts only in the reset state. The
   same current still flows while rst_n is low, so vcm starts about 75 mV low
   after release and recovers with the decoupling's time constant of about
   75 ns. Sixteen channels on one divider need a vcm buffer. The forcing
   switches are gone and pg_vref now buffers both references.

C_S bottom-plate switch
   The switch table (``make switch-table``) showed the C_S bottom-plate
   switches to vlo at 8.1 kohm at ss_cold, because they were minimum width
   with little gate drive at vlo. This switch opens first and sets the
   sampling instant, so it was widened from 0.42 um to 1 um, which gives
   about 2.3 kohm.

Sum-node common mode
   At the plate move C_M's and C_S's plates go from the output level to vlo,
   which lowers both sum nodes by about 0.2 V. The sum nodes sit near 0.3 V
   at the strobe, well inside the pfet_01v8_lvt preamplifier's input range.

Bootstrapped switches in the reset state
   While rst_n is low from power-up, rst and trk stay high, so the
   bootstrap capacitors of the output short and of the forcing switches to
   vcm never charge. In the operating point their gates settle near vdd
   minus a junction drop, the output short hardly conducts, and the
   outputs take the OTA's offset and common-mode imbalance. This is how the
   mismatch samples of the offset bench sat at 1.2 to 1.44 V. The reset
   state now uses no bootstrap. Two pfet_01v8_lvt (W=40 L=0.35) in series,
   with their well at the middle node, short the outputs whenever rst and
   trk are high together, and a small common-mode amplifier (lvt pfet pair
   on a 5 uA tail, biased only in that state) drives the CMFB control node
   so that the output common mode sits at vcm. The sense capacitors are its
   compensation. The forcing switches to vcm and to the replica bias are
   removed, so vcm no longer carries the OTA's imbalance in reset.
   ``signoff sim signoff/pecgate.toml reset_state`` (2026-12-23) reads both
   outputs half a nanosecond before int closes after release: the worse
   output is 5.6 mV from vcm at tt, 23.2 mV at ss_cold and 15.5 mV at
   ff_hot, and 22.4, 6.3 and 6.1 mV at ss_lowrc, ff_hot_low and ff_highrc
   (``benches/crossings.toml``). Over 30 mismatch samples at tt the worst
   sample is 18.1 mV from vcm and 10.6 mV between the outputs.

Narrow-width offset in the reset amplifier
   The first reset amplifier had its vcm device twice as wide (W=4) as
   each output device (W=2). The lvt pfets' narrow-width threshold shift
   left the output common mode 17.6 mV above vcm at ff with balanced
   currents. All four pair devices are now the same W=4 unit, two at vcm.

Track bootstraps in the first window at ss_cold
   The C_M and C_S track switches are bootstrapped, and trk stays high from
   power-up through the reset state, so their capacitors never charge
   before the first track phase. Their gates sit near vdd minus a junction
   drop, which at ss_cold leaves the switches nearly off with the outputs
   now held at vcm. In the channel at ss_cold the first window's 10 mV
   pulse then left the same latch input as a quiet window (r10 -11.9 mV,
   rnone -11.8 mV, high range), the trim went to code 0 and 18 cases were
   missed. Gating the track bootstraps off in the reset state (trk and not
   init) charges them, but C_M's top plates then float in reset and the
   release kicked the output common mode 273 mV from vcm at ss_cold
   (``reset_state``), so that change was not kept. Holding the C_M and C_S
   top plates at vlo through their move and read switches in the reset
   state as well left 129 mV at ss_cold and 75 mV at tt half a nanosecond
   before int closes, the track-start kick of C_M from vlo, so that was not
   kept either. The sequencer now drops trk for three steps between
   release and each path's first window, which charges the bootstraps (see
   the sequencer's track phases after release).

Release read while the other path integrated
   The offset bench read both paths at three instants, the last of them
   just before B's arming at 82.4 ns. Path A had integrated its first
   window for 22 ns by then, and its outputs carried the input stage's
   offset, 103.5 mV apart in the third sample of a three-sample run and up
   to 320 mV over 30 samples. The other readings of the same runs were
   within 21 mV. The bench now reads each path only in the reset state
   (before rst_n rises and just before its reset opens) and 0.5 ns before
   its int closes, and prints rst, trk, int, init, the CMFB control node
   and the bias diode beside each reading, so a reading outside the reset
   state shows.

Gain read on a compressed preamplifier
   The offset bench reads each path at code 32, untrimmed. In four of 30
   samples at tt the input stage's offset put 25 to 67 mV of equivalent
   offset on a path, and its gain at the preamplifier outputs read 10.9 to
   35.6 % under the typical value. The working-state lines of the bench
   show the integrators and sum nodes linear in those samples (sample 13:
   68 mV of integrator output and 25.4 mV at the sum nodes for the 10 mV
   pulse, as in a sample near zero offset), while the preamplifier, with
   121 mV across its inputs, gives 2.2 instead of 3.4. In the channel the
   trim takes that residue away, so the row follows the input stage's
   offset and stays open with it.

OTA noise
   The landed fold sinks (W=70 L=0.5) ran at 0.13 V of saturation voltage
   and 4.3 mS each, against 2.3 mS in the pair, and gave 62 uV of the
   102 uV OTA term at tt. The sinks are now W=64 L=2 at 0.28 V, the cascode
   bias diode L=3 lifts the fold nodes to 0.40 V, and the lvt pair is
   200 um wide on a 560 uA tail. ``signoff sim signoff/pecgate.toml noise
   --corner tt`` gives 67.9 uV (65.4 uV with the buffered references), and
   the window gain rises from 6.42 to 6.66. The line of about 25 uV is
   still missed. The three attempts and why they fall short are in the
   attempts note on the OTA noise line. The OTA now draws about 1.0 mA.
   Margins (``integrator_loop``, 2026-12-23): differential 92.4, 91.5 and
   95.1 deg, common mode 108.9, 108.6 and 107.5 deg at tt, ss_cold and
   ff_hot.

OTA pair and the path difference
   The two paths share the input stage, so their offsets differ by what
   each path adds. The OTA's input offset drives a current through R_int
   for the whole window and is worth 1.2 to 1.4 mV of equivalent pulse per
   mV, and the first-cut pair (lvt, W=200 L=0.35, 1.55 mV sigma) alone left
   about 3 mV sigma of path difference against the row's 1.67 mV. A
   pfet_01v8 pair of the same size matches better, but its higher threshold
   lifts the tail by about 0.2 V, and at ss_cold the tail source left
   saturation with both outputs at 0.30 V (``reset_state``, 515.7 mV). The
   lvt pair is now W=400 (nf=40) with its replica at W=80. A pair of W=560
   or more loads the virtual nodes enough to pull the range gain ratio
   under 4.8 at ff_hot_low. The wider pair also raises the high range's
   held-integral nonlinearity from 0.087, 0.070 and 0.247 % to 0.640,
   0.863 and 0.286 % at tt, ss_cold and ff_hot (``linearity``,
   2026-12-23), inside the 2 % row, for a path difference of 10.5 instead
   of 12.6 mV. The attempts are in the attempts note on the path
   difference.

Integrator after the first drawn core
-------------------------------------

The first drawn core decided every case on the schematic but missed cases
on its extraction at tt in the high range and at ss_cold. The entries below
keep what was found on that extraction and how the cell now avoids it. The
figures come from what-if runs on two sets of wire loads: the first drawn
core's extracted netlist with the new devices added by hand, and the
schematic with estimated wire loads on its named nets
(``benches/wire_loads_a74668d.spice``, and ``benches/wire_loads_budget.spice``
at half of it, the redraw's budget; ``make
build/cells/pg_integrator_loaded_budget.spice`` puts them inside the cell).
The sequence runs (core alone, sequencer phases, nine windows) and the
channel copies were run by hand on 2026-12-23 and are not kept.

Track start on the outputs
   Each track start joined C_M's and C_S's top plates, left at vlo by the
   move and read switches, to outputs near vcm: about 130 fC a side into
   about 1 pF. A second charge of the same size came from the track
   switches' bootstraps. Their gate node takes (V_a + vdd) C_g C_b/(C_b +
   C_g) from the switched node when they turn on, where C_b is the
   bootstrap capacitor and C_g the gate node with its wiring, because the
   gate charge passes through C_b from the output. On the first drawn core's
   wiring this left the output common mode 150 to 260 mV below vcm at every
   window opening at ss_cold. Fix: the move and read switches now take the
   top plates to vcm (bootstrapped from vcm, x27 to x29), so the plates
   sit at the output level when the track starts and vcm carries only the
   held common-mode error. The track bootstraps start inside rst, once the
   move (C_M) or the read (C_S) is done, through pg_track_extend (a set-reset
   latch set by move or read and cleared by track, x31 to x33), so the CMFB
   has the rest of the reset to restore the common mode. In the reset state
   and after release no move or read has happened, so the track bootstraps
   still charge before the first window.

Refresh level of the CMFB at ss_cold
   The switched-capacitor CMFB refreshes its sense capacitors to vcm less
   the replica's control voltage, so the output common mode stands off vcm
   by the replica's error, times 1 + C_pt/C_r, where C_pt is the refresh top
   plate's capacitance to ground and C_r the refresh capacitor (about 2.1
   on the first drawn core). The replica's output node was its own control
   voltage, 0.29 V at ss_cold, which left its nfet cascode in triode: the
   control the OTA needed sat 45 mV under the replica's at ss_cold on the
   schematic. Fix: an lvt nfet follower (W=8, L=0.5, 20 uA) between the
   replica's output and its control gate lifts the output to about vcm.
   The need and the replica now agree within 3 mV at tt, ss_cold and
   ff_hot.

C_eq's charge after a full-scale window
   In the high range C_eq (then 98 units a side) holds the window's output
   difference, and the output short (XM13, bootstrapped from outn alone)
   reached it only through the lvt transmission gate, so 15 to 27 mV of
   difference stayed at the next window's opening on the first drawn core.
   Fix: a bootstrapped nfet (XM62, W=20, from x30) shorts eqp to eqn in
   rst, about 0.3 ns with C_eq's 1.75 pF in series.

Pulse gain at ss_cold on the first drawn core
   With the first drawn core the channel at ss_cold trimmed to code 43 and
   missed the lone 10 mV pulses (windows 22 and 25). Its phase-1 latch
   inputs, read against the schematic core in the same deck (ss_cold, low
   range, windows 0, 2, 4 and 6 of path A), show two transfers short. The
   integrator's output falls by 17 to 20 % (43.1 against 53.8 mV for the
   first window's 10 mV pulse), from the outputs' wiring in e and from the
   common mode that stood 140 to 185 mV low, and the charge share onto the
   sum node by another 8 % (mp's wiring). The decisive one is C_S1's track:
   its bootstrapped gate (gatetrack1p and gatetrack1n, 60 fF of wiring
   against the 100 fF bootstrap capacitor) left the switch with about 0.95 V
   of gate drive at ss_cold, and C_S1 held 206 mV of a 288 mV window in
   the first frame and 264 mV later (sequence run on the extracted netlist).
   B's first window is a C_S1 window, so the tail of its 50 mV pulse was
   not subtracted: the tail window read 7.6 mV above a quiet one at the
   latch where the schematic reads 1.8 mV, the tail residue came to
   10.5 mV, and the trim set the threshold midway to the pile-up case,
   above the lone 10 mV pulse. C_S0's gate carries 39 fF and tracks. With
   every extracted capacitance halved both tracks work, which is why that
   what-if decided. At the redraw's budget (30 fF on gatetrack1p) C_S1
   holds 314.4 mV of 316.1 mV in the same run, so the layout must keep the
   track switches' gate nets within that budget.

Load equalisation from the circuit's own loads
   The integrator's gain is 1/(R C_f (1 + e)) with e = (1 + C_o/C_f)/(gm R),
   so the range ratio is a count of units only where C_o/C_f is the same
   in both ranges. C_eq was sized on one extraction (98 units a side,
   outp 588 fF), so the schematic read 5.31 to 5.44 and the extraction's
   crossings 4.70 and 5.27. C_eq is now four times the low-range output
   load at the redraw's budget: C_M 6, the tracking C_S 1 and the sense
   capacitors 2 units of MIM, about 3 units of device junctions (the
   transmission gate, the reset-state short, the OTA's output devices and
   the switches), and about 6 units of wiring (half of the first drawn
   core's 588 and 642 fF), less the transmission gate's own load in the
   high range: 70 units a side. A sweep of C_eq in the range bench
   (budget loads, tt) gives 0.0070 of ratio a unit, so gm R is about 14
   and e about 0.19 in both ranges at tt (low range 2.77/14.3, high range
   (1 + 88/50)/14.3). The ratio reads:

   ======================  ======  =======  ======  ========  =========
   wire loads              tt      ss_cold  ff_hot  ss_lowrc  ff_highrc
   ======================  ======  =======  ======  ========  =========
   schematic, none         5.153   5.067    5.190   4.979     5.243
   budget (half)           4.979   4.936    4.936   4.738     5.132
   first core's loads      4.859   4.769    4.754   4.656     5.057
   ======================  ======  =======  ======  ========  =========

   The crossings still spread the ratio by 0.4, more than C_eq's MIM against
   the junction and wiring share of C_o explains: at ss_lowrc the C_eq that
   would give 5.0 on the schematic is 74 units, at tt 47 and at ff_highrc
   43. That part follows the OTA's speed against the window (the low
   range's feedback factor is 0.33 against the high range's 0.71, so the
   two ranges settle differently before int opens) and is not mended yet.

Range ratio from the pad
   Driven from the pad through pg_s2d on pg_bias's constant-gm current, the
   extracted core's range ratio at full scale read 4.644 at ff_hot, 4.970 at
   tt and 5.110 at ss_cold, a spread of 0.47 against the row's 0.4, where
   the core alone on an ideal 20 uA read 4.859 to 4.926. Cause: the ratio
   falls as the OTA's current rises (on an ideal current at ff_hot 5.03 at
   10 uA, 4.83 at 14, 4.74 at 20, 4.64 at 27; the low range's DC gain
   halves from 20 to 27 uA), and a constant-gm reference gives 15 uA at
   ss_cold and 27 uA at ff_hot; pg_s2d's gain also rises 2.7 % from 50 to
   250 mV at ff_hot and falls 1.1 to 1.6 % at tt and ss_cold. C_eq moves
   every corner alike and cannot close such a spread. A flat 13 uA from a
   V_GS / R loop on res_high_po put the ratio at 4.89 to 5.15 but took the
   release common mode at tt from 89.6 to 105.4 mV, and 17 uA at tt from an
   lvt threshold over n-diffusion took it to 94.5 mV and the offset bench's
   release over 30 samples from 98.1 to 113.0 mV. Fix: each integrator's
   current is 1.48 times the V_GS / R loop's (an lvt threshold in weak
   inversion over n-diffusion, falling at ff and hot) less a quarter of the
   constant-gm current, so tt keeps its current and ff_hot loses a third:
   19.5 uA at tt, 13.3 at ff_hot, 24.0 at ss_cold (startup bench, sim
   2026-12-24). The ratio from the pad reads 4.850 (ff_hot), 4.975 (tt) and
   4.980 (ss_cold) (range bench, sim 2026-12-24). The crossings, where the
   current spreads wider, are in doc/crossings.rst.

Offset samples and the order of draws
   The fixed seeds give each device its draw in netlist order, so a device
   added to pg_bias hands every later device another draw. The 30-sample
   offset sigma of the same constant-gm circuit read 14.64 mV (CI run of
   commit 64a345b) and 19.68 mV with pg_bias's instance moved to the end of
   pecgate; the present circuit reads 21.45 and 21.57 mV in the two orders
   (offset bench, 2026-12-24). A change to the offset rows of less than a
   third is not shown by one 30-sample run.

Capacitor units
   Every capacitor in the core is the 50 fF cap_mim_m3_1 unit (4.85 um
   square). Counts a side of one path's integrator:

   ===================  =====  ==========================================
   array                units  plates
   ===================  =====  ==========================================
   C_f                  10     virtualp to outn, virtualn to outp
   range                40     rangep to outn, rangen to outp
   C_eq                 70     eqp and eqn to vss
   C_M                  6      mp to heldp, mn to heldn
   C_S0                 1      held0p to bottom0p, held0n to bottom0n
   C_S1                 1      held1p to bottom1p, held1n to bottom1n
   CMFB sense           2      control to outp, control to outn
   CMFB refresh         2      refreshtopp to refreshp, and n
   ===================  =====  ==========================================

   Each pg_bootstrap holds 2 units (XC1, XC2): x15 to x25 as before, and
   x27 (C_M plates to vcm), x28 and x29 (C_S plates to vcm) and x30 (C_eq
   short), 30 units in all. One integrator holds 294 units.

References
----------

Buffered vcm and vlo
   The unbuffered divider sat up to 155 mV low in reset and recovered
   slowly, and every frame C_M's plates return charge into vlo. vcm and vlo
   now come from unity-gain buffers. Their inputs are taps 25 and 14 of a
   reference divider of 50 res_high_po units (W=0.69 L=5, about 15 uA at
   tt) that carries no other load, so they sit at 0.5 and 0.28 of vdd by
   unit count, each with 0.8 pF against the buffer's input kicks. Each
   buffer biases itself from a 46 kohm res_high_po into an nfet diode,
   which has no zero-current state, about 22 uA at tt and 17 uA at
   ss_cold. The vlo buffer is a 400 um pmos lvt pair on a 490 uA tail
   (350 uA at ss_cold) with an nmos lvt mirror, which sinks the load
   current. The vcm buffer is a 120 um nmos lvt pair on 330 uA with a
   60 um pmos lvt mirror. vcm carries 10 pF of MIM and 24 pF of nfet_01v8_lvt
   gates to vss; vlo carries 10 pF of MIM and about 50 pF of pfet_01v8 gates
   to vdd (an nfet gate at vlo sits near its threshold). The 178-unit ladder
   now feeds the DAC string alone.

Ladder taps and the DAC string
   The first buffered cut moved the taps to 89 and 50 units, the unloaded
   fractions 0.5 and 0.281. The DAC string in parallel with units 18 to 49
   pulls every tap above dac_top down, to 0.481 and 0.254 of vdd. The
   channel at ss_cold (``signoff sim signoff/pecgate.toml channel --corner
   ss_cold``, 2026-12-23) then read vcm at 0.76 to 0.78 V and vlo at 0.39
   to 0.42 V, 66 mV of reference error, and missed 11 cases at code 127.
   The taps are back at 92 and 54, as the unbuffered divider had them.

Channel at ss_cold with the buffers
   With the taps at 92 and 54, ``signoff sim signoff/pecgate.toml channel
   --corner ss_cold`` (2026-12-23) read vcm between 0.7996 and 0.8074 V
   and vlo between 0.4476 and 0.4637 V at the sampling instants (nominal
   0.810 and 0.454 V), a reference error of 10.4 mV in the high range, just
   over the 10 mV row. The static part is about 4 mV on vcm (tap and
   buffer); the rest follows the load steps of each frame, so the vcm
   buffer needs more transconductance. The same run missed 18 cases at code
   0 in the high range, and the low-range run stopped at 262 ns on a time
   step error at the threshold-code source of the bench. Both stay open.
   At tt the same bench (2026-12-23) missed no case in either range, drew
   8.17 mW and read vcm between 0.8896 and 0.8977 V and vlo between 0.4909
   and 0.5079 V, a reference error of 15.3 mV.

pfet_01v8 mirror in the vcm buffer
   A first vcm buffer used a pfet_01v8 mirror. Its diode sat 1.4 V below
   vdd, which at ss_cold put the input pair's drains 0.1 V above their
   source, and the buffer missed vcm by 18 mV. An lvt mirror with L=2 keeps
   the diode near vcm. A first vlo buffer with L=0.5 devices had 24 dB of
   loop gain and sat 26 mV high with a 12 uA load. Longer devices and the
   wide pair bring it to 32 dB.

DAC load on the buffer taps
   With the buffers on ladder taps 92 and 54, the channel at tt (a copy of
   the channel deck that prints both references at every sampling instant,
   run by ``signoff sim`` at tt in the low range, 2026-12-23) read
   vcm up to 10 mV low in the calibration windows 9 to 11 and 20, with the
   frame load on vcm unchanged there. The C_T plates of pg_subtractor move
   between vthp and vthn every frame, so the DAC taps draw a charge that
   follows the code; the trim's trial codes (64 and up) changed that
   current through the DAC string, which moved every ladder tap by a few
   mV, and the buffers followed their taps. The same string left the taps
   at 0.499 and 0.277 of vdd (-2.1 and -4.7 mV at 1.8 V). The buffers now
   take their inputs from their own divider, and the calibration windows
   read like the others.

vlo at the sum-node reset
   The worst reference reading at every corner was vlo just before each
   integrator reset opens (step 9 of A, step 4 of B), 8 mV low in quiet
   frames at tt and 14 to 16 mV low in the calibration windows. The
   sum-node reset closes again at step 8 and pulls the sum nodes from about
   0.3 V up to vlo, which draws about 150 fC from vlo (up to 300 fC with
   the large calibration residues) 0.9 ns before that instant. On 10 pF
   that is 15 to 30 mV, and the buffer's 40 MHz loop (a time constant of
   4 ns) gives back little of it in 0.9 ns. More buffer current does not
   help at that distance: the channel's recorded vlo and vcm currents at tt,
   replayed into pg_vref alone (a design aid, not kept), gave a worst vlo
   of -11.1 mV with 10 pF, -5.3 mV with 40 pF and -3.4 mV with 100 pF, and
   twice the vlo buffer's current at 50 pF changed it by 0.1 mV. The fix is charge storage: about 50 pF of
   pfet_01v8 gates (four 900 um, L=2) beside the 10 pF of MIM keep the
   step to 2.5 to 5 mV.

Decoupling gates past the widest model bin
   The first vlo decoupling was three pfet_01v8 of W=1200 um (nf=120).
   Under ``signoff sim`` (ngspice with ngbehavior=hsa) it simulated, but
   ``make switch-table`` runs plain ngspice, which found no model bin for a
   1200 um device and stopped with "could not find a valid modelname": the
   kit's widest pfet_01v8 bin ends at 1010 um. The gates are now four of
   W=900 um, with the same total width and finger width; vref_loop and dac
   give the same figures as with the wide gates.

vcm buffer transconductance
   In quiet frames vcm sat 4 to 6 mV low at tt and ss_cold: 2.1 mV from the
   tap, the rest from the frame's average load (1.5 to 3 uA sourced, mostly
   the reset steps at 7 and 2) on a 20 um pair at 107 uA, whose loop
   crossed at 10.6 MHz. The vcm buffer now runs three times the tail
   current with six times the pair width, and carries 24 pF more.

Figures
   ``signoff sim signoff/pecgate.toml vref_loop --corner
   tt,ss_cold,ff_hot`` (2026-12-23), with pg_vref's decoupling and 12 uA
   pushed into vlo: vcm margin 87.4, 87.9 and 87.0 deg (crossing 11.9, 10.1
   and 13.4 MHz) and vlo margin 90.3, 90.1 and 90.6 deg (crossing 7.2 to
   7.5 MHz) at tt, ss_cold and ff_hot, with static errors of -0.2, -2.3 and
   +1.7 mV on vcm and +6.6, +8.5 and +5.1 mV on vlo against the taps. The
   vlo error grows with the load by about 0.5 mV a uA; in the channel vlo
   sinks 4.5 to 11 uA averaged over a frame. ``signoff sim
   signoff/pecgate.toml channel --corner tt,ss_cold,ff_hot --at rng=0,1
   --samples 0 -j 2`` (2026-12-23) reads the references at their sampling
   instants within 4.29 and 4.33 mV at tt, 5.73 and 5.51 mV at ss_cold and
   3.33 and 4.61 mV at ff_hot (low and high range, with the four 900 um
   gates), with no case missed
   and 8.58 mW at tt (8.17 mW before, the vcm buffer's tail and the
   divider). vcm reads -3.1 to +1.9 mV and vlo +0.7 to +5.7 mV from their
   fractions over the six runs, so the largest term left is the vlo
   buffer's static error under the frame load. ``signoff sim
   benches/crossings.toml vref_loop`` gives vcm and vlo margins of 87.6 and
   90.0 deg at ss_lowrc, 87.3 and 90.7 at ff_hot_low and 87.6 and 90.8 at
   ff_highrc. vlo now sits 4 to 5 mV higher than with the ladder taps, so
   ``signoff sim signoff/pecgate.toml s2d_loop`` reads pg_s2d's output
   common mode 42.1 mV from vlo at ff_hot (38.1 mV before) and 15.7 mV at
   ss_cold; linearity, from the pad with pg_vref, reads 0.054 to 0.072 %
   (low range) and 0.29 to 0.89 % (high range), 0.86 % at ss_cold before
   the change (these two runs had the three 1200 um gates).

Input stage
-----------

Test charge
   The test charge enters the feedback taps through a 9 um by 9 um MIM
   capacitor on each side, one driven by tp and its dummy at vss. It is
   flagged in the low range and not in the high range, where the same
   charge meets a threshold five times higher (channel bench, every
   corner). A charge flagged in both ranges would need a
   capacitor five times larger on each tap node, which would put a pole near
   90 MHz into the input stage's feedback.

Settling and offset of the first cut
   The first-cut pg_s2d settles in 3.5 ns at tt and 4.0 ns at ss_cold, against
   a goal of 1 ns, so more of a pulse falls into the next window. The channel
   at tt measures a 50 mV tail residue of +0.7 mV equivalent where the plan
   expects -0.8 mV, and a pile-up residue of 10.5 mV for 9.2 mV. Its input
   pairs were sized for speed, and mismatch gives about 7.7 mV input-referred
   sigma (15 mV equivalent) on the stage alone. In the channel the 30-sample
   offset run of the CI sign-off gives 337 mV sigma. In about a third of the samples the gain
   read between the quiet and the 10 mV window is far from 2.4 mV/mV, so the
   offset drives some stage of those paths out of its range. Both stay open.

Noise of the first cut
   The noise bench estimates 386 uV equivalent at tt against 150 uV. The input
   stage gives 355 uV of it, against a budget line of 80 uV. Its common-mode
   correction sinks (nfet W=12 L=0.15, about 190 uA each) and fold sinks
   (W=40 L=2) put their noise differentially on the fold nodes, and the
   degenerated input pairs refer it to the input with little gain. The 1/f
   corner of the stage is 7.2 MHz. The OTA gives 102 uV against 22, mostly
   from its fold sinks (W=70 L=0.5). The fix is long, low-gm sinks, a small
   current share for the common-mode correction and more pair
   transconductance in both amplifiers. With the input stage and the OTA on
   their lines the estimate would be about 127 uV.

Latch gain
   The channel measures 2.4 mV at the latch input per mV of pulse at tt,
   against about 3.4 in the plan. The window gain is 6.4 rather than 7.5, and
   the sum node carries 796 fF against C_M's 300 fF. The lower gain raises the
   preamplifier's and the sampled noise lines in equivalent amplitude.

Reset noise on C_f
   The budget has no line for the kT/C left on C_f when the integrator's
   reset opens. Nothing after the integrator cancels it, and it adds at least
   20 uV.

Figures in the entries below come from ``signoff sim signoff/pecgate.toml
s2d_loop --corner C`` (crossings from ``benches/crossings.toml``), the noise
bench at tt and ``--samples 30`` at tt, run on 2026-12-23, unless an entry
names a hand run. Hand runs were made with a .spiceinit holding
``set ngbehavior=hsa`` and the corner headers that signoff writes, and are
not kept in the repository.

Loop bench fed from the kit's bias and reference
   s2d_loop now takes the stage current from pg_bias and vlo from pg_vref, so
   the output common mode is judged over the current that pg_bias gives at
   each corner. It prints ``input_offset_mv``, the output difference at zero
   input over the gain read in the same run, and ``cm_error_mv``, the worse of
   op and on from vlo. With an ideal 20 uA the first cut sat 57 mV above vlo
   at ff_hot; from pg_bias it sat 56 mV above.

Output common mode
   The CMFB pair was degenerated by about 15 kohm, so its loop gain was too low
   to hold the share sinks where each corner needs them. We tried three
   changes, with the worst corner's figure each:

   - RCM shortened from 15 to 8 and 5 um: 48 and 41 mV at ff_hot. The error
     hardly moves with the CMFB gain, because at ff_hot the fold node sits
     0.57 V high and the input pair leaves saturation.
   - The cascode bias diode MNCB widened from 1.1 to 1.25 to 1.8 um: the fold
     level then trades ss_cold against ff_hot, with 28 mV at ff_hot for the
     best width when the fold sinks carry about 150 ohm of degeneration.
   - The degeneration drawn as real res_high_po units (RFp, RFn 5.64 by 1.4 um,
     RFD a fifth of their width): 38.1 mV at ff_hot, 15.6 mV at ss_cold, 14.4,
     5.1 and 9.3 mV at the crossings, 1.7 mV at tt. This is the stage as it
     stands, with MNCB at 1.27 um, RCM at 10 um and a matching degeneration
     RXD2 under the reference-side diode.

   The common-mode row stays unmet at ff_hot (doc/attempts/s2d_output_cm.rst).
   Both margins hold at every corner and crossing (cm 47.9 to 68.9 deg,
   dm 66.9 to 74.7 deg).

Noise and offset of the stage as it stands
   The noise bench at tt gives 334.9 uV for the input stage (367.5 uV
   total), with a 1/f corner of 7.3 MHz. Over 30 samples at tt the stage's
   own input-referred offset has a sigma of 9.05 mV (gain 2.04 to 2.13). A
   per-device breakdown of the stage's output noise, weighted like the noise
   bench by the 25 ns window (a hand run that reads 314 uV for the same
   stage, about 6 % below the bench), puts 61 % in the 1/f noise of the CMFB
   share sinks MNXp and MNXn and 10 % in the thermal noise of the fold sinks.

Noise and offset attempts
   The degeneration that gives the high range its span refers every fold and
   tail current source to the input with a transconductance of about 1 mS.
   The three attempts below each removed the degeneration from the low range.
   None is in the schematic, and doc/attempts/noise.rst and
   doc/attempts/offset_sigma.rst give their figures.

   - Source switches across the degeneration in the low range (an nfet for the
     input pair, a pfet for the feedback pair) with 300/1.2 um pairs. The gain
     read 2.15 at tt and 1.02 at ss_cold: at 1.62 V and -20 C the input pair's
     sources sit at 0.9 V and the nfet switch does not conduct, and the two
     switches' resistances differ where they do.
   - Separate low-range pairs (300/1.2 um, one tail each, switched off by a
     pfet in series with the tail's source) beside the first-cut pairs for the
     high range, with the CMFB injecting into the fold nodes. The stage has a
     second operating point with both outputs near 1.64 V: the feedback pair
     cuts off, and the fold sinks then carry more than the input pair and the
     loads can give. A CMFB share that can fall below one pair device's current
     is what keeps the first cut out of that state.
   - The same pairs with the share kept, a cascode bias that holds the fold
     node 0.3 V below a replica of the input pair's source, and a 600 uA output
     stage. The stage's weighted noise in the same hand estimate fell to
     77.8 uV with a 525 kHz 1/f corner, and the input-referred offset sigma to 1.16 mV over 30 samples,
     at 2.5 mA. But at 1.62 V on the fast corners its CMFB pair runs out of
     headroom (176 mV off vlo at ff_hot_low), the high range reads a gain of
     1.55 at tt for a 250 mV step, and it settles in 4.6 ns. It was not taken
     into the schematic.

Settling
   The first cut settles in 3.49 ns at tt, 4.90 ns at ss_cold and 2.99 ns at
   ff_hot (5.29 ns at ff_highrc). The 100 ohm and 1 pF source with the pair's
   gate capacitance already takes about 0.5 ns to settle to 1 %, and the loop's
   unity-gain frequency is 100 MHz. In the third attempt above, a twice larger
   output stage and smaller Miller capacitors raised the unity-gain frequency
   to 262 MHz at 41 deg of margin, and the step still took 4.4 ns to settle,
   because the undegenerated pair clips its fold current on a fast 50 mV
   edge. The row stays unmet (doc/attempts/s2d_settling.rst).

Quieter share sinks in the stage as it stands
   Since 61 % of the stage's noise is the 1/f noise of the 12/0.15 um CMFB
   share sinks, five attempts gave them more gate area (40/0.5, 24/0.3,
   48/0.15, 24/0.15 and 18/0.15 um) and raised the diode and CMFB currents
   to keep the pole at their gates above the common-mode crossover. The
   stage's noise fell to 250 to 280 uV (noise bench at tt) and its offset
   sigma to 6.1 to 6.5 mV (s2d_loop, 30 samples at tt), short of the 80 uV
   line and 1 mV aim: the fold sinks and the degenerated pairs come next. Each
   of them loses the output common mode at some corner (worst 44 to 112 mV),
   either because a balanced share ratio costs common-mode margin (down to
   30 deg), or because at 1.62 V and 85 C the CMFB pair runs into triode
   under the larger share sinks' gate voltage, or because the fold level
   trades ss_cold against the fast corners. The schematic keeps the first
   pass's stage; the attempts' netlists stay in build/scratch
   (doc/attempts/noise.rst 5 to 7, offset_sigma.rst 5 and 6,
   s2d_output_cm.rst 4 to 8, s2d_settling.rst 5). The fix remains separate
   undegenerated low-range pairs with a CMFB that has headroom at 1.62 V on
   the fast corners.

Schematic drawn with wires
   pg_s2d_amp.sch is drawn with wires: bias on the left, then the input and
   feedback pairs with their tails above them and their degeneration between
   the sources, the folded cascode with its sinks and their degeneration at
   the bottom, the two output stages with their Miller networks, and the
   common-mode feedback on the right, vdd along the top and vss along the
   bottom. It is edited in xschem.
   ``make netlists`` gives the same pg_s2d netlist as before the redraw
   (compared with diff).

Fold level from a replica of the input pair
   Taking the cascode bias from a replica of one input pair device less a
   resistor drop held the output common mode within 6 to 13 mV at tt, but at
   1.62 V and 85 C it set the fold node to 0.30 V, below what the fold sinks
   need there (0.29 V of Vdsat plus their degeneration), and the stage lost
   its operating point (outputs at 0.07 V). The window between the sinks'
   headroom and the input pair's saturation is about 0.1 V wide at that
   crossing, so the fold level has to follow the sinks' current as well
   (doc/attempts/s2d_output_cm.rst, attempt 9, hand runs of the signoff
   decks). Not in the schematic.

Settling is the loop's bandwidth
   A 5 mV step settles in 3.45 ns and a 50 mV step in 3.49 ns (hand runs of
   the tt s2d_loop deck), so the stage as it stands does not slew. Smaller
   Miller capacitors raise the unity gain to 169 to 233 MHz but take the dm
   margin to 48 to 55 deg and settle slower (4.4 to 5.1 ns), even with the
   output stages doubled: the output pole limits
   (doc/attempts/s2d_settling.rst, attempt 6).

Layout
------

Figures below come from ``signoff run signoff/pg_integrator.toml`` (the
subtraction bench on the extracted core at tt, ss_cold and ff_hot) and from
``signoff sim signoff/pecgate.toml BENCH --corner C`` with pg_integrator's
layout key, on 23 December 2026.

Staggered gate contacts
~~~~~~~~~~~~~~~~~~~~~~~
At gate lengths under 0.3 um Magic's generator puts the gate contacts of a
multi-finger cell alternately above and below the fingers, so a
source/drain stub leaving downwards would meet a gate pad. The first build
read back three gates too few, and the extraction shorted vdd, vss and five
signal ports. Fix: the script checks the number of strips and gates it reads
back from every generated cell and stops on a difference, and draws a
short-channel device as one single-finger cell a finger, in the same order.

MIM keep-out
~~~~~~~~~~~~
Magic's full rules gave 2,512 capm.11 errors (metal3 of another net within
1.34 um of a MIM) and 314 met3.3d errors: the top-plate stub's via3 sat 0.38
um below the bottom plate. Fix: the top plate leaves by a metal4 stub to a
via3 1.2 um beyond the plate, and capacitor rows keep 1.2 to 1.7 um of
margin. Zero errors in both decks since.

Long buses on the hold nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first floorplan put the array above all the transistor rows and joined
every array net on a bus at the left edge. The buses of a pair ran side by
side for 500 um: bottom0p carried 136 fF (55 fF to bottom0n, 33 fF to
held1n), and subtraction_ratio_drawn read 0.0015 to 0.058. Fix: the
switches, bootstraps, drivers, OTA and input resistors sit in a band between
the two halves of the array (the lower half's plates leave upwards), a net
in several channels gets its own bus beside its pins, and buses keep 5 um
apart. bottom0p fell to 20 fF and the ratio to 0.1705 (ss_cold) to 0.1734
(ff_hot).

Bootstrapped gates
~~~~~~~~~~~~~~~~~~
With the bootstraps in rows of their own, gatetrackp carried 67 fF against
the 100 fF bootstrap capacitor. At ss_cold the track switch of C_M then had
0.71 V of gate drive, heldp lagged outp by 90 mV at the end of tracking,
and the ratio read 0.183. Fix: each bootstrap sits under its switch (the
switch row places a switch over its bootstrap), and tracks are 0.7 um apart;
gatetrackp fell to 40 fF and the ratio to 0.1705 at ss_cold.

Injection onto the sum nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With buses 3 um apart the injection bench first read 25 mV equivalent at tt
when scaled by the C_S0 transfer, and the bench was then changed to scale by
the C_M transfer (the other path's own window, as the row is meant). initb
coupled 6.9 fF to resistorn and under 0.3 fF to resistorp, rd1late and trk1d
4 fF each to bottom1n alone. Attempt: drivers moved into the band and buses
5 um apart, which gave 0.28 mV (tt) and 0.26 mV (ss_cold), but the buses that
no longer fit went round the array: 303,000 um2, 10.3 pF of wiring, and
subtraction_ratio_drawn 0.048 (ss_cold) and 0.190 (ff_hot). Keeping the buses
of a pair 10 um from others gave 13.9 mV at tt, since the greedy placement
then put p and n in different surroundings. The layout with buses 3 um apart
passed the drawn core's sign-off and read 4.41 mV (tt), 0.76 mV (ss_cold) and
5.35 mV (ff_hot): extracted, bottom1n ran between the buses of trk1d and
rd1late (5.8 fF each, under 0.2 fF to bottom1p) and bottom1p beside rd1d,
and trk1d falls after C_S1's bottom plates float, so its share lands on sn
alone at the read. Cause: the script kept buses apart but did not give the
two sides of a pair the same neighbours. Fix: the buses of a pair are one
unit of five metal3 lines (vss shield, p, shield, n, shield, 2 um apart);
for the sum nodes and both plates of C_S, the two tracks of a pair in a
channel run over one extent, since the n units sit in the other half of the
array and a track reaching only one half crossed the other half's stubs on
one side (held1p's stub gave bottom1n 1.9 fF, held1n's gave bottom1p 0.1 fF); no
other bus passes within 3 um of a stub of the sum nodes or of C_S's bottom
plates. Injection now reads 0.214 (tt), 0.297 (ss_cold) and 0.214 mV
(ff_hot), met; subtraction_ratio_drawn 0.1646 to 0.1656; 243,870 um2 (runs
and attempts in the attempts record of this row, 23 December 2026).

Shields on the bootstrapped gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With every pair shielded, the bootstrapped gates of the track switches
carried 65 to 104 fF against the 100 fF bootstrap capacitor, and
subtraction_ratio_drawn read 0.2048 at ss_cold; with the gates shielded on a
second layout, C_S0's transfer at ss_cold halved and injection read 3.8 mV.
Cause: the gate drive of a bootstrapped switch falls with the capacitance on
its gate (see Bootstrapped gates above), and a shield adds it. Fix: the gates
keep single buses; their pair sides are not mirror images anyway, since each
gate runs from its own bootstrap to its own switch.

Buses pushed away from their pins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The wider pair units left less room in the band, and the greedy placement
pushed the bus of gatepass22 (inside the bootstrap of C_S0's p-side track
switch) 110 um from its pins: 41 fF against 33 fF on its partner. On
another placement gatetrack1p carried 80.0 fF against 68.3 fF on
gatetrack1n, and injection read 1.34 mV at ss_cold, where the two track
switches of C_S1 then leave their held nodes at different distances from
the outputs. Cause: buses were placed in the order of their nets' first
pins, so the array's long buses took the band first. Fix: the bootstraps'
own nets and their gates are placed first, then the virtual-ground pair,
then the rest; the six track gates now carry 38.7 to 59.9 fF, each within
1.9 fF of its partner.

Range ratio on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
range_gain_ratio read 4.577 (tt) and 4.144 (ss_cold) on the extracted core
(`signoff sim signoff/pecgate.toml range`, runs rng0_tt, rng0_ss_cold)
against 4.972 on the schematic (tt). The held integral fell 21% in the low
range and 14% in the high range. Causes, from the extracted netlist and from
the range deck rerun in ngspice with single wiring capacitors removed (tt):

- 2.47 fF from top to bottom plate inside every generated MIM unit (Magic
  extracts it from the cell alone; not wiring), 25 fF of virtualp to outn.
- rangep (floating in the low range, so it follows outn) to virtualp 16.6
  fF, mostly from parallel metal1 stubs in the switch row: the virtual-ground
  pair had the tracks farthest from the row, so its stubs ran long beside
  the range switch's rangep stubs. Removing every virtual-to-output-side
  capacitor gave 4.80; keeping the 2.47 fF units, 4.68.
- Output load: outp and outn had 550 and 605 fF to vss, mostly from the vss
  shields 0.42 um beside their tracks. Setting both to 250 fF gave 4.71.
  The low range, with five times the swing, is the one that loses.

Fix: the virtual-ground pair takes the pair tracks nearest each row, the
output pair the next ones (short stubs), and outp and outn keep a free
track on either side from their shields. rangep-virtualp fell to 8.0 fF,
outn-virtualp to 29.5 fF, outp and outn to vss to 389 and 445 fF, outp to
outn from 38 to 28.5 fF. range_gain_ratio now reads 4.658 (tt), 4.302
(ss_cold) and 4.347 (ff_hot) (runs rng6_tt, rng6_ss, rng6_ff), still
unmet. subtraction_ratio 0.1740 (tt, run sub6_tt); the drawn core's
sign-off passes (subtraction_ratio_drawn 0.1740 tt, 0.1714 ss_cold, 0.1755
ff_hot; 229,570 um2). injection_imbalance on this layout: 4.41 mV (tt)
and 0.76 mV (ss_cold) (runs inj6_tt, inj6_ss). The step before, with the
output pair in its old place, read 4.656 (tt), 4.210 (ss_cold), 4.346
(ff_hot). Also tried: free tracks beside rangep, rangen, loadp
and loadn as well, 4.603 (tt), and two free tracks beside the outputs,
4.660 (tt) for 57 um more height, and the range and load pairs on the
tracks after the outputs, 4.659 (tt); all dropped. What is left, from the
same ngspice reruns on the rng3 deck (tt): without any wiring capacitor 4.97, without the outputs'
capacitance to vss and to each other 4.88, without the virtual-ground
nets' to output-side nets 4.84. The output tracks cross the whole array
width in about 20 channels, and every unit carries its 2.47 fF; routing
alone will not reach 4.8 at ss_cold.

With the pair buses shielded (section Injection onto the sum nodes)
range_gain_ratio reads 4.436 (tt), 4.442 (ss_cold) and 4.214 (ff_hot)
(`signoff sim signoff/pecgate.toml subtraction range --corner
tt,ss_cold,ff_hot`, 23 December 2026). A layout that differed only in the
order in which the buses were placed read 4.816, 4.211 and 4.426, so the
extracted figure moves by up to 0.4 with the placement alone, at
different corners in different directions; its cause is not found yet.

More on the range ratio: offsets, C_eq and the OTA current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the layout before the shielded pair buses, the range bench subtracts the output at 14.5 ns from the held output. On the
extracted core the output is still settling there from the track start (the
common mode dips when C_M joins the outputs and recovers in about 8 ns
instead of 1.5), so each range carries an offset of about -3.3 mV (tt) and
+3.5 mV (ss_cold), alike in both ranges, which moves the ratio by about 0.2
either way. Taken from two runs (0 and 40 mV), the gain ratio is 4.419
(tt), 4.521 (ss_cold) and 4.197 (ff_hot): the low range loses 18 % of its
gain against the schematic and the high range 7.5 %. The loss follows the
output load through e = (1 + C_o/C_f)/(gm R). Seven attempts, among them
C_eq up to 150 units a side (simulated), C_eq switched at the output, and 1.5
and 2 times the OTA current, are in doc/attempts/range_gain_ratio.rst; none
reaches 4.8 at every corner with what can be drawn.

The channel on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the layout before the shielded pair buses (section Injection onto the
sum nodes), with pg_integrator's layout key set by hand (``signoff sim`` on a copy of
signoff/pecgate.toml with the channel's time-out raised to 90 minutes,
23 December 2026), the channel at tt missed 4 cases in the low range and 1
in the high range, against none on the schematic. One channel run took
about 22 CPU minutes, against 10 on the schematic, so the six channel runs
of function_typical and function_corners would take the CI run past its 30
minutes. Low range: code 55 (A 56, B 53; the schematic trims to 40), tail
residue 6.71 mV, pile-up residue 20.7 mV, reference deviation 22.9 mV;
missed windows 2 (tail flagged at code 41), 22 and 25 (lone 10 mV under a
threshold trimmed at 10.3 mV) and 40 (test charge). High range: code 48 (A
42, B 53), window 2 missed.

Cause, from an eight-window run of the same deck with the integrator
outputs printed (schematic against extracted, tt): the integrator outputs
open each window with their common mode at 0.74 to 0.76 V from the second
frame on (0.88 V on the schematic, vcm 0.90 V), and the first window after
release integrates 38 mV where the schematic integrates 68 mV. Each frame
the track start joins C_M's plates, parked at vlo by the move, to the
outputs, which pulls their common mode down by 150 to 250 mV; on the
schematic the CMFB recovers in about 1.5 ns, on the extracted core in about
8 ns, and the track switch closes 2 ns later because its bootstrapped gate
and rstd carry their wiring. The window then opens with the OTA off its
common mode. The trim measures the gain in the first window after release,
reads it about half of the true one, and so sets the threshold at twice the
intended amplitude. Removing every wiring capacitor to vss from the
extracted netlist brings the recovery back to about 2.5 ns; no single net
holds it. A what-if on the same extracted netlist, with the output branches
carrying 3.2 times their current (fold sinks 1.5 times, the CMFB's control
pfets, the output cascodes and the replica scaled to match), lifted the
common mode at the window openings only from 0.74 to 0.79 V and left the
held values within 3 % (first window 39 mV). So the control pfets' gm is
not what limits; the first window after release also holds about 30 %
less than later windows of the same amplitude on the extracted core. What
is left to mend: the track start's common-mode step, the first window
after release, and the output load that e sees.

On the layout with the shielded pair buses the channel at tt in the low
range misses no case (codes A 38, B 40, set 39; ``signoff sim
signoff/pecgate.toml channel --corner tt --at rng=0``, 23 December 2026):
most of what the earlier run showed came with the unequal coupling of the
control buses to the two sides of each pair. It still misses 2 cases in the
low range and 5 in the high range at ss_cold, where the 50 mV tail residue
reads 9.9 mV (1.2 mV on the schematic), also on commit c3ea7f5 with the
references' own divider and the wider OTA pair; tt in the high range and
ff_hot in both ranges miss none. The cause at ss_cold is not found yet.

C_eq at the output through a transmission gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
C_eq was switched at its bottom plate to vss, so in the low range its plate
floated and hung on each output through C_eq (loadp 250 fF to vss), and
range_gain_ratio on the extracted core read 4.248 to 4.481. Cause: a
floating plate loads the low range in proportion to C_eq, so a larger C_eq
could not close the ratio (attempt 4 of the range ratio record); a switch
at the output needs to conduct at vcm, where at ss_cold and 1.62 V no plain
switch does (attempt 5). Fix: C_eq (98 units a side, its bottom plate at
vss) joins the output through a transmission gate of nfet_01v8_lvt (W=40,
nf=4, L=0.15) and pfet_01v8_lvt (W=80, nf=8, L=0.35), driven by its own
switch driver from rng, about 180 ohm at vcm at ss_cold and 1.62 V; a small
nfet ties C_eq's plate to vss in the low range. The size of C_eq follows
the extracted output load (outp 588 fF, of it 305 fF to vss), so the
schematic alone now reads range_gain_ratio 5.53 at tt, above the band: the
row is judged on the extracted core, which signoff/pecgate.toml now
simulates. ``signoff sim signoff/pecgate.toml subtraction range linearity
reset_state injection --corner tt,ss_cold,ff_hot`` (23 December 2026, commit
fd7e581's sources): range_gain_ratio 4.970 to 5.041, subtraction_ratio
0.16336 to 0.16357, inl_low at most 0.067 %, inl_high at most 1.19 %, the
reset_state rows at most 19.5 and 0.98 mV, injection_imbalance at most
0.431 mV, all met.

Array rows chosen by a fixed count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With more rows of C_eq the capacitor rows below the middle of the array
sent their plates' stubs the wrong way and C_S's bottom-plate stubs crossed
the other half: subtraction_ratio read 0.157. Cause: the script picked a
row's direction and the band's place by ``$r < 8``, the row count of the
first floorplan. Fix: both follow the middle of the half-row table. The
ratio came back to 0.1634.

Bus placement order and the planted layout fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
C_S's bottom-plate buses are now placed right after the virtual-ground pair
(their capacitance to ground divides the subtracted charge), and C_eq's
plate and gate lines last. With the C_eq change of the same
step, bottom0p fell from 42.7 to 34.5 fF and bottom1p from 81 to 63.3 fF. The planted fault that kept only the
middle shield of those pair units then no longer moved the injection row
(0.40 to 0.44 mV against 0.41 to 0.43 mV without it), since no control bus
landed beside them. The fault now also places those buses in pin order with
the other nets, as the layout did when the fault was first written, and
rd1d then runs 2.2 um from bottom1p and trk1d 1.7 um from bottom1n:
injection reads 18.9 mV at tt on it (``signoff sim
signoff/pg_integrator.toml injection`` on a patched copy).

Gain of the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~
The offset bench reads a preamplifier-output gain of 5.31 and 5.79 mV/mV
on the two paths at tt without mismatch, against 8.76 and 8.85 on the
schematic core (``signoff sim signoff/pecgate.toml offset --corner tt
--samples 0`` on both, 23 December 2026). The 10 mV window's integral falls
by 14 % (60 against 70 mV between the outputs) and the sum-node signal by
another 19 % (18.0 against 25.7 mV): mp and mn carry 111 and 108 fF of
wiring, 76 and 69 fF of it to vss, which the schematic's sum nodes did not
have. The bench's typical gain is now the extracted figure, 5.55 mV/mV.
The trim measures the gain it uses, so the decisions do not depend on it,
but every figure referred to the input through it (offset, noise) grows by
the same factor. Not mended yet.

Reset-state common mode on the extracted load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the extracted core the outputs in the reset state sit 42.7 mV below vcm
when path A's reset opens at tt (18.7 mV on the schematic), and 50 to
110 mV below it through the first frames at ss_cold. Seen in a 260 ns run
of the channel deck with the integrator outputs written out (tt, high range,
and ss_cold, low range): each track start pulls the common mode down by
about 120 mV (C_M's plates at vlo join the outputs), and the reset-state
common-mode amplifier brings it back with an undershoot and a tail that is
still 40 mV short 23 ns later. The CMFB control node carries 115 fF of
wiring to vss against its 190 fF of sense capacitors, from its long track
beside vss in two array channels and its bus through the band. A what-if
with the amplifier's tail four times wider read 30.3 mV and still rang.
In the high range at tt, after a full-scale window, a path's outputs keep
19 mV of difference at the end of reset and drift to 31 mV during the next
window, which the channel decides as a hit (window 32); a what-if with the
output short twice as wide left this unchanged, so the short is not what
holds it. These keep function_typical, function_corners and
integrator_release open (signoff/pending; attempts in
doc/attempts/extracted_channel.rst).

The reset-state bench against the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The reset_state bench read 19.5 mV at release while the channel read
42.7 mV, since it used ideal references and no track start came before its
reading. Rebuilt as a sequence on two extracted cores with pg_vref and
pg_bias, its first version drove the phases from sources with 100 ps edges
on the clock steps. It then read the release as the channel does, but at
ss_cold in the low range it read the common mode 183 mV from vcm at path
A's second opening, where the channel stands 146 mV from it half a
nanosecond before its own int edge. Cause: each
track start pulls the common mode down over about 5 ns, so a reading half a
nanosecond before int rises sits on a steep slope, and the sequencer's own
edges (near 1 ns at ss_cold) turn the track switches on about half a
nanosecond later than ideal edges do. Fix: the bench takes its phases from
the mapped sequencer, as the channel does, and finds each int and trk edge
in the run. It now reads 144 mV at that opening (144 to 183 mV over all of
them) and 42.7 mV at release at tt, the channel's figure (``signoff sim signoff/pecgate.toml reset_state``
and a hand run of the channel deck to 242 ns, 23 December 2026, commit
a74668d's circuit). The sequencer about doubles the bench's CPU time.

Benches that start with the C_S tracks low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the compact core the subtraction bench read a ratio of -0.0008 at
ss_cold (0.029 on the schematic) and the injection bench 1.23 mV, while
the channel subtracted at the same corner. Both benches began at step 7 of
a frame with trk0 and trk1 low, so the track-extension latches
(pg_track_extend) came up in whatever state the operating point gave
them. At ss_cold a latch came up set, its track bootstrap was switched on
before it had ever charged, and the C_S under test never tracked. In the
channel every run begins in the sequencer's reset state, where every track
is high and clears the latches. Fix: both benches hold trk0 and trk1 high
for their first 2 ns. They now read 0.1648 and 0.144 mV at ss_cold on the
extracted core (``signoff sim signoff/pecgate.toml subtraction injection
--corner ss_cold,tt``, 2026-12-23). A core powered up with its phases
anywhere but the reset state would show the same fault until its first
full track, which the sequencer's reset rules out.

The compact core in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the compact core extracted (circuit of commit d6ee7d2, read and park
bootstraps beside the hold switches) the channel misses no case at tt,
ss_cold or ff_hot in either range, and the reference error reads at most
8.85 mV, at ss_cold (``signoff sim signoff/pecgate.toml channel --corner
tt,ss_cold,ff_hot``, 2026-12-24). With those bootstraps in the bottom row
it missed 4 cases in the low range and 7 in the high range at ss_cold,
with tails left unsubtracted, and the reference error read 10.26 and
10.36 mV there. The reset_state bench on the same core still reads the
outputs 62 to 95 mV from vcm at the window openings, against 21 to 30 mV
on the same schematic, since the common mode depends on the outputs'
wiring, 461 and 470 fF against a budget of 321 fF. The next circuit step
(the reset-state common-mode amplifier kept on until the first move, and
the reset bootstraps charged from vcm) has been tried on the schematic but
is not drawn yet, so it is not part of this core.

Read and park gates on the compact core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The compact redraw put all 15 bootstraps in one row at the bottom of the
core, so the gates of the read switches (gateread0, gateread1) and of the
park switches (gatepark) each ran about 200 um, up a riser, along the
control corridor beside each other and up a column to the gate band: 38 to
44 fF against the bootstrap's two units of about 100 fF. At ss_cold these
gates rose to only 1.70 to 1.81 V, so a read switch had about 0.9 V of
gate drive at vcm. At the latch strobe C_S0 had subtracted
0.110 and C_M's move was 94 % done; the subtraction bench read 7 ns after
the edges at one amplitude and did not see it. Fix: the bench reads at the
strobe as a slope over two amplitudes (subtraction_ratio_strobe), and the
three bootstraps sit on the vss rail right of the hold switches, each gate
a short riser onto its line (12.9 to 14.1 fF). The gates now reach 2.01 to
2.07 V at ss_cold and the strobe share reads 0.1659 to 0.1674 over the
three corners (``signoff sim signoff/pecgate.toml subtraction --corner
tt,ss_cold,ff_hot``, 2026-12-24). This is the fault of the first drawn
core's track gates (Bootstrapped gates, above) met again: a bootstrap
belongs beside the switch it drives.
