s2d_settling: attempts
======================

The row holds pg_s2d's 1 % settling after a 50 mV step from a 100 ohm and
1 pF source to 1.5 ns at every corner. Figures are from ``signoff sim
signoff/pecgate.toml s2d_loop`` at tt unless stated, or from hand runs of the
same deck.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Settling
     - Why it fell short
   * - 1
     - the first cut, driven from pg_bias and pg_vref
     - 3.49 ns (ss_cold 4.90, ff_hot 2.99, ff_highrc 5.29)
     - loop unity gain at 100 MHz with 69 deg; the source alone with the
       pair's gates takes about 0.5 ns
   * - 2
     - 300/1.2 um undegenerated low-range pairs, Miller capacitor 18 um
       square
     - 5.4 ns
     - the undegenerated pair clips its fold current on the fast edge, unity
       gain 100 MHz
   * - 3
     - as 2 with a 600 uA output stage (40 um pfet, 60 um with the 12 um
       capacitor) and Miller capacitors of 18, 14 and 12 um
     - 4.6, 5.2 and 4.4 ns
     - unity gain up to 262 MHz, but the margin falls to 41 deg and the step
       is still slew-shaped
   * - 4
     - as 2 with lead capacitors of 12 and 28 um square
     - 5.5 and 5.0 ns
     - the lead capacitor moves the margin, not the speed
   * - 5
     - the schematic with larger CMFB share sinks (attempts 4 to 8 of
       doc/attempts/s2d_output_cm.rst)
     - 4.5 to 4.8 ns with 0.3 and 0.5 um share sinks; 3.37 ns at tt and
       4.31 ns at ff_hot with 48/0.15 um
     - the share sinks' drains load the fold nodes and their gates slow the
       common-mode loop; the dm unity gain stays near 100 MHz
   * - 6
     - the schematic with Miller capacitors 8 and 7 um square (from 11), and
       with the output stages doubled (40 um pfet, 100 um nfet)
     - 5.12 ns (8 um); 4.73 and 4.40 ns with the doubled output stages
     - unity gain 169, 194 and 233 MHz, but dm margin 55, 55 and 48 deg and
       CM margin 31 to 38 deg: the output pole, not the first stage, limits

The row needs a loop near 400 MHz with 60 deg of margin together with the
pair area that the offset row asks for, which this folded two-stage
differential-difference amplifier does not give at these currents.

The schematic's step settles linearly: 3.45 ns for a 5 mV step against
3.49 ns for 50 mV, and the error falls from 0.94 at 0.5 ns after the step to
0.44 at 1.5 ns and 0.01 at 3.5 ns, the shape of a well-damped loop near
100 MHz, not of a slewing one. Attempt 6 and these figures are hand runs of
the s2d_loop deck that ``signoff sim signoff/pecgate.toml s2d_loop --corner
tt`` writes, with its .spiceinit (``set ngbehavior=hsa``) and the changed
sizes in its copy of the cells, on 2026-12-23.
