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

The attempt 4 figure was read with that netlist put in place of the
schematic's in ``build/cells``. At 2.03 mV equivalent per mV it is worth
2.4 mV, and with the other lines of the budget (1.07 mV) the channel would
sit near 2.6 mV. The pairs alone give 0.97 mV (two pairs of 13 mV um over
360 um square each), so 0.6 mV needs about three times that area, which the
settling row cannot afford.
