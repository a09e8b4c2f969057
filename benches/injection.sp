injection: differential charge that the control lines leave on sp and sn
* pg_integrator alone with no input, its control lines driven in the sequencer's order through two
* frames: integrate (int), reset (rst), track and move C_M (trk, move), track and read C_S0 (trk0,
* rd0) and C_S1 (trk1, rd1). Any difference between sp and sn after each read is charge that the
* switches and the wiring put on one sum node more than the other. sp and sn are the other path's
* sum node, where that path's own window arrives through its C_M, so a second run with a 10 mV input
* pulse in frame 0 gives the sum-node volts per mV of pulse through C_M (on mp and mn, 6 units, as
* the comparator sees a window), which turns both reads into equivalent mV of input pulse. The
* same run also prints the transfer through C_S0 (one unit, a sixth of it).
* Low range (rng low), sum nodes loaded as in the channel.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param amplitude=0
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
vcm vcmsource 0 {vdd/2}
rcm vcmsource vcm 100
vlo vlosource 0 {0.28*vdd}
rlo vlosource vlo 100
* INPUT STAGE STAND-IN: quiet, or one pulse 2 ns into frame 0 (as in the subtraction bench)
vipdc ipbase 0 {0.28*vdd}
vip ipsource ipbase exp(0 {amplitude} 17n 0.1n 17.3n 12n)
rip ipsource ip 50
vindc inbase 0 {0.28*vdd}
vin insource inbase exp(0 {-amplitude} 17n 0.1n 17.3n 12n)
rin insource in 50
* PHASES, 100 ps EDGES THROUGH 100 OHM, the sequencer's timing of the subtraction bench
* Frames of 25 ns from 15 ns; C_S0 tracks frame 0 and is read at 72.5 ns, C_S1 tracks frame 2
* and is read at 122.5 ns.
vint intsource 0 pulse(0 {vdd} 15n 0.1n 0.1n 24.9n 50n)
rint intsource int 100
vrst rstsource 0 pulse({vdd} 0 10n 0.1n 0.1n 39.9n 50n)
rrst rstsource rst 100
vtrk trksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 50n)
rtrk trksource trk 100
* both C_S tracks high for the first 2 ns, as in the sequencer's reset state, so that the
* track-extension latches start cleared and their bootstraps charge before frame 0
vtrk0 trk0source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd} 45n {vdd} 45.1n 0 110n 0 110.1n {vdd} 145n {vdd} 145.1n 0)
rtrk0 trk0source trk0 100
vtrk1 trk1source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 60n 0 60.1n {vdd} 95n {vdd} 95.1n 0 160n 0 160.1n {vdd} 195n {vdd} 195.1n 0)
rtrk1 trk1source trk1 100
vmove movesource 0 pulse({vdd} 0 5n 0.1n 0.1n 42.4n 50n)
rmove movesource move 100
vrd0 rd0source 0 pulse(0 {vdd} 72.5n 0.1n 0.1n 7.4n 100n)
rrd0 rd0source rd0 100
vrd1 rd1source 0 pulse(0 {vdd} 122.5n 0.1n 0.1n 7.4n 100n)
rrd1 rd1source rd1 100
vrng rng 0 0
* Sum-node resets are on while dec is low: own path released at 45 ns, other path at 70 and 120 ns.
vreset resetsource 0 pulse(0 {vdd} 5n 0.1n 0.1n 39.9n 50n)
rreset resetsource reset 100
vresetother resetothersource 0 pulse({vdd} 0 20n 0.1n 0.1n 9.9n 50n)
rresetother resetothersource resetother 100
* CORE
x1 vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn pg_integrator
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
* The CMFB control node only sees capacitors at DC, so the run starts it at the replica bias.
.param controlstart=0.8
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(x1.control)={controlstart}
.control
set num_threads=1
op
let bias = v(x1.reference)
alterparam controlstart = $&bias
reset
save v(sp) v(sn) v(mp) v(mn)
* quiet run: what the control lines leave
tran 0.02n 130n
let sums = v(sp) - v(sn)
let summ = v(mp) - v(mn)
meas tran quietmbefore find summ at=47n
meas tran quietmafter find summ at=54.5n
meas tran quiet0before find sums at=72n
meas tran quiet0after find sums at=79.5n
meas tran quiet1before find sums at=122n
meas tran quiet1after find sums at=129.5n
let quiet1 = quiet1after - quiet1before
* keep the two quiet reads across the second run, which opens a new plot
let quiet0 = quiet0after - quiet0before
set quiet0val = $&quiet0
set quiet1val = $&quiet1
let quietm = quietmafter - quietmbefore
set quietmval = $&quietm
* pulse run: sum-node volts per mV of pulse, read through C_S0
alterparam amplitude = 0.01
reset
save v(sp) v(sn) v(mp) v(mn)
tran 0.02n 80n
let sums = v(sp) - v(sn)
let summ = v(mp) - v(mn)
meas tran pulsembefore find summ at=47n
meas tran pulsemafter find summ at=54.5n
meas tran pulse0before find sums at=72n
meas tran pulse0after find sums at=79.5n
let quiet0 = $quiet0val
let quiet1 = $quiet1val
let quietm = $quietmval
let cs_volts_per_mv = ((pulse0after - pulse0before) - quiet0) / 10
let volts_per_mv = ((pulsemafter - pulsembefore) - quietm) / 10
let read0_mv = quiet0 / volts_per_mv
let read1_mv = quiet1 / volts_per_mv
let imbalance = abs(read0_mv)
if abs(read1_mv) > imbalance
  let imbalance = abs(read1_mv)
end
echo "cm_sum_volts_per_mv = $&volts_per_mv"
echo "cs_sum_volts_per_mv = $&cs_volts_per_mv"
echo "read0_mv = $&read0_mv"
echo "read1_mv = $&read1_mv"
echo "imbalance_mv = $&imbalance"
.endc
.end
