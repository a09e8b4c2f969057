The channel on the extracted core: attempts
===========================================

function_typical and function_corners ask for no missed case in both ranges
at every corner, and integrator_release for both paths' outputs within 50 mV
of vcm and of each other in the reset state and at release, in every
mismatch sample. With pg_integrator's layout key in signoff/pecgate.toml
these are judged on the extracted core. Runs are ``signoff sim
signoff/pecgate.toml channel --corner C --at rng=0,1`` and ``offset
--samples 2`` on 23 December 2026, and hand reruns of their decks (with
signoff's .spiceinit) on copies of the extracted netlist with the named
devices changed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Why it fell short
   * - 1
     - shielded pair buses, so each side of a pair sees the same control
       lines (design notes, section Injection onto the sum nodes)
     - tt low range 0 cases missed (4 before); ss_cold 2 (low) and 5
       (high), tail residue 9.9 mV
     - mended the tt low range only
   * - 2
     - C_eq at the output through an lvt transmission gate, 98 units a
       side (range_gain_ratio met, 4.970 to 5.041)
     - ff_hot 0 and 0, tt 0 and 1 (window 32, high range), ss_cold 2 and 7
       (tail residue 10.5 mV, codes A 48, B 38); release error 42.7 mV at
       tt without mismatch, 35.0 and 48.5 mV in two samples
     - the reset-state common mode recovers slowly from each track start,
       and after a full-scale high-range window 19 mV of output difference
       stays at the end of reset
   * - 3
     - what-if: the reset-state common-mode amplifier's tail four times
       wider (W=6 instead of 1.5)
     - release error 30.3 mV at tt without mismatch
     - the loop still rings after the track start; not a fix for ss_cold
   * - 4
     - what-if: the output short (two pfet_01v8_lvt in series) twice as
       wide, tt high range
     - output difference 19.7 mV at the end of reset after a 0.31 V
       window, 19.1 mV before
     - the short does not set the residue

   * - 5
     - compact redraw (57,425 um2, wiring about half on most nets),
       plates moved and read to vcm, tracks started inside rst, C_eq
       shorted in rst and cut to 70 units a side (circuit of commit
       d6ee7d2, layout of commit 960e8c0)
     - tt 0 and 0, ff_hot 0 and 0, ss_cold 4 (low) and 7 (high), codes
       A 31 and B 35 at ss_cold; reference error 10.26 and 10.36 mV at
       ss_cold (``signoff sim signoff/pecgate.toml channel --corner
       tt,ss_cold,ff_hot --at rng=0,1``, 2026-12-23)
     - function_typical met; at ss_cold the outputs still stand up to
       94 mV from vcm at the openings on the extracted core (30 mV on its
       schematic), with the outputs' wiring at 461 and 470 fF

What is left to try: the circuit step tried on the schematic after this
core (the reset-state common-mode amplifier kept on until the first move,
the reset bootstraps charged from vcm), drawn; the output buses, tail and
fold nodes brought within their budgets; a vcm buffer that absorbs the
plate charge at ss_cold.
