pecgate channel: trimmed decisions on the four cases, both paths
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

* code 41 is the nominal 4.6 mV threshold; the trim below overwrites it
.param vdd=1.8 rng=0 code=41
.csparam start_code={code}

.include benches/pecgate_fixture.spice

* CASE PULSES
* exponential current, 12 ns fall and 50 ps rise
* first window after release, B's first window, tail, pile-up (trim at code 41)
ip0  0 in exp(0 {10*ua} {start(0)}  50p {start(0)}  12n)
ip1  0 in exp(0 {50*ua} {start(1)}  50p {start(1)}  12n)
ip5  0 in exp(0 {50*ua} {start(5)}  50p {start(5)}  12n)
ip6  0 in exp(0 {10*ua} {start(6)}  50p {start(6)}  12n)
* cases at the trimmed code
ip22 0 in exp(0 {10*ua} {start(22)} 50p {start(22)} 12n)
ip25 0 in exp(0 {10*ua} {start(25)} 50p {start(25)} 12n)
ip27 0 in exp(0 {50*ua} {start(27)} 50p {start(27)} 12n)
ip30 0 in exp(0 {50*ua} {start(30)} 50p {start(30)} 12n)
ip33 0 in exp(0 {50*ua} {start(33)} 50p {start(33)} 12n)
ip34 0 in exp(0 {10*ua} {start(34)} 50p {start(34)} 12n)
ip36 0 in exp(0 {50*ua} {start(36)} 50p {start(36)} 12n)
ip37 0 in exp(0 {10*ua} {start(37)} 50p {start(37)} 12n)

* CALIBRATION PULSES
* unit shapes in every window from 8 to 21, A in the even and B in the odd ones,
* scaled by v(calamp) in volts
vcal8  cal1  0     exp(0 1 {start(8)} 50p {start(8)} 12n)
vcal9  cal2  cal1  exp(0 1 {start(9)} 50p {start(9)} 12n)
vcal10 cal3  cal2  exp(0 1 {start(10)} 50p {start(10)} 12n)
vcal11 cal4  cal3  exp(0 1 {start(11)} 50p {start(11)} 12n)
vcal12 cal5  cal4  exp(0 1 {start(12)} 50p {start(12)} 12n)
vcal13 cal6  cal5  exp(0 1 {start(13)} 50p {start(13)} 12n)
vcal14 cal7  cal6  exp(0 1 {start(14)} 50p {start(14)} 12n)
vcal15 cal8  cal7  exp(0 1 {start(15)} 50p {start(15)} 12n)
vcal16 cal9  cal8  exp(0 1 {start(16)} 50p {start(16)} 12n)
vcal17 cal10 cal9  exp(0 1 {start(17)} 50p {start(17)} 12n)
vcal18 cal11 cal10 exp(0 1 {start(18)} 50p {start(18)} 12n)
vcal19 cal12 cal11 exp(0 1 {start(19)} 50p {start(19)} 12n)
vcal20 cal13 cal12 exp(0 1 {start(20)} 50p {start(20)} 12n)
vcal21 cal14 cal13 exp(0 1 {start(21)} 50p {start(21)} 12n)
vcalamp calamp 0 0
bcal 0 in i = v(calamp)*v(cal14)/100

* TEST CHARGE
* tp rises in window 40 and falls in window 42
vtp tpx 0 pwl(0 0 {start(40)} 0 {start(40)+0.2n} {vdd} {start(42)} {vdd} {start(42)+0.2n} 0)
rtp tpx tp 100

.control
set num_threads=1
save v(hit) v(xdut.xchannel.sumpa) v(xdut.xchannel.sumna) v(xdut.xchannel.sumpb) v(xdut.xchannel.sumnb)
+ i(vdd) v(scalex) v(vdd) v(xdut.vcm) v(xdut.vlo)

* WINDOW PLAN
* expected hit of each window, 2 while the trim moves the code
compose expect values 1 1 0 0 0 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 1 0 0 1 0 1 0 0 1 0 0 1 1 0 1 1 0 0 1 0 0 0
let windows = length(expect)
let tw0 = 60e-9
let tw = 25e-9
let tend = tw0 + (windows - 1)*tw + 45e-9

* PHASE 1 AT CODE 41
* path A's latch input just before its strobe: window 0 lone 10 mV, window 2
* tail of 50 mV, window 4 quiet, window 6 10 mV after 50 mV
let tstop = tw0 + 6*tw + 44.5e-9
stop when time = $&tstop
tran 100p $&tend 0 500p
let scale = v(scalex)[0]
let applied = vector(windows)*0 + start_code
let supply = v(vdd)[0]
let residue = v(xdut.xchannel.sumpa) - v(xdut.xchannel.sumna)
let t10 = tw0 + 0*tw + 37.4e-9
let ttail = tw0 + 2*tw + 37.4e-9
let tnone = tw0 + 4*tw + 37.4e-9
let tpile = tw0 + 6*tw + 37.4e-9
meas tran r10 find residue at=$&t10
meas tran rtail find residue at=$&ttail
meas tran rnone find residue at=$&tnone
meas tran rpile find residue at=$&tpile
let gain = (r10 - rnone)/(10*scale)
let residue_tail = (rtail - rnone)/gain
let residue_pileup = (rpile - rnone)/gain
let target = residue_pileup/2

