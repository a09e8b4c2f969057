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

- Top and bottom: the capacitor array, 20 rows of 16 units of one size
  (cap_mim_m3_1, 4.85 um square) in a ring of 76 dummies (both plates at
  vss). The upper half sends its plates' stubs down, the lower half up.
- Between the halves, a band with, top down: the switch row (hold,
  subtraction, reset and range switches, C_eq's lvt transmission gates,
  the lvt output short), three
  rows of bootstraps, each beside its two capacitor units and under the
  switch it drives, and the OTA (pfets, then nfets, with the reset
  common-mode amplifier).
- Below the array: the switch drivers and reset logic (pfets, nfets), and
  the input resistors.
- 268,383 um2 as signoff reports it (313.5 um by 863.8 um).

Centroid pattern
----------------

Row i holds its p units in one half of the row and their n mirror images in
the other, p on the left in even rows and on the right in odd rows, so every
array's p and n sides share one centroid in x; each array's rows are
symmetric about the array's middle, so all arrays share its centre in y.
Outermost: C_eq (6 rows on each side, 96 units a side); then the range
array (2 rows); then a row of 4 range and 4 feedback units; the middle pair
of rows holds one C_eq,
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
  then C_S's bottom plates (their capacitance to ground divides the
  subtracted charge), then the rest in the order of their pins, and C_eq's
  plate and gate lines last. ``make layout`` writes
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

``signoff/pecgate.toml`` holds pg_integrator's layout key, so every bench
that holds pg_integrator simulates the drawn core, extracted with
capacitances, at every corner. On commit fd7e581's sources (``signoff sim
signoff/pecgate.toml BENCH --corner tt,ss_cold,ff_hot``, 23 December 2026):

- subtraction_ratio 0.16344 (tt), 0.16357 (ss_cold), 0.16336 (ff_hot);
- range_gain_ratio 5.041, 4.970, 4.987, met since C_eq joins the output
  through its transmission gate (before: 4.248 to 4.481; the attempts
  record of range_gain_ratio);
- inl_low at most 0.067 %, inl_high at most 1.19 % (ss_cold), the
  reset_state rows at most 19.5 mV and 0.98 mV, injection_imbalance at
  most 0.431 mV, integrator_dm_margin 89.0 deg at tt;
- the channel misses no case at ff_hot in either range and at tt in the
  low range, 1 case at tt in the high range, and 2 (low) and 7 (high) at
  ss_cold, with a tail residue of 10.5 mV; one channel run took 8 to 10
  CPU minutes with KLU (the design notes, section Reset-state common mode
  on the extracted load, give what was found, and signoff/pending the
  rows left open);
- the offset bench reads a typical gain of 5.55 mV/mV against 8.8 on the
  schematic (design notes, section Gain of the extracted core), and the
  outputs in the reset state 42.7 mV below vcm at tt.

``signoff run signoff/pg_integrator.toml`` runs DRC in the kit's KLayout
deck and in Magic's full rules, LVS, the capacitance-only extraction, and
the subtraction and injection benches on the drawn core alone; the CI run
named in the README gives its figures.

The planted fault ``unshielded_bottom_plates``, in
``signoff/pg_integrator.toml``, places C_S's bottom-plate buses in pin
order with the other nets and drops the two outer shields of their pair
units; it passes DRC and LVS, and rd1d then runs 2.2 um from bottom1p, which
puts 18.9 mV (tt) on the injection row. The planted fault
``short_hold_array`` draws its short C_M array in the layout script as well
as in the schematic, so that it stays a slip that LVS would not see; in
``signoff/pecgate.toml`` it is now judged on the extracted core.
