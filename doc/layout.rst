Layout of the core
==================

One path's pg_integrator is drawn by ``layout/pg_integrator.tcl``, a Magic
script that ``make layout`` runs in ``build/layout`` with the kit's magicrc.
Every device comes from Magic's own sky130 generators
(``magic::gencell_makecell``): MOS cells without a guard ring, single
cap_mim_m3_1 units of 4.85 um, and the two res_high_po_1p41 resistors in one
generated pair inside one ring. The unit counts and every row of devices
are tables in the script, so a changed count or an added switch is one
line. The GDS, the .mag files and the extractions stay in ``build/``, and
``make layout-plot`` draws ``doc/plots/pg_integrator_layout.png`` from the
GDS.

.. image:: plots/pg_integrator_layout.png
   :width: 600

Floorplan
---------

The core is 311.8 um by 184.0 um, 57,425 um2 as signoff reports it, against
the specification's 60,000 um2 (268,383 um2 at commit a74668d).

- Top, left to right: C_eq (70 units a side on one vss sheet of metal3,
  6.75 um by 5.7 um pitch), the range array (C_f and range units, 10 rows of
  10 columns in a ring of dummies), the hold array (C_M and both C_S, 3 rows
  of 8 columns under a row of dummies) and the four CMFB columns (sense and
  refresh, 2 units each). Units whose bottom plates are other nets sit
  7.9 um by 6.45 um apart, so that every MIM keeps 1.34 um from unrelated
  metal3.
- Under the arrays, one band of metal3 buses, one level a net, that are at
  the same time the source/drain lines of the switch rows beneath them: the
  load gates, range, reset, integrate and C_eq-short switches under C_eq,
  the OTA under the range array, the track, move and read switches under the
  hold array, and the CMFB switches under their units.
- The OTA in three rows: the nfet sinks and cascodes with the interleaved
  fold sinks (16 fingers, foldn and foldp alternating), the input pair as
  one 80-finger cell in its own well, gates A B B A, with the replica in its
  own well beside it, and the pfet sources, cascodes and biases on vdd.
- Left of the OTA, the transmission-gate pfets and the output short in its
  own well, the three track-extension cells on the vss line and the input
  resistors; right of the hold switches, the reset amplifier and the init
  gate.
- Bottom: the 14 switch drivers in two rows and 12 bootstraps in one row,
  each bootstrap with its two units over its own devices' edge, and one
  corridor of metal3 control lines above them. Every other net that joins
  two blocks is one metal4 column from one line to the other.
- The bootstraps of the read and park switches (x27 to x29) sit on the vss
  rail right of the hold switches, so each of their gate lines is a short
  metal4 riser onto its line under the switches. Their three sites in the
  bottom row stay free.

The switch driver, the bootstrap and the track-extension block are placed
cells (pg_switch_driver, pg_bootstrap, pg_track_extend), drawn once; every
other device is drawn in the top cell.

Centroid pattern
----------------

The range array's columns are, left to right, Rp Rn Rn Rp Fp Fn Rn Rp Rp
Rn (R range, F C_f, p and n the two sides), every column 10 units tall. The
range units of both sides share the array's centre; each side is the other's
mirror image, so C_f's two columns sit one either side of the centre line.
The hold array's columns are Mp Mn S0p S1p S1n S0n Mn Mp: C_M's two sides
share one centroid, and each C_S is one unit at the bottom of its column,
S0p opposite S0n and S1p opposite S1n about the centre. Every column leaves
downwards, its top plates on one metal4 strap and its bottom plates on
another, to its two buses. The dummies (a column at each side, a row on top
and the places above C_S) have their plates shorted and joined in metal3 to
C_eq's vss sheet, so no plate floats.

Wiring capacitance
------------------

