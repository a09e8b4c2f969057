Design notes
============

These notes keep each design failure met while building pecgate, with its
cause and the fix, and the facts that a later change must not lose.

Sequencer
---------

The sequencer counts the ten steps of a frame with a five-bit Johnson counter
and a copy of it taken on the falling edge. Each phase is a product of
literals of these registers, so only one input of any gate moves on an edge
and no phase can glitch. Arming flags and window parities change on falling
edges, when no step decode moves.

Reset and the first window
   rst_n clears every register asynchronously and holds both paths in reset
   (int low, trk, trk0, trk1 and rst high, dec, move and lat low, hit low).
   Its release must meet the recovery time to the next rising clk edge. That
   edge is the first after release, and the tenth (nine edges later) opens
   path A's first window. Path A leaves reset at 9.5 of the first frame and
   path B at 4.5 of the second, so both first windows are whole ones, and the
   first hit bit is A's first decision, loaded at 8.5 of the second frame.
   Benches time their pulses from clk and rst_n alone.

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
   and the refresh keeps it.

Loading of vcm
   A first version of the fix drove the outputs to vcm in every rst phase.
   The OTA's common-mode current imbalance then flowed into vcm, about 14 uA
   a channel in an .op of pg_channel with vcm held by a source, and in the
   debugging transient it pulled vcm down by 75 mV and vlo by 45 mV through
   the shared divider. The initialisation now acts only in the reset state. The
   same current still flows while rst_n is low, so vcm starts about 75 mV low
   after release and recovers with the decoupling's time constant of about
   75 ns. Sixteen channels on one divider need a vcm buffer, which is an
   open item of the array.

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

Input stage
-----------

Test charge
   The test charge enters the feedback taps through a 9 um by 9 um MIM
   capacitor on each side, one driven by tp and its dummy at vss. It equals
   a 10 mV pulse in the low range (about 23 mV at the latch input at tt), so
   it is flagged there and, being a fifth of the smallest flagged pulse, not
   flagged in the high range. A charge flagged in both ranges would need a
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
then put p and n in different surroundings. The committed layout is the one
with buses 3 um apart, which passes the drawn core's sign-off and reads
4.53 mV at tt (read of C_S1) and 0.90 mV at ss_cold (`signoff sim
signoff/pecgate.toml injection`), so injection_imbalance is unmet; the symmetry
of the buses of a pair is not enforced by the script, only their distance,
and that is what is left to mend.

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
