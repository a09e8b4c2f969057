noise: low-range noise in equivalent pulse amplitude, estimated from .noise and kT/C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_dac.spice
.include build/cells/pg_s2d.spice
.include build/cells/pg_integrator.spice
.include build/cells/pg_subtractor.spice
.include build/cells/pg_comparator.spice
.param vdd=1.8
.param amplitude=1m

* KLU gives wrong .noise results, so the sparse solver is named.
.option sparse noinit

* SUPPLIES, BIASES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
* The blocks draw their currents from pg_bias and their references from pg_vref, so
* the noise of both is inside the terms below. B's integrator output stands for its
* block's input diode.
xbias vdd vss ibs ibi ibother ibc ibp pg_bias
xother ibother ibother vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xvref vdd vss vcm vlo dac_top dac_bot pg_vref

* THRESHOLD AT CODE 32
vthr0 thr0 0 0
vthr1 thr1 0 0
vthr2 thr2 0 0
vthr3 thr3 0 0
vthr4 thr4 0 0
vthr5 thr5 0 {vdd}
vthr6 thr6 0 0
xdac vdd vss dac_top dac_bot thr0 thr1 thr2 thr3 thr4 thr5 thr6 vthp vthn pg_dac
cwvthp vthp vss 40f
cwvthn vthn vss 40f

* INPUTS, 100 OHM AND 1 PF EACH
* The terminations belong to the source, so their noise is printed apart.
rin in 0 100
cin in 0 1p
rinref inref 0 100
cinref inref 0 1p
vtp tp 0 0
* one source for the lone pulse, the AC drive and the noise input
ipulse 0 in dc 0 ac 1 exp(0 {amplitude/100} 2n 50p 2n 12n)
vamplitude pulseamplitude 0 {amplitude}
btemperature celsius 0 v = temper

* PATH A INTEGRATING AN EVEN WINDOW
vint int 0 {vdd}
vrst rst 0 0
vtrk trk 0 {vdd}
vtrk0 trk0 0 {vdd}
vtrk1 trk1 0 0
vmove move 0 0
vrd0 rd0 0 0
vrd1 rd1 0 0
vrng rng 0 0
vdec dec 0 0
vlat lat 0 0

xs2d vdd vss in inref tp vlo ibs op on pg_s2d
xinta vdd vss op on int rst trk trk0 trk1 move rd0 rd1 rng ibi vcm vlo outp outn sumn sump sumpb sumnb
+ pg_integrator
xsuba vdd vss dec move vthp vthn vlo sump sumn pg_subtractor
xcmpa vdd vss sump sumn lat ibc decision pg_comparator

* PATH B LOADS
* B's R_int hangs on the input stage with its gate switch open. B's sum nodes only meet A's
* open read switches.
xrbp op openp vss sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copenp openp vss 10f
xrbn on openn vss sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copenn openn vss 10f
rsumpb sumpb vlo 1k noisy=0
rsumnb sumnb vlo 1k noisy=0

* WIRE LOADS
cwop op vss 30f
cwon on vss 30f
cwsump sump vss 20f
cwsumn sumn vss 20f

* DC POINT OF THE INTEGRATE STATE
* Outside reset the CMFB control node and C_f see only capacitors, so .op alone leaves the
* outputs at a rail. A common-mode servo through 10 Gohm holds the control node, reached by
* its flattened name, and 10 Gohm across each C_f holds the differential point. Both are
* noiseless and act below 100 Hz only.
bservo servo 0 v = 0.7 + 100*((v(outp) + v(outn))/2 - v(vcm))
rservo servo xinta.control 10g noisy=0
rholdp outn xinta.virtualp 10g noisy=0
rholdn outp xinta.virtualn 10g noisy=0

* SUM-NODE DC POINT
* Released, the sum nodes take the decision level through 10 Gohm, set below once the
* capacitances are known.
vdecision decisionlevel 0 dc 0.4
rfloatp sump decisionlevel 10g noisy=0
rfloatn sumn decisionlevel 10g noisy=0

* CAPACITANCE PROBES
* The sum nodes are driven in antiphase, so that each shows its differential-mode load.
isump 0 sump dc 0 ac 0
isumn 0 sumn dc 0 ac 0 180
vunit unitprobe 0 dc 0 ac 0
xunit unitprobe vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* PREAMPLIFIER ALONE, STROBE IDLE
vprep preinp decisionlevel dc 0 ac 1
vpren preinn decisionlevel dc 0
xpre vdd vss preinp preinn lat ibp preq pg_comparator

.control
set num_threads=1

* ARRAY IN UNITS
let window = 25n
let units_m = 6
let units_t = 6
let units_s = 1
let units_f = 10

