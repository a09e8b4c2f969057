Noise: input-stage attempts
===========================

The row holds the channel's noise estimate to 150 uV at tt. The input stage's
line in the budget is 80 uV, and the stage as it stands gives 334.9 uV of the
367.5 uV total (``signoff sim signoff/pecgate.toml noise --corner tt``,
2026-12-23), with a 1/f corner of 7.3 MHz. The stage figures below are hand
estimates from the stage's own .noise, weighted by the 25 ns window and
scaled by 2.03 to equivalent amplitude. The estimate reads 314 uV for the
stage as it stands, about 6 % below the noise bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Stage noise
     - Why it fell short
   * - 1
     - CMFB gain and fold-sink tracking only (the schematic)
     - 314 uV (bench 334.9 uV)
     - 61 % is the 1/f noise of the short CMFB share sinks, which a share at
       least as large as one pair device's current keeps
   * - 2
     - low-range degeneration shorted by source switches, 300/1.2 um pairs
     - not read
     - gain 2.15 at tt and 1.02 at ss_cold, where the input pair's switch
       does not conduct
   * - 3
     - separate undegenerated low-range pairs, CMFB injected into the fold
       nodes
     - not read
     - a second operating point with both outputs near 1.64 V
   * - 4
     - separate low-range pairs, long degenerated share, replica-set fold
       level, 600 uA output stage
     - 77.8 uV, 1/f corner 525 kHz
     - CMFB out of headroom at 1.62 V fast (176 mV off vlo), high-range gain
       1.55 at tt, settling 4.6 ns; not taken into the schematic

Attempt 4 shows that the stage line can be reached in the low range with
pairs of about 300/1.2 um that carry 200 uA each and no degeneration. What
is left to do is a CMFB with headroom at 1.62 V on the fast corners and a
high-range pair set whose loop gain holds 2.0 for a 250 mV step. With the
stage at 78 uV and the OTA at its line the estimate would be about 127 uV.
