pecgate datasheet
=================

pecgate is a hit-discriminator channel for SKY130 with dual-path pile-up
compensation. It integrates every 25 ns bunch crossing of a photomultiplier
pulse, subtracts 1/6 of the previous crossing's held integral and gives one
hit bit per crossing, with no dead time. Figures below were simulated on
2026-12-23 with ``signoff sim signoff/pecgate.toml BENCH --corner C`` (noise
and offset from the CI run of commit 881cd9c) on the schematics with
junction areas and estimated wire loads, before the channel's sign-off
configuration took the drawn pg_integrator's layout key. With the extracted
core (README, Results, the CI run of commit fd7e581) the range gain ratio is
met (4.970 to 5.041), but the channel misses 1 case at tt in the high range
and 2 and 7 at ss_cold, and the offset bench's gain falls to 5.55 mV/mV
(signoff/pending).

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

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Specification
   * - Decision cases missed, both ranges (channel)
     - 0
     - 0
     - 0
     - 0
   * - Trimmed code, low range (channel)
     - 41
     - 39
     - 41
     -
   * - Trim target, low range (channel)
     - 5.3 mV
     - 5.6 mV
     - 5.4 mV
     -
   * - 50 mV tail residue, low range (channel)
     - +0.55 mV
     - +0.96 mV
     - +0.38 mV
     -
   * - 10 mV after 50 mV residue, low range (channel)
     - 10.7 mV
     - 11.2 mV
     - 10.9 mV
     -
   * - Power per channel, with bias and reference (channel)
     - 8.58 mW
     - 5.77 mW
     - 12.8 mW
     - at most 12 mW at tt
   * - vcm and vlo at their sampling instants, worst of both ranges (channel)
     - 4.33 mV
     - 5.73 mV
     - 4.61 mV
     - at most 10 mV
   * - Subtraction ratio (subtraction)
     - 0.1643
     - 0.1647
     - 0.1637
     - 0.16 to 0.18
   * - High-to-low range gain ratio (range)
     - 4.963
     - 4.923
     - 4.936
     - 4.8 to 5.2
   * - Held-integral nonlinearity, low and high range (linearity)
     - 0.056 %, 0.640 %
     - 0.055 %, 0.863 %
     - 0.090 %, 0.286 %
     - at most 2 %
   * - DAC step at the DAC output (dac)
     - 2.10 mV
     -
     -
     -
   * - Noise, low range, estimate (noise)
     - 356.7 uV, not met
     -
     -
     - at most 150 uV
   * - Offset sigma before trim, 30 samples (offset)
     - 14.7 mV, not met
     -
     -
     - at most 3 mV

Residues and thresholds are equivalent pulse amplitudes: the amplitude of a
lone pulse that leaves the same latch-input residue. In the high range they
are five times larger at the same code. The corners of the short block rows
are judged by the whole sign-off run. The noise, offset, input-stage settling
and common-mode rows are not met (signoff/pending and the attempts in
doc/attempts).

The drawn pg_integrator (third figure) passes DRC, LVS and its own
subtraction row extracted (0.1646 to 0.1657 over the three corners), and
its injection imbalance is 0.22 to 0.30 mV against 1 mV; extracted, its
range gain ratio is 4.25 to 4.48 against 4.8 to 5.2.

Timing
------

Counting the first rising clk edge that meets recovery after rst_n rises as
edge 1, path A's first window opens on edge 10. Windows then alternate
between the paths every 25 ns, and a pulse belongs to the window in which it
starts. The hit bit of a window is loaded 17.5 ns after the window closes
and holds for 25 ns. hit stays low until both paths have decided a whole
window after release. A rising edge on tp injects a charge equal to a 10 mV
pulse in the low range, which is flagged in the low range and not in the
high range.

Curves
------

.. figure:: plots/channel_windows.png

   Pad signal, latch inputs of both paths and hit over eight windows at code
   40, tt, low range.

.. figure:: plots/dac_transfer.png

   Threshold DAC output and DNL over the 128 codes at tt.

.. figure:: plots/pg_integrator_layout.png

   The drawn pg_integrator, about 307 um by 803 um.
