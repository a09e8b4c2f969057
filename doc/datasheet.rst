pecgate datasheet
=================

pecgate is a hit-discriminator channel for SKY130 with dual-path pile-up
compensation. It integrates every 25 ns bunch crossing of a photomultiplier
pulse, subtracts 1/6 of the previous crossing's held integral and gives one
hit bit per crossing, with no dead time. Its figures over the corners, on
the drawn and extracted integrator core, are in the README's results table,
each with the run that made it, and what is not met is in signoff/pending.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.62 to 1.98 V, 1.8 V devices only
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 200 MHz, ten 5 ns steps a frame, both edges used
   * - Input
     - in and inref, each terminated in 100 ohm and 1 pF, at 0 V
   * - Range
     - rng = 0: 0 to 50 mV peak, rng = 1: 0 to 250 mV peak

Characteristics
---------------

The characteristics over tt, ss_cold and ff_hot are the README's results
table, on the compact drawn core extracted. Residues and thresholds are
equivalent pulse amplitudes: the amplitude of a lone pulse that leaves the
same latch-input residue. In the high range they are five times larger at
the same code.

The drawn pg_integrator (third figure) is the compact core of
``layout/pg_integrator.tcl``, 311.8 um by 184.0 um (57,425 um2). It passes
DRC and LVS in signoff/pg_integrator.toml, and the channel's benches run on
its extracted netlist.

Timing
------

Counting the first rising clk edge that meets recovery after rst_n rises as
edge 1, path A's first window opens on edge 10. Windows then alternate
between the paths every 25 ns, and a pulse belongs to the window in which it
starts. The hit bit of a window is loaded 17.5 ns after the window closes
and holds for 25 ns. The first hit bit is path A's first window. A rising
edge on tp injects a test charge, which is flagged in the low range and not
in the high range.

Curves
------

.. figure:: plots/channel_windows.png

   Pad signal, latch inputs of both paths and hit over eight windows at code
   40, tt, low range.

.. figure:: plots/dac_transfer.png

   Threshold DAC output and DNL over the 128 codes at tt.

.. figure:: plots/pg_integrator_layout.png

   The drawn pg_integrator, 311.8 um by 184.0 um.
