Crossings and channel mismatch
==============================

These runs sit outside CI. ``make crossings`` runs each block's shortest
bench at slow and cold (ss_cold) and at the four corners of
``benches/crossings.toml`` (three crossings and tt_cold_low), and then the
whole channel at fast and hot at low supply in both ranges. ``make
channel-mismatch`` runs the channel on five mismatch samples at tt in the
low range. The figures of the next three sections come from those two
targets, run on 2026-12-23 at commit fbe0716, before tt_cold_low was
added, on the schematic, with the references on their own divider and
decoupling, each path's first reset at its own step and the OTA pair at
W=400.

Neither target has been rerun whole on the compact drawn core (circuit of
commit d6ee7d2), so no figure here describes it except its subtraction
bench and its range bench with pg_bias's start-up, which the last two
sections record; crossings_range_gain_ratio stays pending.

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
   * - tt_cold_low
     - tt
     - typical
     - 1.62 V
     - -20 C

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
     - 0.1647
     - 0.1646
     - 0.1649
     - 0.1648
     - 0.16 to 0.18
   * - Range gain ratio (range)
     - 4.923
     - 4.808
     - 4.817
     - 4.969
     - 4.8 to 5.2
   * - Integrator margins, DM and CM (integrator_loop)
     - 88.3, 108.6 deg
     - 94.3, 107.7 deg
     - 88.4, 103.9 deg
     - 92.4, 109.2 deg
     - 60, 45 deg
   * - Integrator outputs at release against vcm (reset_state)
     - 24.6 mV
     - 7.7 mV
     - 24.4 mV
     - 6.9 mV
     - 50 mV
   * - Input-stage settling (s2d_loop)
     - 4.90 ns, missed
     - 3.41 ns, missed
     - 4.32 ns, missed
     - 5.30 ns, missed
     - 1.5 ns
   * - Input-stage output common mode from vlo (s2d_loop)
     - 15.7 mV
     - 13.2 mV
     - 6.5 mV
     - 9.8 mV
     - 20 mV
   * - Input-stage margins, DM and CM (s2d_loop)
     - 72.0, 52.9 deg
     - 72.3, 69.4 deg
     - 66.8, 47.2 deg
     - 74.8, 70.9 deg
     - 60, 45 deg
   * - Input-stage gain (s2d_loop)
     - 2.04
     - 1.83
     - 2.06
     - 1.88
     - -
   * - Buffer margins, vcm and vlo (vref_loop)
     - 87.9, 90.1 deg
     - 87.3, 90.7 deg
     - 87.6, 90.0 deg
     - 87.6, 90.8 deg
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
     - -
   * - DAC DNL (dac)
     - 1.2e-5 LSB
     - 6.8e-5 LSB
     - 1.0e-5 LSB
     - 6.2e-5 LSB
     - 0.5 LSB

Every block keeps working at every crossing. The input stage misses its
settling row everywhere, as at the three sign-off corners, and the range
gain ratio has 8 thousandths of margin at ff_hot_low and 17 at ss_lowrc,
since the wider OTA pair costs the range ratio at the fast crossing. The
settling row is listed in signoff/pending.

Channel at fast and hot, low supply
-----------------------------------

The channel decides every case in both ranges at ff_hot_low (ff, 1.62 V,
85 C). It trimmed path A to code 42 and path B to 43 and set 43 in both
ranges, left a 50 mV tail residue of +0.72 mV (low) and +2.48 mV (high,
equivalent) and drew 9.18 mW. Its references stayed within 5.6 mV (low
range) and 6.0 mV (high range) of their fractions of vdd at the sampling
instants, against the 10 mV row.

Channel mismatch samples
------------------------

Windows 0 to 6 are decided at the untrimmed code 41, before the trim in
windows 8 to 21, and windows 22 to 43 at the trimmed code. The table keeps
the two apart; the channel deck now prints case_failures_untrimmed and
case_failures_trimmed, and ``make channel-mismatch`` lists each sample's
misses under the same two headings. The figures are those of the run
above, not rerun.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code (A, B)
     - Missed before the trim
     - Missed after the trim
   * - none
     - 41 (40, 41)
     -
     -
   * - 1
     - 76 (64, 87)
     - 2, 3, 4
     - 22, 31, 43
   * - 2
     - 57 (56, 58)
     - 2, 3, 4
     -
   * - 3
     - 96 (96, 96)
     - 2, 3, 4
     -
   * - 4
     - 27 (30, 24)
     - 0, 6
     -
   * - 5
     - 55 (56, 53)
     - 2, 3, 4
     -

The trim searches on both paths and sets the code between them, as the
table shows, but the channel does not yet work under mismatch. Before the
trim the input stage's offset (about 20 mV sigma equivalent, offset_sigma)
moves the quiet and tail windows 2 to 4 over the untrimmed threshold
(samples 1, 2, 3 and 5, with offsets that trim to codes 55 to 96) or the
10 mV windows 0 and 6 under it (sample 4). After the trim only sample 1
misses: its paths differ by 23 codes, about 12 mV, so path A's lone 10 mV
pulse in window 22 falls below its threshold and path B flags quiet
windows 31 and 43. These misses follow from the offset rows, which stay
open in signoff/pending; a channel that meets offset_sigma and
offset_path_difference is needed before the channel mismatch run can pass.

The drawn core at the crossings
-------------------------------