Per-net wiring capacitance is the sum of the extracted Cw elements that
touch the net, in ``build/extracted/pg_integrator.spice`` from ``signoff
extract signoff/pg_integrator.toml pg_integrator`` on the layout with the
read and park bootstraps beside the hold switches, 2026-12-24. The budget
is half of the commit a74668d figure.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Budget (fF)
     - a74668d (fF)
     - Within budget
   * - virtualp
     - 126.3
     - 135.2
     - 270.5
     - yes
   * - virtualn
     - 124.6
     - 138.9
     - 277.8
     - yes
   * - outp
     - 461.3
     - 294.1
     - 588.3
     - no
   * - outn
     - 470.5
     - 321.1
     - 642.2
     - no
   * - x14_tail
     - 241.4
     - 161.8
     - 323.7
     - no
   * - x14_foldp
     - 100.8
     - 78.6
     - 157.2
     - no
   * - x14_foldn
     - 103.3
     - 81.2
     - 162.5
     - no
   * - control
     - 87.3
     - 83.0
     - 165.9
     - no
   * - eqp
     - 306.3
     - 468.6
     - 937.2
     - yes
   * - eqn
     - 319.4
     - 479.9
     - 959.8
     - yes
   * - rangep
     - 167.0
     - 195.1
     - 390.1
     - yes
   * - rangen
     - 164.2
     - 195.3
     - 390.7
     - yes
   * - heldp
     - 46.0
     - 83.2
     - 166.4
     - yes
   * - heldn
     - 39.3
     - 84.0
     - 167.9
     - yes
   * - held0p
     - 11.5
     - 21.3
     - 42.6
     - yes
   * - held0n
     - 12.0
     - 21.4
     - 42.9
     - yes
   * - held1p
     - 12.3
     - 40.3
     - 80.6
     - yes
   * - held1n
     - 11.8
     - 40.0
     - 79.9
     - yes
   * - bottom0p
     - 13.1
     - 17.2
     - 34.5
     - yes
   * - bottom0n
     - 14.4
     - 17.6
     - 35.1
     - yes
   * - bottom1p
     - 12.8
     - 31.6
     - 63.3
     - yes
   * - bottom1n
     - 13.5
     - 31.8
     - 63.6
     - yes
   * - mp
     - 30.2
     - 55.4
     - 110.7
     - yes
   * - mn
     - 29.4
     - 53.9
     - 107.8
     - yes
   * - sp
     - 7.0
     - 22.2
     - 44.4
     - yes
   * - sn
     - 6.8
     - 22.2
     - 44.4
     - yes
   * - resistorp
     - 25.1
     - 57.3
     - 114.6
     - yes
   * - resistorn
     - 19.0
     - 57.4
     - 114.8
     - yes
   * - refreshp
     - 12.2
     - 56.0
     - 112.1
     - yes
   * - refreshn
     - 14.2
     - 55.3
     - 110.6
     - yes

The six nets over their budget are the outputs, the OTA's tail and fold
nodes and the CMFB control. Most of the outputs' figure is fixed by the
units on them: each output is the bottom plate of 52 units, whose
top-to-bottom fringe (about 2.7 fF a unit) and plate-to-substrate
capacitance (about 1.3 fF a unit) give about 205 fF before any wire; the
rest is mostly the outp and outn buses, which run side by side across the
core from the load gates to the CMFB units, and the interleaved strips of
the load gates. Of the tail's 241 fF, about 68 fF is the input pair's own
well to the substrate and about 108 fF the fold strips beside the tail
strips inside the 80-finger pair.

The bootstrapped gate lines of the read and park switches carry 12.9 fF
(gateread0), 13.2 fF (gateread1) and 14.1 fF (gatepark) against each
bootstrap's two units of about 100 fF. From the bottom row, through the
corridor and a column to the gate band, they carried 43.8, 37.5 and
37.9 fF, and at ss_cold their gates rose only to 1.70 to 1.81 V.

Sign-off runs
-------------

``signoff run signoff/pg_integrator.toml`` on 2026-12-24, on the layout with
the read and park bootstraps beside the hold switches (schematic of commit
d6ee7d2): DRC clean in the kit's KLayout deck and in Magic's rules, LVS
match, area 57,425 um2 (goal met), and its layout fault caught. The
subtraction and injection rows below come from that run, the range row
from ``signoff sim signoff/pecgate.toml range --corner tt,ss_cold,ff_hot``
on the same day and sources.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - subtraction_ratio_strobe (0.16 to 0.18), worse C_S
     - 0.1661
     - 0.1659
     - 0.1674
   * - subtraction_ratio and subtraction_ratio_drawn (0.16 to 0.18), worse C_S
     - 0.1662
     - 0.1661
     - 0.1674
   * - injection_imbalance (at most 1 mV)
     - 0.071 mV
     - 0.182 mV
     - 0.081 mV
   * - range_gain_ratio (4.8 to 5.2)
     - 5.001
     - 5.023
     - 4.968

Planted faults
--------------

``sp_strap_over_read_lines`` (``signoff/pg_integrator.toml``) takes sp to
the edge of the hold switch row by a metal4 strap over that row's gate
band, across the rd0d and gateread0 lines, while sn keeps its plain line.
It passes DRC and LVS, and the injection row reads 1.38 mV (tt), 1.18 mV
(ss_cold) and 1.41 mV (ff_hot) in the same sign-off run. ``short_hold_array`` (``signoff/pecgate.toml``)
draws C_M with five units a side in the schematic and, by the table entry
``cm_units``, in the layout script alike.
