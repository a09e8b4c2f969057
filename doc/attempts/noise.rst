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
   * - 5
     - share sinks MNXp, MNXn 40/0.5 um (from 12/0.15), diode 10/0.5 um,
       CMFB tails and pair 20 um wide (about 50 uA a side), RXD 1.41 by 8.5 um
     - bench 252.65 uV (total 292.09), 1/f corner 1.36 MHz
     - output common mode 60.8 mV off vlo and CM margin 30.0 deg at tt;
       settles in 4.77 ns
   * - 6
     - share sinks 24/0.3 um, diode 7/0.3 um (share twice the diode current),
       CMFB tails and pair 40 um wide (about 100 uA a side), RXD 1.41 by
       2.8 um
     - bench 273.91 uV (total 311.03), 1/f corner 2.6 MHz; hand estimate
       247 uV, of it 36 % still the share sinks' 1/f noise and 17 % the fold
       sinks' thermal noise
     - output common mode 75.8 mV off vlo at ff_hot_low (the CMFB pair in
       triode, Vds 0.23 and 0.18 V against Vdsat 0.28 and 0.32 V) and
       53.2 mV at ff_hot
   * - 7
     - share sinks 48/0.15 um (the area of 6 at a lower Vgs), diode 10/0.15
       um, CMFB as 6
     - bench 280.61 uV (total 317.37), 1/f corner 3.1 MHz
     - output common mode +46.8 mV at ff_hot, +43.9 at ff_hot_low, -26.0 at
       ss_cold

Attempt 4 shows that the stage line can be reached in the low range with
pairs of about 300/1.2 um that carry 200 uA each and no degeneration. What
is left to do is a CMFB with headroom at 1.62 V on the fast corners and a
high-range pair set whose loop gain holds 2.0 for a 250 mV step. With the
stage at 78 uV and the OTA at its line the estimate would be about 127 uV.

Attempts 5 to 7 keep the stage as it stands and give its CMFB share sinks
more gate area, with the diode and CMFB currents raised so that the pole at
the share sinks' gates stays above the common-mode loop's crossover. Bench
figures are ``signoff sim signoff/pecgate.toml noise --corner tt -j 1
--samples 0`` on 2026-12-23 with the attempt's netlist put in place of the
schematic's in ``build/cells``; the hand estimate is the stage's own .noise
as above. They bring the stage from 334.9 uV to 250 to 280 uV, which is not
its 80 uV line: with the share quiet, the fold sinks and the pairs' own
noise, referred through the roughly 0.8 mS of the degenerated pairs, are
next. Each of them also moves the output common mode that the first pass
tuned across corners (doc/attempts/s2d_output_cm.rst, attempts 4 to 7), so
none is in the schematic. The stage line needs undegenerated low-range
pairs, as attempt 4 shows.