* TRIM
* Successive approximation from the MSB on each path: A's trials in windows 8
* to 20, B's in 9 to 21. Each trial code goes in just after the other path's
* strobe, which leaves the DAC about 19 ns to settle before C_T is sampled.
* A hit means that path's threshold is still too low. The code is then set
* midway between the two results, as one code trims both paths.
alter vcalamp dc = $&target*1e-3
let code_a = 0
let code_b = 0
let bit = 64
let ta = tw0 + 8*tw
let tstop = ta + 14e-9
stop when time = $&tstop
resume
let trial = code_a + bit
alter vcode dc = $&trial
let window = 8
while bit ge 1
  let applied[window] = trial
  let tstop = ta + 39e-9
  stop when time = $&tstop
  resume
  let trial = code_b + bit
  alter vcode dc = $&trial
  let applied[window + 1] = trial
  let tstop = ta + 44.5e-9
  stop when time = $&tstop
  resume
  if v(hit)[length(v(hit)) - 1] gt supply/2
    let code_a = code_a + bit
  end
  if bit gt 1
    let tstop = ta + 64e-9
    stop when time = $&tstop
    resume
    let trial = code_a + bit/2
    alter vcode dc = $&trial
  end
  let tstop = ta + 69.5e-9
  stop when time = $&tstop
  resume
  if v(hit)[length(v(hit)) - 1] gt supply/2
    let code_b = code_b + bit
  end
  let bit = bit/2
  let ta = ta + 2*tw
  let window = window + 2
end
let code = floor((code_a + code_b + 1)/2)
alter vcode dc = $&code
resume
let window = 22
while window lt windows
  let applied[window] = code
  let window = window + 1
end

* CASES
* latch inputs of both paths, now over the whole run. The test charge equals
* a 10 mV pulse, so it is one fifth of the smallest flagged pulse in the high
* range and must not be flagged there.
if scale gt 1
  let expect[40] = 0
end
let residue = v(xdut.xchannel.sumpa) - v(xdut.xchannel.sumna)
let residue_b = v(xdut.xchannel.sumpb) - v(xdut.xchannel.sumnb)
* WINDOW TABLE
* Every window with the code in effect at its decision: untrimmed before the trim,
* trim trials, and trimmed cases. A measure that fails keeps its old value, so each
* one starts from -1.
let failures = 0
let failures_untrimmed = 0
let failures_trimmed = 0
let unread = 0
let window = 0
echo "window table, latch input sump - sumn at the strobe"
while window lt windows
  let wanted = expect[window]
  let tsample = tw0 + window*tw + 44.5e-9
  let tstrobe = tw0 + window*tw + 37.4e-9
  let hitlevel = -1
  meas tran hitlevel find v(hit) at=$&tsample
  if hitlevel lt -0.5
    let unread = unread + 1
  end
  let path_b = window - 2*floor(window/2)
  if path_b eq 0
    meas tran latch find residue at=$&tstrobe
    set path = A
  else
    meas tran latch find residue_b at=$&tstrobe
    set path = B
  end
  let latch_mv = latch*1e3
  let seen = hitlevel gt supply/2
  let used = applied[window]
  if wanted eq 2
    echo "window $&window path $path trim code $&used: decided $&seen, latch input $&latch_mv mV"
  else
    if window lt 8
      set phase = untrimmed
    else
      set phase = trimmed
    end
    if seen ne wanted
      let failures = failures + 1
      if window lt 8
        let failures_untrimmed = failures_untrimmed + 1
      else
        let failures_trimmed = failures_trimmed + 1
      end
      echo "window $&window path $path $phase code $&used: expected $&wanted, decided $&seen, latch input $&latch_mv mV, missed"
    else
      echo "window $&window path $path $phase code $&used: expected $&wanted, decided $&seen, latch input $&latch_mv mV"
    end
  end
  let window = window + 1
end

* POWER
* supply current over ten whole frames of the case phase
let tfrom = tw0 + 22*tw
let tto = tw0 + 42*tw
meas tran supply_current avg i(vdd) from=$&tfrom to=$&tto
let power = -supply_current*supply*1e3

* REFERENCES AT THEIR SAMPLING INSTANTS
* Just before each integrator reset opens (step 9) and each sum node is
* released with its C_S bottom plate (step 6), from the first window on.
let reference_error = 0
let window = 0
while window lt windows
  let topen = tw0 + window*tw
  foreach offset -5.1e-9 29.9e-9
    let instant = topen + $offset
    let common = -1
    let low = -1
    meas tran common find v(xdut.vcm) at=$&instant
    meas tran low find v(xdut.vlo) at=$&instant
    if low lt -0.5
      let unread = unread + 1
    end
    let deviation = abs(common - supply/2)
    if deviation gt reference_error
      let reference_error = deviation
    end
    let deviation = abs(low - 0.28*supply)
    if deviation gt reference_error
      let reference_error = deviation
    end
  end
  let window = window + 1
end
let reference_error_mv = reference_error*1e3

if unread eq 0
  echo "case_failures = $&failures"
else
  echo "error: $&unread windows could not be read"
end
echo "case_failures_untrimmed = $&failures_untrimmed"
echo "case_failures_trimmed = $&failures_trimmed"
echo "code = $&code"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "reference_error_mv = $&reference_error_mv"
echo "residue_tail_mv = $&residue_tail"
echo "residue_pileup_mv = $&residue_pileup"
echo "target_mv = $&target"
echo "power_mw = $&power"
.endc
.end
