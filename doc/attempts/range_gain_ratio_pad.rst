range_gain_ratio_pad: what-ifs on the extracted core
====================================================

The row reads the low-range over high-range gain of the held integral at
the full scale of each range (50 and 250 mV at the pad), with the extracted
pg_integrator driven from the pad through pg_s2d, its bias from pg_bias, its
references from pg_vref and path B's core on the input (benches/range.sp,
second part). ``signoff sim signoff/pecgate.toml range --corner
tt,ss_cold,ff_hot`` on 2026-12-24 reads 4.970 (tt), 5.110 (ss_cold) and
4.644 (ff_hot). The core alone on its ideal 20 uA and a 50 ohm stand-in,
same amplitudes, reads 4.900, 4.926 and 4.859.

Each what-if below is that run's deck rerun in ngspice with signoff's
.spiceinit, on a copy of its extracted netlist or deck with the named
change. None of them is a drawn change; no circuit change has been made.

Where the ratio goes
--------------------

Two parts, read from the same runs with the pad drive (differential area
of pg_s2d's outputs and of the virtual grounds while int is high):

- pg_s2d's output area per mV at 250 mV against 50 mV: +2.7 % at ff_hot,
  -1.1 % at tt, -1.6 % at ss_cold. It follows the amplitude, not the range
  (the high range at 50 mV gives the low range's area to 0.01 %).
- The core at equal amplitude (50 mV): 4.73 (ff_hot), 4.90 (tt), 5.00
  (ss_cold). The virtual grounds carry 23.1 % of the input area in the low
  range and 18.9 % in the high range at ff_hot, 17.2 % and 15.2 % at
  ss_cold.

The second part falls with the OTA's bias current at every corner: pg_bias
gives the core 27.2 uA at ff_hot. On an ideal 20 uA the pad-driven ratio is
4.738 at ff_hot and 5.031 at ss_cold; with 10 uA added to pg_bias's current
it is 4.176 and 4.967. With the input held 0.5 mV apart for 3 us, the low
range's DC gain at ff_hot is about 254 on 20 uA and 125 on 27 uA; the input
pair then sits 66 mV above its saturation voltage (145 mV on 20 uA) and the
NMOS cascodes' gm/gds falls from 36 to 21. A finite DC gain takes about
T/(A0 R C_f) of the held integral, five times more in the low range.

What-ifs (pad-driven ratio, full scale)
---------------------------------------

=====================================================  =======  ======  =======
change                                                 ff_hot   tt      ss_cold
=====================================================  =======  ======  =======
none                                                   4.644    4.970   5.110
C_eq plus 20 units a side (ideal capacitors)           4.802    5.108   5.252
C_eq plus 40 units a side                              4.967    5.251   5.399
NMOS cascode bias diode W 1 to 1.4 um (L 3)            4.699            5.144
NMOS cascode bias diode W 1 to 2 um                    4.707            5.263
NMOS cascodes L 0.25 to 0.5 um, W doubled              4.638            5.114
NMOS cascodes L 0.5 um and bias diode W 1.4 um         4.728            5.131
OTA input pair L 0.35 to 0.5 um, W 14.3 um a finger    4.692            5.123
the pad-driven core on an ideal 20 uA                  4.738            5.031
10 uA added to pg_bias's current for that core         4.176            4.967
=====================================================  =======  ======  =======

C_eq moves every corner by the same amount, so the spread of 0.47 stays
wider than the row's window of 0.4. The cascode changes raise the DC gain
but move ff_hot by at most 0.08, and a longer input pair (twice its gate
area) by 0.05 with a spread of 0.43. A mend needs the spread cut at its two
sources: pg_s2d's gain over amplitude, whose block carries the listed
settling, output common-mode, offset and noise misses, and the OTA's gain
over its bias current. Not tried yet: a bias for the integrator's OTA whose
current does not rise at ff_hot.

Also seen: 2.9 ns after int falls the high range's held output still rises
0.6 % in the next 0.9 ns (0.1 % in the low range), so the read at 43 ns is
not fully settled in the high range.
