Offset sigma: input-stage attempts
==================================

The row holds the channel's untrimmed offset to 3 mV sigma over 30 samples at
tt. The plan gives the input stage 0.6 mV input-referred, worth about 1.2 mV
equivalent. s2d_loop prints the stage's own input-referred offset as
``input_offset_mv`` (``signoff sim signoff/pecgate.toml s2d_loop --corner tt
--samples 30``, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Input-referred sigma
     - Why it fell short
   * - 1
     - CMFB gain and fold-sink tracking only (the schematic)
     - 9.05 mV
     - the share and fold sinks refer to the input through the 1 mS of the
       degenerated pairs
   * - 2
     - low-range degeneration shorted by source switches
     - not read
     - gain 1.02 at ss_cold
   * - 3
     - separate undegenerated low-range pairs, CMFB into the fold nodes
     - not read
     - second operating point with the outputs near 1.64 V
   * - 4
     - separate 300/1.2 um low-range pairs, long degenerated share (attempt 4
       of doc/attempts/noise.rst)
     - 1.16 mV
     - the same run shows its CMFB and high-range faults; not taken into the
       schematic
   * - 5
     - share sinks 40/0.5 um with a faster CMFB (attempt 5 of
       doc/attempts/noise.rst)
     - 6.08 mV (gain 2.04 to 2.14)
     - output common mode 60.8 mV off vlo and CM margin 30.0 deg at tt
   * - 6
     - share sinks 24/0.3 um, share twice the diode current (attempt 6 of
       doc/attempts/noise.rst)
     - 6.48 mV (gain 2.05 to 2.14)
     - output common mode 75.8 mV off vlo at ff_hot_low

The attempt 4 figure was read with that netlist put in place of the
schematic's in ``build/cells``. At 2.03 mV equivalent per mV it is worth
2.4 mV, and with the other lines of the budget (1.07 mV) the channel would
sit near 2.6 mV. The pairs alone give 0.97 mV (two pairs of 13 mV um over
360 um square each), so 0.6 mV needs about three times that area, which the
settling row cannot afford.

Attempts 5 and 6 were read with ``signoff sim signoff/pecgate.toml s2d_loop
--corner tt -j 2 --samples 30`` (2026-12-23) with the attempt's netlist in
place of the schematic's. A share sink with 11 and 4 times the gate area of
the schematic's takes about a third off the stage's offset; the rest comes
from the fold sinks and the two degenerated pairs, referred through about
0.8 mS, so the row still needs the undegenerated low-range pairs of attempt 4.