Since ``signoff/pecgate.toml`` holds pg_integrator's layout key,
``benches/crossings.toml`` simulates the extracted core too. Its benches
were rerun on it once (``signoff sim benches/crossings.toml subtraction
range reset_state integrator_loop --corner
ss_cold,ff_hot_low,ss_lowrc,ff_highrc``, 23 December 2026, commit daf9da8's
sources); the rest of ``make crossings`` and ``make channel-mismatch`` were
not rerun on it.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot_low
     - ss_lowrc
     - ff_highrc
   * - subtraction_ratio
     - 0.16357
     - 0.16472
     - 0.16889
     - 0.16192
   * - range_gain_ratio (4.8 to 5.2)
     - 4.970
     - 4.876
     - 4.700, missed
     - 5.266, missed
   * - integrator_dm_margin, cm_margin (deg)
     - 88.3, 101.7
     - 94.3, 100.7
     - 88.4, 99.6
     - 92.4, 103.4
   * - integrator_release_common (mV)
     - 6.8
     - 10.1
     - 7.8
     - 8.7

range_gain_ratio misses at the two crossings of transistors against
passives on the extracted core (4.817 at ss_lowrc on the schematic core).
A likely cause, not yet checked by a run: C_eq is a MIM capacitor and
follows the cap corner, while the low range's error term
e = (1 + C_o/C_f)/(gm R) also follows gm R, so C_eq's share of the
equalisation moves with the crossing. Listed in signoff/pending
(crossings_range_gain_ratio); not mended yet.

The compact core's subtraction at the crossings
-----------------------------------------------

The subtraction bench reads each C_S's share at the latch strobe, 5 ns after
the move and read edges, and settled, 2 ns later, as the slope between
stand-in amplitudes 0 and 0.1 V. On the compact core of layout 960e8c0 the
read and park bootstraps sat in the bottom row, and their gates rose only
to 1.42 to 1.75 V at these two crossings, so the reads were far from
complete at the strobe. With those bootstraps beside the hold switches
every crossing reads within the limit (``signoff sim benches/crossings.toml
subtraction --corner tt_cold_low,ss_lowrc,ff_hot_low,ff_highrc``,
2026-12-24, both layouts with the same bench).

.. list-table::
   :header-rows: 1

   * - Corner and layout
     - Strobe, C_S0 and C_S1
     - Settled, worse C_S
     - C_M's move done at the strobe
     - Read gate peak, C_S0
   * - tt_cold_low, 960e8c0
     - 0.1199 and 0.1839, missed
     - 0.1525, missed
     - 89.9 %
     - 1.65 V
   * - ss_lowrc, 960e8c0
     - 0.1257 and 0.1859, missed
     - 0.1353, missed
     - 82.5 %
     - 1.42 V
   * - tt_cold_low
     - 0.1664 and 0.1656
     - 0.1658
     - 100.1 %
     - 2.03 V
   * - ss_lowrc
     - 0.1673 and 0.1659
     - 0.1659
     - 100.0 %
     - 1.98 V
   * - ff_hot_low
     - 0.1688 and 0.1671
     - 0.1671
     - 100.0 %
     - 1.98 V
   * - ff_highrc
     - 0.1679 and 0.1666
     - 0.1667
     - 100.0 %
     - 2.06 V

Both ratio columns are held to 0.16 to 0.18.

Range ratio and bias on the compact core
----------------------------------------

``signoff sim benches/crossings.toml range --corner
ff_hot_low,tt_cold_low,ss_lowrc,ff_highrc`` and the same with ``startup``,
2026-12-24, on the compact extracted core with the integrators' current
from pg_bias's threshold loop less a quarter of its constant-gm current:

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator current
     - range_gain_ratio, core alone
     - range_gain_ratio_pad
   * - ff_hot_low
     - 13.3 uA
     - 4.746, missed
     - 4.838
   * - tt_cold_low
     - 23.8 uA
     - 4.847
     - 4.902
   * - ss_lowrc
     - 29.2 uA
     - 4.758, missed
     - 4.587, missed
   * - ff_highrc
     - 10.8 uA
     - 4.986
     - 5.285, missed

The constant-gm reference gives 17.4 to 26.0 uA at these corners. The core
alone runs on an ideal 20 uA, so its column does not depend on pg_bias. Both rows are held to 4.8 to 5.2; crossings_range_gain_ratio stays
pending.

Sequencer on the extracted kit cells at two crossings
-----------------------------------------------------

``signoff sim benches/crossings.toml channel --corner ss_lowrc,ff_hot_low
--at rng=0,1``, 2026-12-24, on the compact extracted core, with the
sequencer's falling-edge registers decoding their step from late and its
kit cells simulated as their extracted layouts. The slow crossing is the
one whose logic is slowest and the fast one at low supply the least
headroom. make crossings' block benches were not rerun for this change.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Cases missed
     - Codes A, B, set
     - Reference hold
     - Power
   * - ss_lowrc, low
     - 0
     - 44, 43, 44
     - 8.70 mV
     - 9.44 mW
   * - ss_lowrc, high
     - 0
     - 48, 44, 46
     - 8.84 mV
     - 9.44 mW
   * - ff_hot_low, low
     - 0
     - 40, 41, 41
     - 5.45 mV
     - 7.65 mW
   * - ff_hot_low, high
     - 0
     - 41, 41, 41
     - 5.31 mV
     - 7.66 mW
