Offset path difference
======================

The row holds the difference between the two paths' untrimmed offsets to
5 mV at 3 sigma over 30 samples at tt, since one threshold code trims both
paths. The offset bench reads each path's offset at its preamplifier
outputs, as an equivalent pulse amplitude, and prints the difference as
``path_difference_mv``. The mean of the difference does not count, only
its spread: without mismatch the two paths differ by 0.06 mV.

Where the difference comes from
-------------------------------

Everything before the integrators is shared, so the difference comes from
each path's integrator OTA, its capacitors and switches, its subtractor and
its comparator preamplifier. Two readings split it.

- Three samples read at the sum nodes as well as at the preamplifier
  outputs (a throw-away copy of the bench, not kept) gave sum-node
  differences of -1.52, 2.01 and -3.32 mV, which the preamplifiers moved by
  -1.65, -0.93 and -1.53 mV. The preamplifier's lvt pair (W=80 L=0.5,
  about 2.1 mV sigma at the sum nodes) refers to the pulse through the
  sum-node gain of 2.55 mV per mV, so each path carries about 0.8 mV and
  the difference about 1.15 mV.
- The OTA's input offset drives a current through R_int all window long,
  like the input stage's output. Against the pulse's integral, about
  10.2 ns for each mV, through the input stage's gain of about 2, the
  25 ns window makes each mV of OTA offset worth 1.2 to 1.4 mV of
  equivalent pulse. A 30-sample run of the first-cut OTA, stopped after
  six samples, shares its mismatch draws with the run of attempt 2, which
  scales the pair's offset by 0.71 and moves little else. The change of
  those six samples' differences puts the first-cut pair's share of the
  difference near 3 mV sigma.

With the first-cut OTA (lvt pair W=200 L=0.35, 3.1 mS, sources W=30 L=0.5,
sinks W=64 L=2) the input-referred offset is about 1.55 mV from the pair,
0.67 mV from the sources and 0.34 mV from the sinks. The row's 1.67 mV of
sigma for the whole difference leaves each path about 1.2 mV of
equivalent offset, which the preamplifier alone nearly uses.

Attempt 1: regular-threshold OTA pair
-------------------------------------

The OTA pair and its CMFB replica were made pfet_01v8 at the same size
(9 mV um against 13 for the lvt device), which takes the pair's sigma from
1.55 to 1.08 mV at the same gate capacitance. Three samples gave path
differences of 3.09, 3.53 and 0.80 mV (``signoff sim
signoff/pecgate.toml offset --corner tt --samples 3``, 2026-12-23),
but the higher threshold lifts the tail node by about 0.2 V, and at ss_cold
the tail source left saturation: ``reset_state`` read both outputs at
0.297 V against vcm at 0.810 V (515.7 mV, row 50 mV). Not kept.

Attempt 2: lvt pair of twice the area (kept)
--------------------------------------------

The pair was widened to W=400 L=0.35 (nf=40, 140 um2 each, 1.10 mV sigma)
on the same 560 uA tail, and the CMFB replica to W=80 to keep its current
density. The pair's gm rises to 3.6 mS, so the sources and sinks refer
0.57 and 0.29 mV, about 1.27 mV for the OTA. The typical preamplifier-output
gain moves from 8.67 to 8.83 mV per mV (``offset --samples 0``; the bench
held 8.63 from before the first reset moved), which the bench's
typical_gain follows. The block rows stay met at the three corners
and the crossings (integrator margins at least 88.3 and 103.9 deg, outputs
at release within 24.6 mV of vcm, 18.5 mV over 30 samples), the noise
estimate reads 356.6 uV with 61.3 uV from the OTA (357 and 65 before), and
the range gain ratio reads 4.808 at ff_hot_low and 4.817 at ss_lowrc
(4.842 and 4.812 before). The high range's held-integral nonlinearity
rises from 0.087, 0.070 and 0.247 % to 0.640, 0.863 and 0.286 % at tt,
ss_cold and ff_hot, inside its 2 % row. The channel misses no case at tt,
ss_cold or ff_hot in either range.

``signoff sim signoff/pecgate.toml offset --corner tt --samples 30 -j 2``
(2026-12-23) reads 10.54 mV at 3 sigma (12.6 mV before), with the
differences between -5.92 and +6.16 mV. Split with the sum-node levels that
the bench now prints, 9.0 mV of the 3 sigma lies before the preamplifiers
and 4.6 mV in them, the latter raised by the four samples whose untrimmed
residue compresses the preamplifier (see the offset gain row). The
difference also grows with the common offset, by about 0.06 mV per mV
(about 1.1 mV sigma over these samples), because path A's quiet integral
runs slightly larger than B's at the same offset; the cause of that is not
yet found. Taking it out leaves 2.8 mV sigma of difference at the sum
nodes, most of it the OTA.

Attempt 3: larger pairs and longer sources
------------------------------------------

Pairs of W=560 and W=800 (L=0.35), and sources of W=60 L=1 (twice the area
at the same W/L, which halves their referred offset), were tried on top of
attempt 2 with ``signoff sim signoff/pecgate.toml range`` and
``benches/crossings.toml`` (2026-12-23). The larger pair loads the virtual
nodes, so the low range's loop gain error grows and the range gain ratio
falls at low supply: 4.784 at ff_hot_low with W=560, 4.751 with W=800, and
4.380 at ff_hot_low and 4.458 at ss_lowrc with W=800 and the long sources
(row 4.8 to 5.2). The integrator's own rows held (margins at least 85.5 and
99.8 deg, release within 26.4 mV). None was kept, so no offset run was made
on them.

Where this leaves the row
-------------------------

The range gain ratio caps the OTA pair near 140 um2, where the pair alone
leaves about 2.2 mV sigma of path difference against 1.67 mV for the whole
row, and the preamplifier's pair sits near its best size already: a larger
one adds its gate capacitance to the 0.8 pF of the sum node and loses
nearly as much signal as it gains in matching. Meeting the row needs the
integrator OTA's offset taken out of the window integral, for example by a
second, offset-only integration or an input-offset-storing OTA, which is
an architecture change, and the row stays open.

After the references were given their own divider and decoupling (commit
881cd9c, the same OTA pair as attempt 2), the CI run (``bash .ci/run``,
30 samples at tt, 2026-12-23) read 13.6 mV at 3 sigma, so the row's best
figure stays attempt 2's 10.5 mV, and the change of the references moves it
by about 3 mV; its cause was not looked into.
