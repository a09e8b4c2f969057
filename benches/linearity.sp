linearity: held-integral nonlinearity from the pad through the input stage, both ranges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_s2d.spice
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param amplitude=0
.param range=0

* SUPPLIES, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ibs ib ibother ibc1 ibc2 pg_bias
xvref vdd vss vcm vlo dac_top dac_bot pg_vref
* the comparators' bias inputs
xc1 ibc1 ibc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xc2 ibc2 ibc2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* PAD AND INPUT STAGE
* Frame 0 opens at 15 ns and the pulse starts 2 ns later, across 100 ohm and 1 pF.
rpad pad 0 100
cpad pad 0 1p
rpadref padref 0 100
cpadref padref 0 1p
ipulse 0 pad exp(0 {amplitude/100} 17n 50p 17n 12n)
vtp tp 0 0
xs2d vdd vss pad padref tp vlo ibs ip in pg_s2d
cwip ip vss 30f
cwin in vss 30f

* PHASES, 100 ps EDGES THROUGH 100 OHM
* The run starts at step 7 of frame -1.
vint intsource 0 pulse(0 {vdd} 15n 0.1n 0.1n 24.9n 50n)
rint intsource int 100
vrst rstsource 0 pulse({vdd} 0 10n 0.1n 0.1n 39.9n 50n)
rrst rstsource rst 100
vtrk trksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 50n)
rtrk trksource trk 100
vtrk0 trk0source 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 100n)
rtrk0 trk0source trk0 100
vtrk1 trk1 0 0
vmove movesource 0 pulse({vdd} 0 5n 0.1n 0.1n 42.4n 50n)
rmove movesource move 100
vrd0 rd0 0 0
vrd1 rd1 0 0
vrng rngsource 0 {range*vdd}
rrng rngsource rng 100

* CORE
x1 vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn pg_integrator
* The CMFB control node only sees capacitors at DC, so the run starts it at the replica bias.
.param controlstart=0.8
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(x1.control)={controlstart}
+ v(outpb)={vdd/2} v(outnb)={vdd/2} v(x2.control)={controlstart}

* PATH B, HOLDING ITS PREVIOUS WINDOW WITH ITS GATE SWITCH OPEN
vlow low 0 0
x2 vdd vss ip in low low low low low low low low rng ibother vcm vlo outpb outnb mpb mnb spb snb pg_integrator
rmpb mpb vlo 200
rmnb mnb vlo 200
rspb spb vlo 200
rsnb snb vlo 200

* SUM NODES IN RESET
rmp mp vlo 200
rmn mn vlo 200
rsp sp vlo 200
rsn sn vlo 200

.control
set num_threads=1
save v(outp) v(outn) v(x1.reference)
op
let bias = v(x1.reference)
alterparam controlstart = $&bias
set fractions = ( 0 0.24 0.48 0.72 0.96 1.2 )

* Full scale is 50 mV in the low range and 250 mV in the high range.
foreach range 0 1
  alterparam range = $range
  set held = ( )
  foreach fraction $fractions
    let amplitude = $fraction * 0.05 * (1 + 4 * $range)
    alterparam amplitude = $&amplitude
    reset
    tran 0.05n 44n
    let output = v(outp) - v(outn)
    meas tran start find output at=14.5n
    meas tran end find output at=43n
    let integral = end - start
    set held = ( $held $&integral )
    destroy
  end
  compose amplitudes values $fractions
  compose integrals values $held
  let meanx = mean(amplitudes)
  let meany = mean(integrals)
  let slope = mean((amplitudes - meanx) * (integrals - meany)) / mean((amplitudes - meanx) ^ 2)
  let deviation = integrals - meany - slope * (amplitudes - meanx)
  let inl = 100 * vecmax(abs(deviation)) / slope
  echo "full_scale_$range = $&slope"
  if $range = 0
    echo "inl_low_pct = $&inl"
  else
    echo "inl_high_pct = $&inl"
  end
end
.endc
.end
