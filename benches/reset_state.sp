reset_state: integrator outputs at the release of the sequencer reset state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param range=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
vcm vcmsource 0 {vdd/2}
rcm vcmsource vcm 100
vlo vlosource 0 {0.28*vdd}
rlo vlosource vlo 100

* INPUT STAGE AT REST
* its outputs differ by a few mV under mismatch
vip ipsource 0 {0.28*vdd + 5m}
rip ipsource ip 50
vin insource 0 {0.28*vdd - 5m}
rin insource in 50

* SEQUENCER RESET STATE, THEN PATH A'S RELEASE
* rst_n low from the start: int low, rst and every track high. rst falls at 300 ns (step 9),
* int rises 5 ns later (step 0) and the track phases fall at step 6.
vint intsource 0 pulse(0 {vdd} 305n 0.1n 0.1n 24.9n 50n)
rint intsource int 100
vrst rstsource 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rrst rstsource rst 100
vtrk trksource 0 pwl(0 {vdd} 335n {vdd} 335.1n 0)
rtrk trksource trk 100
vtrk0 trk0source 0 pwl(0 {vdd} 335n {vdd} 335.1n 0)
rtrk0 trk0source trk0 100
vtrk1 trk1source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rtrk1 trk1source trk1 100
vmove move 0 0
vrd0 rd0 0 0
vrd1 rd1 0 0
vrng rng 0 {range > 0.5 ? vdd : 0}

* CORE
x1 vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn pg_integrator

* SUM NODES, 13 units each as in the channel, held at vlo by their resets
xcm1 mp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=7 m=7
xcm2 mn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=7 m=7
xrm1 mp vdd vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xrm2 mn vdd vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xcs1 sp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=12 m=12
xcs2 sn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=12 m=12
xrs1 sp vdd vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07
xrs2 sn vdd vlo vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07

.control
set num_threads=1
set worstcommon = 0
set worstdifference = 0
set worstripple = 0
save v(outp) v(outn) v(vcm)
foreach range 0 1
  alterparam range = $range
  reset
  tran 0.1n 320n
  * read half a nanosecond before int closes, after the reset-opening transient
  meas tran outpr find v(outp) at=304.5n
  meas tran outnr find v(outn) at=304.5n
  meas tran vcmr find v(vcm) at=304.5n
  meas tran outmin min v(outp) from=150n to=299n
  meas tran outmax max v(outp) from=150n to=299n
  let common = 1000*max(abs(outpr - vcmr), abs(outnr - vcmr))
  let difference = 1000*abs(outpr - outnr)
  let ripple = 1000*(outmax - outmin)
  echo "range $range: outp $&outpr outn $&outnr vcm $&vcmr at release, outp moves $&ripple mV over the last 150 ns of reset"
  if $&common gt $worstcommon
    set worstcommon = $&common
  end
  if $&difference gt $worstdifference
    set worstdifference = $&difference
  end
  if $&ripple gt $worstripple
    set worstripple = $&ripple
  end
end
echo "release_common_mv = $worstcommon"
echo "release_difference_mv = $worstdifference"
echo "reset_drift_mv = $worstripple"
.endc
.end
