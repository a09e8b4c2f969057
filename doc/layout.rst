Layout of the core
==================

One path's pg_integrator is drawn by ``layout/pg_integrator.tcl``, a Magic
script that ``make layout`` runs in ``build/layout`` with the kit's
magicrc. Every device comes from Magic's own sky130 generators
(``magic::gencell_makecell``); the script places them in rows and draws
its wires in loops, from a device table written by hand beside each block.
The GDS, the .mag files and every extraction stay in ``build/``.
``make layout-plot`` draws ``doc/plots/pg_integrator_layout.png``.

.. image:: plots/pg_integrator_layout.png
   :width: 200

Floorplan
---------

- Top and bottom: the capacitor array, 14 rows of 16 units of one size
  (cap_mim_m3_1, 4.85 um square) in a ring of 68 dummies (both plates at
  vss). The upper half sends its plates' stubs down, the lower half up.
- Between the halves, a band with, top down: the switch row (hold,
  subtraction, reset, range and load switches, the lvt output short), three
  rows of bootstraps, each beside its two capacitor units and under the
  switch it drives, and the OTA (pfets, then nfets, with the reset
  common-mode amplifier).
- Below the array: the switch drivers and reset logic (pfets, nfets), and
  the input resistors.
- 244,187 um2 as signoff reports it (about 307 um by 803 um).

Centroid pattern
----------------

Row i holds its p units in one half of the row and their n mirror images in
the other, p on the left in even rows and on the right in odd rows, so every
array's p and n sides share one centroid in x; each array's rows are
symmetric about the array's middle, so all arrays share its centre in y.
Outermost: C_eq (3 rows on each side); then the range array (2 rows); then a
row of 4 range and 4 feedback units; the middle pair of rows holds one C_eq,
one C_f, the CMFB sense and refresh units, C_M (3 per row) and C_S0 (upper)
or C_S1 (lower), with C_S next to the centre line. The single C_S units
cannot share a centroid with their partner; they sit side by side at the
centre of the array.

Routing
-------

- Every row has a gate channel above it and a source/drain channel below
  it, with one metal2 track a net. A pin reaches its track by a metal1 stub
  (metal3 from a capacitor plate; a top plate leaves by metal4 to a via3
  1.2 um clear of the MIM, as capm.11 asks).
- In every channel the differential pairs take the outermost tracks, and
  each side of a pair lies between two vss shields, so no control stub
  crosses a pair and each side sees the same neighbours. The virtual-ground
  pair takes the pair tracks nearest the row, so its stubs stay short beside
  the range switch's, and the output pair the next ones; outp and outn
  keep a free track from their shields.
- A net in several channels is joined by one vertical metal3 bus: the
  ports at the left edge, with sp and sn innermost and each side of a pair
  between quiet neighbours (vlo, vcm, vss, vdd, ib); every other net beside
  its pins, 3 um from any other bus, or at the array's edge where the plates
  are in the way.
- The two buses of every other pair are one unit of five metal3 lines, vss
  shield, p, shield, n, shield, 2 um apart, each shield tied to the nearest
  vss track it crosses; another bus keeps 1 um from the unit. So no control
  bus runs beside one side of a pair only. The bootstrapped gates are the
  exception: a shield's capacitance would cost their switches gate drive, so
  each keeps a single bus beside its bootstrap.
- For the sum nodes (sp, sn, mp, mn) and both plates of C_S, the two tracks
  of a pair in one channel run over one extent, the union of the two, so
  that every stub that crosses one side crosses the other (the n units sit
  in the other half of the array). No other bus passes within 3 um of a
  stub of the sum nodes or of C_S's bottom plates.
- Buses are placed in order: the bootstraps' own nets and their gates
  first, so that they stay beside their pins, then the virtual-ground pair,
  then the rest in the order of their pins. ``make layout`` writes
  ``build/layout/pg_integrator.routes``, every track and bus with its
  place, for reading the neighbours of a net.
