subtraction: charge share of C_S against C_M, at the latch strobe and settled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param amplitude=0
* 0 reads C_S0, 1 reads C_S1 with the phases of the two swapped
.param store=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
vcm vcmsource 0 {vdd/2}
rcm vcmsource vcm 100
vlo vlosource 0 {0.28*vdd}
rlo vlosource vlo 100

* INPUT STAGE STAND-IN
* Frame 0 opens at 15 ns, the pulse starts 2 ns later and the output stage doubles it.
vipdc ipbase 0 {0.28*vdd}
vip ipsource ipbase exp(0 {amplitude} 17n 0.1n 17.3n 12n)
rip ipsource ip 50
vindc inbase 0 {0.28*vdd}
vin insource inbase exp(0 {-amplitude} 17n 0.1n 17.3n 12n)
rin insource in 50

* PHASES, 100 ps EDGES THROUGH 100 OHM
* The run starts at step 7 of frame -1.
vint intsource 0 pulse(0 {vdd} 15n 0.1n 0.1n 24.9n 50n)
rint intsource int 100
vrst rstsource 0 pulse({vdd} 0 10n 0.1n 0.1n 39.9n 50n)
rrst rstsource rst 100
vtrk trksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 50n)
rtrk trksource trk 100
* The capacitor under test tracks frame 0 and is read in frame 1; the other one tracks
* frame 1 and is never read.
* Both C_S tracks are high for the first 2 ns, as in the sequencer's reset state, so that
* the track-extension latches start cleared and their bootstraps charge before frame 0.
.param start0={10n + 50n*store} start1={60n - 50n*store}
vtrk0 trk0source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {start0} 0 {start0 + 0.1n} {vdd} {start0 + 35n} {vdd} {start0 + 35.1n} 0)
rtrk0 trk0source trk0 100
vtrk1 trk1source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {start1} 0 {start1 + 0.1n} {vdd} {start1 + 35n} {vdd} {start1 + 35.1n} 0)
rtrk1 trk1source trk1 100
vmove movesource 0 pulse({vdd} 0 5n 0.1n 0.1n 42.4n 50n)
rmove movesource move 100
vrd0 rd0source 0 pulse(0 {vdd*(1 - store)} 72.5n 0.1n 0.1n 7.4n 100n)
rrd0 rd0source rd0 100
vrd1 rd1source 0 pulse(0 {vdd*store} 72.5n 0.1n 0.1n 7.4n 100n)
rrd1 rd1source rd1 100
vrng rng 0 0
* Sum-node resets are on while dec is low: own path released at 45 ns, other path at 70 ns.
vreset resetsource 0 pulse(0 {vdd} 5n 0.1n 0.1n 39.9n 50n)
rreset resetsource reset 100
vresetother resetothersource 0 pulse({vdd} 0 20n 0.1n 0.1n 9.9n 50n)
rresetother resetothersource resetother 100

* CORE
x1 vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn pg_integrator
* The CMFB control node only sees capacitors at DC, so the run starts it at the replica bias.
.param controlstart=0.8
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(x1.control)={controlstart}

* SUM NODES
* Each node carries 13 units together with the capacitor under test, as in the channel.
xcm1 mp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=7 m=7
xcm2 mn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=7 m=7
cwm1 mp vss 20f
cwm2 mn vss 20f
xrm1 mp reset vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xrm2 mn reset vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xcs1 sp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=12 m=12
xcs2 sn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=12 m=12
cws1 sp vss 20f
cws2 sn vss 20f
xrs1 sp resetother vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xrs2 sn resetother vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07

.control
set num_threads=1
* The shares are slopes between stand-in amplitudes 0 and 0.1 V a side (zero to the
* pile-up level), so the switches' own charge, the same in both runs, drops out.
* The strobe reads 5 ns after the move and read edges, as lat follows them.
let strobe = vector(2)
let settled = vector(2)
let movedone = vector(2)
let readgate = vector(2)
foreach store 0 1
  foreach amplitude 0 0.1
    set level = zero
    if $amplitude gt 0
      set level = high
    end
    alterparam store = $store
    alterparam amplitude = $amplitude
    alterparam controlstart = 0.8
    reset
    op
    let bias = v(x1.reference)
    alterparam controlstart = $&bias
    reset
    save v(mp) v(mn) v(sp) v(sn) v(x1.gateread0) v(x1.gateread1) v(x1.gatepark)
    tran 0.02n 80n
    let summ = v(mp) - v(mn)
    let sums = v(sp) - v(sn)
    meas tran mbefore find summ at=47n
    meas tran mstrobe find summ at=52.5n
    meas tran msettled find summ at=54.5n
    meas tran sbefore find sums at=72n
    meas tran sstrobe find sums at=77.5n
    meas tran ssettled find sums at=79.5n
    meas tran parkpeak max v(x1.gatepark) from=47.5n to=52.5n
    meas tran read0peak max v(x1.gateread0) from=72.5n to=77.5n
    meas tran read1peak max v(x1.gateread1) from=72.5n to=77.5n
    * keep this run's steps across the next run, which opens a new plot
    let step = mstrobe - mbefore
    set ms$level = $&step
    let step = msettled - mbefore
    set mt$level = $&step
    let step = sstrobe - sbefore
    set ss$level = $&step
    let step = ssettled - sbefore
    set st$level = $&step
  end
  let strobe[$store] = ($sshigh - $sszero) / ($mshigh - $mszero)
  let settled[$store] = ($sthigh - $stzero) / ($mthigh - $mtzero)
  let movedone[$store] = 100 * ($mshigh - $mszero) / ($mthigh - $mtzero)
  let readgate[$store] = read0peak
  if $store eq 1
    let readgate[$store] = read1peak
  end
end

* the row's band is centred on 0.17, so the worse store is the one farther from it
let ratio = settled[0]
if abs(settled[1] - 0.17) gt abs(settled[0] - 0.17)
  let ratio = settled[1]
end
let strobe_ratio = strobe[0]
if abs(strobe[1] - 0.17) gt abs(strobe[0] - 0.17)
  let strobe_ratio = strobe[1]
end
let move_done_pct = movedone[0]
if movedone[1] lt movedone[0]
  let move_done_pct = movedone[1]
end
let strobe_cs0 = strobe[0]
let strobe_cs1 = strobe[1]
let ratio_cs0 = settled[0]
let ratio_cs1 = settled[1]
let read0_gate_v = readgate[0]
let read1_gate_v = readgate[1]
let park_gate_v = parkpeak
echo "read0_gate_v = $&read0_gate_v"
echo "read1_gate_v = $&read1_gate_v"
echo "park_gate_v = $&park_gate_v"
echo "move_done_pct = $&move_done_pct"
echo "strobe_cs0 = $&strobe_cs0"
echo "strobe_cs1 = $&strobe_cs1"
echo "strobe_ratio = $&strobe_ratio"
echo "ratio_cs0 = $&ratio_cs0"
echo "ratio_cs1 = $&ratio_cs1"
echo "ratio = $&ratio"
.endc
.end