* INTEGRATE STATE
op
set operating = $curplot
let outcm = (v(outp) + v(outn))/2
let virtual = (v(xinta.virtualp) + v(xinta.virtualn))/2
let overdrive = v(xinta.gatetrackp) - v(outp)
let lowref = v(vlo)
let commonref = v(vcm)
echo "integrate state: outputs at $&outcm V (vcm $&commonref V), virtual grounds at $&virtual V (vlo $&lowref V), track gate $&overdrive V above outp"
if abs(outcm - commonref) gt 0.05 or abs(virtual - lowref) gt 0.1 or overdrive lt 0.4
  echo "error: the integrate state's operating point is off, so no noise figure"
  quit
end
setplot const
let kt = boltz*({$operating}.celsius + 273.15)
let supply = {$operating}.vdd
let amplitude = {$operating}.pulseamplitude
let lowref = {$operating}.lowref
let commonref = {$operating}.commonref

* WINDOW GAIN
* a lone pulse starting 2 ns after the window opens, read when it closes
save outp outn op on sump sumn i(vunit)
tran 50p 25n
set pulse = $curplot
let output = v(outp) - v(outn)
let window_gain = abs(output[length(output) - 1] - output[0])/amplitude
setplot const
let window_gain = {$pulse}.window_gain

* INTEGRATOR TRANSFER
ac dec 50 1k 10g
set response = $curplot
let transfer = mag((v(outp) - v(outn))/(v(op) - v(on)))
setplot const
let transfer = {$response}.transfer

* SUM-NODE AND UNIT CAPACITANCES
* sum nodes just released, C_M still on the integrator output and C_T on vthp
alter vdec dc = $&supply
alter @ipulse[acmag] = 0
alter @isump[acmag] = 1
alter @isumn[acmag] = 1
alter @vunit[acmag] = 1
ac lin 1 10meg 10meg
set probe = $curplot
let csum_release = imag(1/v(sump))/(2*pi*10e6)
let unit = abs(imag(i(vunit)))/(2*pi*10e6)
setplot const
let csum_release = {$probe}.csum_release
let unit = {$probe}.unit
alter @isump[acmag] = 0
alter @isumn[acmag] = 0
alter @vunit[acmag] = 0
alter @ipulse[acmag] = 1
alter vdec dc = 0
delete all
let cm = units_m*unit
let ct = units_t*unit
let cs = units_s*unit
let cf = units_f*unit
* B's C_S joins the sum node for the decision
let csum = csum_release + cs
let latch_gain = window_gain*cm/csum
let decision_level = lowref - cm/csum*(commonref - lowref)
alter vdecision dc = $&decision_level

* NOISE AT THE INTEGRATOR OUTPUT
noise v(outp,outn) ipulse dec 50 1k 10g 1
setplot previous
set output = $curplot
let total = onoise_spectrum^2
let rint = onoise_r.xinta.xr1.rbody^2 + onoise_r.xinta.xr1.rhead^2 + onoise_r.xinta.xr2.rbody^2 + onoise_r.xinta.xr2.rhead^2
let terminations = onoise_rin^2 + onoise_rinref^2
setplot const
let grid = {$output}.frequency
let total_out = {$output}.total
let rint_out = {$output}.rint
let terminations_out = {$output}.terminations

* NOISE AT THE INPUT-STAGE OUTPUT
* The input stage's share at the integrator output is its own output noise through the
* integrator's transfer.
noise v(op,on) ipulse dec 50 1k 10g 1
setplot previous
set stage = $curplot
let stage = onoise_spectrum^2 - onoise_rin^2 - onoise_rinref^2
setplot const
let stage_op = {$stage}.stage
let stage_out = stage_op*transfer^2
* the rest is the OTA with the integrator's switches and the sum-node loads
let ota_out = total_out - stage_out - rint_out - terminations_out

* THRESHOLD NOISE
noise v(vthp,vthn) ipulse dec 50 1k 10g
set threshold = $curplot
setplot const
let threshold_rms = {$threshold}.onoise_total

* PREAMPLIFIER ALONE
noise v(xpre.prep,xpre.pren) vprep dec 50 1k 10g
set preamp = $curplot
setplot previous
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set preampgain = $curplot
setplot const
let preamp_gain = {$preampgain}.gain
let preamp_rms = {$preamp}.onoise_total

* DECISION STATE
* Path A in reset with its sum nodes released, C_M and C_T plates moved and the strobe idle.
* Through A's own preamplifier this adds the plate switches and the threshold lines.
alter vint dc = 0
alter vrst dc = $&supply
alter vtrk dc = 0
alter vtrk0 dc = 0
alter vmove dc = $&supply
alter vdec dc = $&supply
noise v(xcmpa.prep,xcmpa.pren) vprep dec 50 1k 10g
set decision = $curplot
setplot const
let decision_rms = {$decision}.onoise_total
let plates_rms = sqrt(decision_rms^2 - preamp_rms^2)/preamp_gain

