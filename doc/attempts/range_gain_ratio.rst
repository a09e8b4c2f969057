range_gain_ratio on the extracted core: attempts
=================================================

The row holds the low-range over high-range gain of the held integral
within 5.0 +/- 0.2 at every corner on the extracted pg_integrator. The
schematic reads 4.972 (tt) and 4.926 (ss_cold). Figures below are from
``signoff sim signoff/pecgate.toml range --corner C`` with pg_integrator's
layout key, on 23 December 2026, and from the same run's deck rerun in
ngspice (with signoff's .spiceinit) on a copy of its extracted netlist in
which the named capacitors were removed or added. "Corrected" is the gain
taken from two runs, at 0 and at 40 mV, which removes the output offset that
each range holds after reset release (about -3.3 mV at tt and +3.5 mV at
ss_cold, alike in both ranges; the bench subtracts the output at 14.5 ns,
when the extracted core is still settling from the track start); the row
itself reads the bench as it is ("raw").

Why it is low
-------------

The integrator's gain is 1/(R C_f (1 + e)) with e = (1 + C_o/C_f)/(gm R)
(pecgate architecture, section Signal and scaling). C_eq makes C_o/C_f equal in both ranges for the
schematic's C_o of about 0.6 pF. The drawn core adds about 1 pF to C_o in the
low range: outp and outn carry 389 and 445 fF to vss, the floating bottom
plate of C_eq (loadp, 250 fF to vss) hangs on the output through C_eq, the
floating top of the range array (rangen, 161 fF) through the range array,
and the held, CMFB and OTA nets add the rest. Removing single groups of
wiring capacitors from the extracted netlist at tt (corrected ratio, base
4.419): outputs to vss 4.566, loadp and loadn to vss 4.521, rangep and rangen
to vss 4.474, the held nets 4.460, every capacitor on the outputs and the
virtual grounds 4.592, every capacitor not on them 4.731, every capacitor to
vss 4.798, every wiring capacitor 4.962. No single net holds the loss.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures (tt, ss_cold, ff_hot)
     - Why it fell short
   * - 1
     - first drawn core (design notes, Layout)
     - raw 4.577, 4.144, --
     - long metal1 stubs of the range switch beside the virtual-ground pair,
       outputs beside their vss shields
   * - 2
     - virtual-ground pair on the tracks nearest each row, outputs next with
       a free track from their shields (the committed layout)
     - raw 4.658, 4.302, 4.347; corrected 4.419, 4.521, 4.197
     - the output tracks cross the array in about 20 channels; routing alone
       leaves most of the 1 pF
   * - 3
     - C_eq enlarged, simulated as 2, 3, 4 pF more on each side between
       outp and loadp (ideal capacitors)
     - corrected +2 pF 4.682, 4.723, --; +3 pF 4.821, 4.830, 4.732;
       +4 pF 4.963, 4.940, --
     - about 80 more units a side; drawn, each unit brings its own
       bottom-plate load
   * - 4
     - as 3 with the bottom-plate load that drawn units bring (10 % of the
       added C_eq from loadp to vss, 60 fF more on each output)
     - corrected +4 pF 4.767, 4.796, 4.657; +5 pF 4.862, 4.873, 4.778
     - the floating bottom plate loads the low range in proportion to
       C_eq, so C_eq must grow about six times the output load: 150 units a
       side still miss at ff_hot
   * - 5
     - C_eq switched at the output instead of at vss, so that it leaves no
       floating load in the low range (loadp's wiring removed), with 2 and
       3 pF more
     - corrected +2 pF 4.809, 4.814, 4.720; +3 pF 4.953, 4.924, 4.915
       (raw +3 pF 5.111, 4.657, 5.026)
     - needs a static switch at vcm; at ss_cold and 1.62 V no plain switch
       conducts at mid-rail (pecgate architecture, section Common modes and switches),
       and a bootstrapped gate that stays on through the high range cannot be
       refreshed without opening it
   * - 6
     - OTA bias current 1.5 and 2 times (the bench's ib 30 and 40 uA)
     - corrected 4.431 and 4.229 at tt; 3.416 at ss_cold (1.5 times)
     - the output common mode falls to 0.80 V (2 times) and the virtual
       ground error grows late in the window; e is not limited by gm alone
   * - 7
     - the track start one step earlier in the bench (trk at 5 ns), to see
       whether the common-mode dip when C_M joins the outputs costs gain
     - corrected 4.422 (tt), 4.512 (ss_cold)
     - unchanged: the dip is not the cause
   * - 8
     - C_eq joined at the output by a transmission gate of lvt devices
       (nfet W=40 L=0.15, pfet W=80 L=0.35, about 180 ohm at vcm at ss_cold
       and 1.62 V), 98 units a side drawn, its plate tied to vss in the low
       range; C_S's bottom-plate buses placed before the others
     - raw 5.041, 4.970, 4.987 (``signoff sim signoff/pecgate.toml range
       --corner tt,ss_cold,ff_hot``, commit fd7e581)
     - met; the lvt pfet conducts at mid-rail where the plain devices of
       attempt 5 did not
