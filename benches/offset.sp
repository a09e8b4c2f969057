pecgate offset: untrimmed threshold shift of both paths at the preamplifier outputs
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_s2d.spice
.include build/cells/pg_integrator.spice
.include build/cells/pg_subtractor.spice
.include build/cells/pg_comparator.spice
.include build/cells/pg_dac.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/pg_sequencer.spice
.include spice/pg_channel.spice
.include spice/pecgate.spice

* code 32 puts no threshold charge on the sum node
.param vdd=1.8 rng=0 code=32

* preamplifier-output gain of a healthy path at tt without mismatch, in mV per mV
* of pulse on the extracted core, the mean of both paths (5.31 and 5.79) in `signoff sim signoff/pecgate.toml offset
* --corner tt --samples 0`
.param typical_gain=5.55
.csparam typical_gain={typical_gain}

.include benches/pecgate_fixture.spice

* WINDOW PLAN
* Each read window follows a quiet window of the other path, so every decision
* subtracts the same held integral and never the reset state.
* window 2 A quiet, 3 B 10 mV, 5 B quiet, 6 A 10 mV; 4 separates the two pulses
ip3 0 in exp(0 {10*ua} {start(3)} 50p {start(3)} 12n)
ip6 0 in exp(0 {10*ua} {start(6)} 50p {start(6)} 12n)
vtp tp 0 0

.control
set num_threads=1
save v(xdut.xchannel.xcmpa.prep) v(xdut.xchannel.xcmpa.pren)
+ v(xdut.xchannel.xcmpb.prep) v(xdut.xchannel.xcmpb.pren)
+ v(xdut.xchannel.outpa) v(xdut.xchannel.outna) v(xdut.xchannel.outpb) v(xdut.xchannel.outnb)
+ v(xdut.xchannel.sumpa) v(xdut.xchannel.sumna) v(xdut.xchannel.sumpb) v(xdut.xchannel.sumnb)
+ v(xdut.vcm) v(scalex) v(xdut.ib_inta) v(xdut.ib_intb)
+ v(xdut.xchannel.rsta) v(xdut.xchannel.trka) v(xdut.xchannel.inta)
+ v(xdut.xchannel.rstb) v(xdut.xchannel.trkb) v(xdut.xchannel.intb)
+ v(xdut.xchannel.xinta.init) v(xdut.xchannel.xinta.control)
+ v(xdut.xchannel.xintb.init) v(xdut.xchannel.xintb.control)
tran 100p 248n 0 500p

* PREAMPLIFIER OUTPUTS JUST BEFORE EACH STROBE
* The input pair is p-type, so a positive sum-node residue lowers prep.
let tw0 = 60e-9
let tw = 25e-9
let residue_a = v(xdut.xchannel.xcmpa.pren) - v(xdut.xchannel.xcmpa.prep)
let residue_b = v(xdut.xchannel.xcmpb.pren) - v(xdut.xchannel.xcmpb.prep)
let ta_quiet = tw0 + 2*tw + 37.4e-9
let tb_pulse = tw0 + 3*tw + 37.4e-9
let tb_quiet = tw0 + 5*tw + 37.4e-9
let ta_pulse = tw0 + 6*tw + 37.4e-9
meas tran a_quiet find residue_a at=$&ta_quiet
meas tran a_pulse find residue_a at=$&ta_pulse
meas tran b_quiet find residue_b at=$&tb_quiet
meas tran b_pulse find residue_b at=$&tb_pulse

* GAIN AND OFFSET, EQUIVALENT PULSE AMPLITUDE
let gain_a = (a_pulse - a_quiet)/(10*v(scalex)[0])*1e3
let gain_b = (b_pulse - b_quiet)/(10*v(scalex)[0])*1e3
let offset_a = a_quiet*1e3/gain_a
let offset_b = b_quiet*1e3/gain_b
let offset = (offset_a + offset_b)/2
let difference = offset_a - offset_b
let error_a = 100*abs(gain_a/typical_gain - 1)
let error_b = 100*abs(gain_b/typical_gain - 1)
let gain_error = error_a
if error_b gt error_a
  let gain_error = error_b
end

* WORKING STATE OF EACH READ
* integrator outputs at the end of the window, before trk falls, and the sum
* nodes and preamplifier outputs at the read
let window_quieta = 2
let window_pulsea = 6
let window_quietb = 5
let window_pulseb = 3
foreach path a b
  foreach kind quiet pulse
    let held = tw0 + window_$kind$path*tw + 29.9e-9
    let read = tw0 + window_$kind$path*tw + 37.4e-9
    meas tran heldp find v(xdut.xchannel.outp$path) at=$&held
    meas tran heldn find v(xdut.xchannel.outn$path) at=$&held
    meas tran sump find v(xdut.xchannel.sump$path) at=$&read
    meas tran sumn find v(xdut.xchannel.sumn$path) at=$&read
    meas tran prep find v(xdut.xchannel.xcmp{$path}.prep) at=$&read
    meas tran pren find v(xdut.xchannel.xcmp{$path}.pren) at=$&read
    echo "path $path $kind window: outp $&heldp outn $&heldn at its end, sump $&sump sumn $&sumn prep $&prep pren $&pren at the read"
  end
end

* INTEGRATOR OUTPUTS IN THE RESET STATE AND AT RELEASE
* Each path is read in the reset state just before rst_n rises and just
* before its reset opens (9 of the first frame for A, 4 of the second for B),
* and half a nanosecond before its int closes. B is read at A's opening as
* well. A is not read at B's, since it integrates its first window from 60 ns.
let release = 0
let opening_a = 54.9e-9
let opening_b = 79.9e-9
foreach path a b
  let opening = opening_$path
  let closing = opening + 4.6e-9
  foreach instant 11.9e-9 54.9e-9 $&opening $&closing
    meas tran common find v(xdut.vcm) at=$instant
    meas tran plus find v(xdut.xchannel.outp$path) at=$instant
    meas tran minus find v(xdut.xchannel.outn$path) at=$instant
    meas tran reset find v(xdut.xchannel.rst$path) at=$instant
    meas tran track find v(xdut.xchannel.trk$path) at=$instant
    meas tran integrate find v(xdut.xchannel.int$path) at=$instant
    meas tran init find v(xdut.xchannel.xint{$path}.init) at=$instant
    meas tran control find v(xdut.xchannel.xint{$path}.control) at=$instant
    meas tran bias find v(xdut.ib_int$path) at=$instant
    echo "path $path at $instant s: outp $&plus outn $&minus vcm $&common, rst $&reset trk $&track int $&integrate init $&init, control $&control, bias diode $&bias V"
    foreach deviation plus-common minus-common plus-minus
      let size = abs($deviation)
      if size gt release
        let release = size
      end
    end
  end
end
let release_mv = release*1e3

echo "gain_a_mv_per_mv = $&gain_a"
echo "gain_b_mv_per_mv = $&gain_b"
echo "offset_a_mv = $&offset_a"
echo "offset_b_mv = $&offset_b"
echo "offset_mv = $&offset"
echo "path_difference_mv = $&difference"
echo "gain_error_pct = $&gain_error"
echo "release_error_mv = $&release_mv"
.endc
.end