* WINDOW WEIGHT
* The output change over a window T weights the output noise by 4 sin^2(pi f T), which is the
* integrator's (2 pi f)^2 times |T sinc(f T)|^2. The weight swings every 40 MHz, faster than
* the grid, so each segment is integrated exactly with the density taken linear across it.
let count = length(grid)
let lower = grid[0,count-2]
let upper = grid[1,count-1]
let width = upper - lower
let omega = 2*pi*window
let fold = (cos(omega*upper) - cos(omega*lower))/(omega*omega*width)
let weight_lower = width + 2*sin(omega*lower)/omega + 2*fold
let weight_upper = width - 2*sin(omega*upper)/omega - 2*fold
define windowed(density) mean(density[0,count-2]*weight_lower + density[1,count-1]*weight_upper)*(count-1)

* WINDOW TERMS
let noise_input_stage = sqrt(windowed(stage_out))/window_gain
let noise_rint = sqrt(windowed(rint_out))/window_gain
let noise_ota = sqrt(windowed(ota_out))/window_gain
let noise_terminations = sqrt(windowed(terminations_out))/window_gain

* INTEGRATOR RESET
* The charge left on C_f when reset opens stays through the window, since nothing after the
* integrator samples its reset level.
let noise_reset = sqrt(2*kt/cf)/window_gain

* SUM-NODE TERMS
* Per side, the reset leaves kT/C on the released node and C_S brings the charge of its own
* bottom-plate sample. vthp and vthn drift slowly, so the sample taken at release adds to the
* decision's value in amplitude: three times the power that the decision run holds.
let release = kt/csum_release
let held = kt*cs/(csum*csum)
let threshold_held = 3*(ct/csum*threshold_rms)^2
let sum_node = sqrt(2*(release + held) + threshold_held + plates_rms^2)
let noise_sampled = sum_node/latch_gain
let noise_preamp = preamp_rms/preamp_gain/latch_gain

* PREVIOUS WINDOW
let window_noise = sqrt(noise_input_stage^2 + noise_rint^2 + noise_ota^2 + noise_reset^2)
let noise_previous = units_s/units_m*window_noise

* TOTAL
let noise_total = sqrt(window_noise^2 + noise_sampled^2 + noise_preamp^2 + noise_previous^2)

* R_INT NOISE CHECK
* The noise of R_int, read back as a resistance at 1 MHz, must match the kit model's value.
let probe = 150
let rint_noise = rint_out[probe]/(2*4*kt*transfer[probe]^2)
let rint_model = @r.xinta.xr1.rbody[resistance] + @r.xinta.xr1.rhead[resistance]
if rint_noise lt 0.8*rint_model or rint_noise gt 1.25*rint_model
  echo "error: R_int's noise does not match its resistance, so no noise figure"
  quit
end

* INPUT-STAGE 1/F CORNER
* first frequency where the density falls below twice its 100 MHz level, which is still
* inside the band of a stage that settles within 1 ns
let white = stage_op[250]
let index = 0
while stage_op[index] gt 2*white and index lt count - 1
  let index = index + 1
end
let above = stage_op[index - 1]/white - 2
let below = 2 - stage_op[index]/white
let corner = grid[index - 1]*(grid[index]/grid[index - 1])^(above/(above + below))

* FIGURES
let csum_ff = csum*1e15
let input_corner_khz = corner/1e3
let rint_noise_kohm = rint_noise/1e3
let rint_model_kohm = rint_model/1e3
let preamp_input_uv = preamp_rms/preamp_gain*1e6
let sum_node_uv = sum_node*1e6
let noise_input_stage_uv = noise_input_stage*1e6
let noise_rint_uv = noise_rint*1e6
let noise_ota_uv = noise_ota*1e6
let noise_sampled_uv = noise_sampled*1e6
let noise_preamp_uv = noise_preamp*1e6
let noise_previous_uv = noise_previous*1e6
let noise_reset_uv = noise_reset*1e6
let noise_terminations_uv = noise_terminations*1e6
let noise_uv = noise_total*1e6
echo "window_gain = $&window_gain"
echo "latch_gain = $&latch_gain"
echo "sum_node_ff = $&csum_ff"
echo "sum_node_uv = $&sum_node_uv"
echo "preamp_gain = $&preamp_gain"
echo "preamp_input_uv = $&preamp_input_uv"
echo "rint_noise_kohm = $&rint_noise_kohm"
echo "rint_model_kohm = $&rint_model_kohm"
echo "input_corner_khz = $&input_corner_khz"
echo "noise_input_stage_uv = $&noise_input_stage_uv"
echo "noise_rint_uv = $&noise_rint_uv"
echo "noise_ota_uv = $&noise_ota_uv"
echo "noise_sampled_uv = $&noise_sampled_uv"
echo "noise_preamp_uv = $&noise_preamp_uv"
echo "noise_previous_uv = $&noise_previous_uv"
echo "noise_reset_uv = $&noise_reset_uv"
echo "noise_terminations_uv = $&noise_terminations_uv"
echo "noise_uv = $&noise_uv"
echo "noise_uv holds every term above except the source terminations"
echo "noise_uv is an estimate from .noise in the integrate and decision states, kT/C of the sampled charges and the preamplifier's .noise, since ngspice has no periodic noise analysis"
.endc
.end
