Injection imbalance of the drawn core
=====================================

The injection row of the specification (at most 1 mV equivalent of input
pulse, every corner) asks that the control lines leave the same charge on
both sum nodes at each C_S read. The schematic core reads microvolts; the
drawn core read 4.41 mV (tt), 0.76 mV (ss_cold) and 5.35 mV (ff_hot). The
row is met on the drawn core since attempt 6 below.

Every figure below is from ``signoff sim CONFIG injection --corner
tt,ss_cold,ff_hot --samples 0 -j 2`` (and the same with ``subtraction`` and
``range``) on 23 December 2026, where CONFIG is ``signoff/pecgate.toml``
with pg_integrator's layout key, so that the extracted core is simulated;
subtraction_ratio_drawn is from ``signoff run signoff/pg_integrator.toml``
or ``signoff sim signoff/pg_integrator.toml subtraction`` the same day.
Capacitances come from ``signoff extract`` of the same layout; the run
folders are not kept. "Injection" gives tt, ss_cold and ff_hot in that
order.

Starting point
--------------

The committed layout kept buses 3 um apart but did not mirror the bus of a
p net against its n partner. Extracted, bottom1n ran between the buses of
trk1d and rd1late (5.8 fF each to bottom1n, under 0.2 fF to bottom1p), and
bottom1p beside rd1d (5.9 fF, 0.2 fF to bottom1n); initb coupled 11.0 fF to
resistorn and 0.4 fF to resistorp, moved 6.8 fF to virtualp alone. trk1d
falls after the bottom plates of C_S1 float, so its share lands on one sum
node at the read. Injection 4.41, 0.76, 5.35 mV; subtraction_ratio_drawn
0.1740, 0.1714, 0.1755; range_gain_ratio 4.658, 4.302, 4.347; 229,570 um2.

Earlier attempts on this row (drivers in the band with buses 5 um apart, and
buses of a pair 10 um from others) are in the design notes, section Layout.

Attempt 1: every pair's buses as one shielded unit
--------------------------------------------------

The two buses of every pair became one unit of five metal3 lines, vss
shield, p, shield, n, shield, 1.4 um apart, and in every channel both tracks
of a pair ran over the union of their two extents. Injection 0.103, 0.459,
0.167 mV; 218,040 um2. But subtraction_ratio_drawn read 0.1727 to 0.2048,
missed at ss_cold:
the bootstrapped gates' capacitance grew from 38 to 63 fF to 65 to 104 fF
against the 100 fF bootstrap capacitor, so the track switches lost gate
drive at ss_cold. Dropped.

Attempt 2: bootstrapped gates on single buses, union only on the sum side
-------------------------------------------------------------------------

The gates of the bootstraps kept single buses, and only the sum nodes and
both plates of C_S kept the union of extents (on the outputs, the load and
range nets it had added about 70 fF each). The stubs of the sum nodes and of
C_S's bottom plates now keep every other net's bus 3 um away, which moved
the CMFB control bus off the C_S units (it had 0.7 fF to bottom1p and 0.1 fF
to bottom1n). Injection 0.214 mV at tt; subtraction_ratio_drawn 0.1660 to
0.1683. The placement pushed the bus of gatepass22 (inside the bootstrap of
C_S0's p track switch) 110 um from its pins, 41 fF against 33 fF on its
partner. Dropped for attempt 3.

Attempt 3: lines of a unit 2.0 um apart
---------------------------------------

The same with the unit's lines 2.0 um apart; this moved the placement.
Injection 0.286, 1.341, 0.194 mV, missed at ss_cold;
subtraction_ratio_drawn 0.1749, 0.1716, 0.1754; range_gain_ratio 4.816,
4.211, 4.426. gatetrack1p had 80.0 fF and
gatetrack1n 68.3 fF, so at ss_cold the two track switches of C_S1 left
their held nodes at different distances from the outputs. The pitch itself
changed the bottom plates' capacitance by 1 fF only, and was kept.

Attempt 4: the bootstrapped gates shielded too
----------------------------------------------

Attempt 3 with the gate pairs as shielded units: the gates carried 45 to
101 fF, still unequal (their switches and bootstraps are not mirror images),
and C_S0's transfer at ss_cold fell to half. Injection 1.468 (tt) and 3.831
(ss_cold) mV. Dropped.

Attempt 5: bootstrap nets placed first
--------------------------------------

Attempt 3 with the bootstraps' own nets and their gates placed before every
other local bus, so that each stays beside its pins: the six track gates
carry 38.7 to 59.9 fF, each within 1.9 fF of its partner, and no
bootstrap's gatepass or off node carries more than 12 fF (up to 47 fF
before). Injection 0.233, 0.301, 0.229 mV;
subtraction_ratio_drawn 0.1657, 0.1647, 0.1658; range_gain_ratio 4.435, 4.449,
4.216. The virtual-ground pair lost its place in the band and went to the
left edge, 263 fF against 233 fF.

Attempt 6: the virtual-ground pair next (landed)
------------------------------------------------

Attempt 5 with the virtual-ground pair placed right after the bootstrap
nets: virtualp 233.6 fF. Injection 0.214, 0.297, 0.214 mV, met;
subtraction_ratio_drawn 0.1656, 0.1646, 0.1656 (the drawn core's
sign-off passes, 243,870 um2); range_gain_ratio 4.436, 4.442, 4.214. Every
capacitance from another net to sp, sn, bottom0p/n or bottom1p/n now
equals its mirror within 0.65 fF.

What it costs
-------------

The shields and the shared extents add about 24 fF to each bottom plate of
C_S1 and 17 fF to C_S0's, and the area grew by 6 % (the buses at the right reach 18 um
further). The subtraction ratio moved from 0.171-0.176 to 0.165-0.166,
close to one unit over six (0.1667). Between attempts 3 and 5, which differ
only in the order of bus placement, C_S0's read fell 4.4 % at tt and C_M's
move grew 0.9 %; which wiring did it was not isolated. The range gain ratio,
which is missed on the extracted core for other reasons, moved from
4.302-4.658 to 4.214-4.442; it moved as much between attempts 3 and 5
(4.816 to 4.435 at tt, 4.211 to 4.449 at ss_cold), so it depends on more
than the feedback network's wiring.
