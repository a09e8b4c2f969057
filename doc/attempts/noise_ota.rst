Integrator OTA noise line
=========================

The noise row of the specification (at most 150 uV equivalent at tt) holds
a budget line of about 25 uV for the integrator OTA, with its switches and
sum-node loads, which the noise bench prints as ``noise_ota_uv``. Three
attempts were made on the OTA. The line is still missed, with a best figure
of 65 uV.

Unless a line names ``signoff sim``, a figure comes from a hand ``.noise``
run of pg_integrator alone at tt (ideal input-stage stand-in, the
integrate-state servo of the noise bench, signoff's ``.spiceinit``,
2026-12-23), weighted by the same window as the bench. These runs are not
kept in the repository. The landed OTA gave 102.1 uV in both ways.

Attempt 1: long fold sinks
--------------------------

The fold sinks were lengthened at the same W/L (W=140 L=1 and W=280 L=2
against W=70 L=0.5). The 1/f part of their noise fell, but the OTA term only
went from 102 to 93-95 uV. The sinks ran at 0.13 V of saturation voltage
with 4.3 mS each against the pair's 2.3 mS, so their thermal noise stayed.

Attempt 2: low-gm sinks and a wider pair (landed)
-------------------------------------------------

The sinks were made W=64 L=2 (0.28 V of saturation voltage, 2.4 mS at
410 uA), the cascode bias diode was lengthened to L=3 so that the fold nodes
sit at 0.40 V, and the lvt pair was widened to 200 um on a 560 uA tail
(3.1 mS each). The hand run gave 70 uV, and ``signoff sim
signoff/pecgate.toml noise --corner tt`` gave 67.9 uV (65.4 uV with the
buffered references), 2026-12-23. The fold nodes cannot go much higher,
because the outputs must swing to about 0.6 V at ss_cold.

Attempt 3: more output load
---------------------------

On top of attempt 2, 500 fF more on each output (ideal capacitors) gave
52 uV. Above about 40 MHz the window weight passes the closed loop's
output noise, which falls with the output load like kT/C. This was not
taken, since the range ratio needs the same C_o/C_f in both ranges, so the
load-equalising array would grow from 47 to about 87 units a side in the
drawn core.

Why it falls short
------------------

In the landed design the terms above 40 MHz are as large as those below
(sinks 39 against 29 uV, pair 27 against 18 uV). The track and gate
switches alone add about 18 uV (9.9 and 7.8 uV a side), so 25 uV would need
both a larger output load in both ranges and a larger C_M track switch
conductance, which change the drawn core.
