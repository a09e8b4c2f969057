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
- 229,570 um2 as signoff reports it (about 265 um by 803 um).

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
- Each switch pair is one generator cell or a row of single-finger cells,
  mirror-symmetric about its middle strip (for example sp, bottom0p, vlo,
  bottom0n, sn with gates rd0d, trk0d, trk0d, rd0d), and the OTA's pairs are
  interleaved finger by finger (A B B A).

What is not enforced: the script keeps buses apart but does not mirror the
bus of a p net against its n partner, so the coupling of a control line to
the two sides of a pair is equal only as far as the distances make it small.
The injection bench measures what is left.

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
extraction, and subtraction_ratio_drawn 0.1740 (tt), 0.1714 (ss_cold),
0.1755 (ff_hot). In ``signoff/pecgate.toml`` pg_integrator has its layout
key, so every bench that holds it simulates the extracted core (``signoff
sim signoff/pecgate.toml BENCH --corner C``): subtraction_ratio 0.1740 (tt,
run sub6_tt); range_gain_ratio 4.658 (tt), 4.302 (ss_cold), 4.347
(ff_hot), unmet (runs rng6_tt, rng6_ss, rng6_ff); injection_imbalance
4.41 mV (tt, unmet) and 0.76 mV (ss_cold) (runs inj6_tt, inj6_ss). The
design notes (section Layout) give the causes. The channel cases on the
extracted core in both ranges at every corner have not been run yet.