- Each switch pair is one generator cell or a row of single-finger cells,
  mirror-symmetric about its middle strip (for example sp, bottom0p, vlo,
  bottom0n, sn with gates rd0d, trk0d, trk0d, rd0d), and the OTA's pairs are
  interleaved finger by finger (A B B A).

What is not enforced: the metal1 stubs and device cells are mirrored only
where a pair's cell is, so a few capacitances from one net to the two sides
of a pair still differ, by at most 0.65 fF for sp, sn and C_S's bottom
plates. The injection bench measures what is left.

Why the injection row
---------------------

Every capacitance from a control line to sp must equal the one to sn
within about 1 fF. An 8 fF imbalance from rd0 to sp puts about 14 fC onto
the other path's sum node at a 1.8 V swing, or about 6 mV equivalent, after
even windows only. One threshold code cannot trim a path- and
parity-dependent error, and it exceeds the 4.6 mV margin.
``benches/injection.sp`` runs pg_integrator alone with no input through two
frames of the sequencer's timing, and prints the sp-sn difference that each
C_S read leaves, divided by the sum-node volts per mV of input pulse through
C_M measured in the same bench (a second run with a 10 mV pulse), which is
how the other path's own window reaches that sum node.

Runs on the extracted core
--------------------------

``signoff run signoff/pg_integrator.toml`` passes: zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, capacitance-only
extraction, subtraction_ratio_drawn 0.1657 (tt), 0.1646 (ss_cold), 0.1657
(ff_hot), injection_imbalance_drawn 0.216 to 0.295 mV (worst at ss_cold),
the planted layout fault caught, 244,187 um2 (23 December 2026, with the
OTA pair drawn at 40 fingers a side). Before the pair buses were shielded
the injection read 4.41 (tt), 0.76 (ss_cold) and 5.35 mV (ff_hot).

``signoff/pecgate.toml`` does not hold pg_integrator's layout key, so the
channel's benches simulate the schematic core. With the key set (``signoff
sim signoff/pecgate.toml BENCH --corner C --samples 0`` with the key added,
23 December 2026, on the layout with 20 fingers a side in the OTA pair):

- subtraction_ratio 0.1656, 0.1646, 0.1656, met;
- range_gain_ratio 4.436, 4.442, 4.214, unmet (4.8 to 5.2; the attempts
  record of range_gain_ratio), and 4.467, 4.481, 4.248 with the OTA pair
  at 40 fingers a side;
- integrator_dm_margin, integrator_cm_margin, the reset_state rows and
  inl_low, inl_high, met;
- the channel missed no case at tt in the low range (codes A 38, B 40, set
  39) and at ff_hot in both ranges, but missed 2 cases in the low range and
  5 in the high range at ss_cold, where the 50 mV tail residue reads 10.1 mV
  (1.2 mV on the schematic); tt in the high range was not run. One channel
  run took about 22 CPU minutes against 10 on the schematic. Rerun on
  commit c3ea7f5 (the references' own divider and the OTA pair at 40
  fingers a side): ss_cold again misses 2 cases in the low range (tail
  residue 9.9 mV) and 5 in the high range, and tt in the high range misses
  none.

The noise and offset benches and the mismatch rows have not been run on the
extracted core in full (two offset samples read gains of 4.8 to 5.5 mV/mV
against 8.8 on the schematic, so the offset bench's typical gain would have
to follow the drawn core). The design notes (section Layout) give the causes
found so far, and the attempts record of injection_imbalance its steps.

The planted fault ``unshielded_bottom_plates``, in
``signoff/pg_integrator.toml``, drops the two outer shields of C_S's
bottom-plate units; it passes DRC and LVS, and the injection row reads 20.5
mV (tt), 19.6 mV (ss_cold) and 22.0 mV (ff_hot) on it (0.21 to 0.30 mV
without it). The planted fault ``short_hold_array`` draws its short C_M
array in the layout script as well as in the schematic, so that it stays a
slip that LVS would not see; in ``signoff/pecgate.toml`` it is judged on
the schematic.
