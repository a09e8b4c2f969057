Crossings and channel mismatch
==============================

These runs sit outside CI. ``make crossings`` runs each block's shortest
bench at slow and cold (ss_cold) and at the three crossings of
``benches/crossings.toml``, all at 1.62 V, then the channel at fast and hot
at low supply in both ranges. ``make channel-mismatch`` runs the channel on
five mismatch samples at tt in the low range. Every figure below comes from
those two targets, run on 2026-12-23 at commit 1627046, on the schematic.
That commit's sequencer dropped A's trk in steps 6 to 8 of the first frame,
which the next commit moved to steps 1 to 3; the block benches do not use the
sequencer.

The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - res and cap
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - high
     - 1.62 V
     - -20 C
   * - ff_hot_low
     - ff
     - low
     - 1.62 V
     - 85 C
   * - ss_lowrc
     - ss
     - low
     - 1.62 V
     - -20 C
   * - ff_highrc
     - ff
     - high
     - 1.62 V
     - 85 C

Blocks
------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
     - Limit
   * - Subtraction ratio (subtraction)
     - 0.1646
     - 0.1646
     - 0.1649
     - 0.1649
     - 0.16 to 0.18
   * - Range gain ratio (range)
     - 4.926
     - 4.842
     - 4.812
     - 5.000
     - 4.8 to 5.2
   * - Integrator margins, DM and CM (integrator_loop)
     - 91.5, 108.6 deg
     - 96.7, 107.6 deg
     - 91.5, 103.5 deg
     - 94.9, 109.3 deg
     - 60, 45 deg
   * - Integrator outputs at release against vcm (reset_state)
     - 24.6 mV
     - 7.6 mV
     - 24.3 mV
     - 7.0 mV
     - 50 mV
   * - Input-stage settling (s2d_loop)
     - 4.90 ns, missed
     - 3.38 ns, missed
     - 4.30 ns, missed
     - 5.29 ns, missed
     - 1.5 ns
   * - Input-stage output common mode from vlo (s2d_loop)
     - 15.6 mV
     - 14.4 mV
     - 4.9 mV
     - 9.3 mV
     - 20 mV
   * - Input-stage margins, DM and CM (s2d_loop)
     - 72.1, 53.2 deg
     - 72.1, 67.7 deg
     - 67.0, 47.9 deg
     - 74.7, 68.8 deg
     - 60, 45 deg
   * - Input-stage gain (s2d_loop)
     - 2.05
     - 1.84
     - 2.08
     - 1.89
     -
   * - Buffer margins, vcm and vlo (vref_loop)
     - 88.4, 86.0 deg
     - 87.5, 85.8 deg
     - 87.9, 84.6 deg
     - 88.1, 87.1 deg
     - 45 deg
   * - Bias start-up, later of two starts (startup)
     - 88.2 ns
     - 70.5 ns
     - 80.2 ns
     - 81.5 ns
     - 2000 ns
   * - Bias output current (startup)
     - 15.1 uA
     - 26.0 uA
     - 20.5 uA
     - 19.3 uA
     -
   * - DAC DNL (dac)
     - 1.1e-5 LSB
     - 4.7e-5 LSB
     - 2.0e-5 LSB
     - 6.2e-5 LSB
     - 0.5 LSB

Every block keeps working at every crossing. The input stage misses its
settling row everywhere, as at the three sign-off corners, and the range
gain ratio at ss_lowrc has 12 thousandths of margin. Both are listed in
signoff/pending or followed there.

Channel at fast and hot, low supply
-----------------------------------

The channel decides every case in both ranges at ff_hot_low (ff, 1.62 V,
85 C). It trimmed to code 42 in both ranges (A 42 and B 42 in the low
range, A 41 and B 43 in the high range), left a 50 mV tail residue of
+0.52 mV (low) and +1.47 mV (high, equivalent) and drew 8.83 mW. Its
references stayed within 13.3 mV (low range) and 9.9 mV (high range) of
their fractions of vdd at the sampling instants, against the 10 mV row.

Channel mismatch samples
------------------------

.. list-table::
   :header-rows: 1

   * - Sample
     - Code (A, B)
     - Cases missed
     - Windows missed
   * - none
     - 40 (39, 41)
     - 0
     -
   * - 1
     - 51 (48, 53)
     - 1
     - 3
   * - 2
     - 52 (56, 48)
     - 3
     - 2, 3, 4
   * - 3
     - 19 (12, 25)
     - 4
     - 0, 6, 22, 40
   * - 4
     - 64 (64, 64)
     - 3
     - 2, 3, 4
   * - 5
     - 0 (0, 0)
     - 7
     - 0, 6, 22, 25, 34, 37, 40

The trim searches on both paths and sets the code between them, as the
table shows, but the channel does not yet work under mismatch. Windows 0 to
6 are decided at the untrimmed code 41, before the trim in windows 8 to 21,
and the input stage's offset (about 20 mV sigma equivalent, offset_sigma)
moves the quiet and tail windows over that threshold or the 10 mV windows
under it. In sample 3 the paths differ by 13 codes, about 7 mV, so after the
trim path A's lone 10 mV pulse in window 22 and the test charge in window 40
fall below its threshold. In sample 4 both paths trimmed to code 64, about
16 mV equivalent above zero, so both carry a large common offset. In sample 5
both paths trimmed to code 0, the bottom of the DAC's span (about 16 mV
equivalent below zero at tt), so its offset lies beyond the span and every
10 mV pulse was missed. These misses
follow from the offset rows, which stay open in signoff/pending; a channel
that meets offset_sigma and offset_path_difference is needed before the
channel mismatch run can pass.

Blocks after the OTA pair was doubled
-------------------------------------

The OTA pair was widened to W=400 afterwards (see the attempts note on the
path difference). The integrator's block benches were run again by hand at
each crossing with ``signoff sim benches/crossings.toml BENCH --corner C
--samples 0`` on 2026-12-23. The channel at ff_hot_low and the channel
mismatch run were not repeated.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
     - Limit
   * - Subtraction ratio (subtraction)
     - 0.1646
     - 0.1649
     - 0.1648
     - 0.16 to 0.18
   * - Range gain ratio (range)
     - 4.808
     - 4.817
     - 4.969
     - 4.8 to 5.2
   * - Integrator margins, DM and CM (integrator_loop)
     - 94.3, 107.7 deg
     - 88.4, 103.9 deg
     - 92.4, 109.2 deg
     - 60, 45 deg
   * - Integrator outputs at release against vcm (reset_state)
     - 7.7 mV
     - 24.4 mV
     - 6.9 mV
     - 50 mV

The range gain ratio at ff_hot_low fell from 4.842 to 4.808, which leaves
little margin; a wider pair takes it under 4.8.
