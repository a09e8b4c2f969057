range: low-range over high-range integrator gain, core alone and driven from the pad
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_s2d.spice
.include build/cells/pg_integrator.spice
.param vdd=1.8
* full scale of the range, or none
.param amplitude=0
.param range=0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* THE CORE ALONE: ideal 20 uA bias, ideal references through 100 ohm
iib vdd ib 20u
vcm vcmsource 0 {vdd/2}
rcm vcmsource vcm 100
vlo vlosource 0 {0.28*vdd}
rlo vlosource vlo 100
* Frame 0 opens at 15 ns, the pulse starts 2 ns later and the output stage doubles it.
vipdc ipbase 0 {0.28*vdd}
vip ipsource ipbase exp(0 {amplitude} 17n 0.1n 17.3n 12n)
rip ipsource ip 50
vindc inbase 0 {0.28*vdd}
vin insource inbase exp(0 {-amplitude} 17n 0.1n 17.3n 12n)
rin insource in 50
x1 vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn pg_integrator
rmp mp vlo 200
rmn mn vlo 200
rsp sp vlo 200
rsn sn vlo 200

* FROM THE PAD: pg_bias, pg_vref, pg_s2d, and path B's core on the input stage
xbias vdd vss ibs ibpad ibother ibc1 ibc2 pg_bias
xvref vdd vss vcmpad vlopad dac_top dac_bot pg_vref
* the comparators' bias inputs
xc1 ibc1 ibc1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xc2 ibc2 ibc2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
* The pulse starts 2 ns after frame 0 opens, across 100 ohm and 1 pF.
rpad pad 0 100
cpad pad 0 1p
rpadref padref 0 100
cpadref padref 0 1p
ipulse 0 pad exp(0 {amplitude/100} 17n 50p 17n 12n)
vtp tp 0 0
xs2d vdd vss pad padref tp vlopad ibs ippad inpad pg_s2d
cwip ippad vss 30f
cwin inpad vss 30f
x3 vdd vss ippad inpad intpad rstpad trkpad trk0pad trk1 movepad rd0 rd1 rngpad ibpad vcmpad vlopad outppad outnpad mppad mnpad sppad snpad pg_integrator
rmppad mppad vlopad 200
rmnpad mnpad vlopad 200
rsppad sppad vlopad 200
rsnpad snpad vlopad 200
* path B holds its previous window with its gate switch open
vlow low 0 0
x4 vdd vss ippad inpad low low low low low low low low rngb ibother vcmpad vlopad outpb outnb mpb mnb spb snb pg_integrator
rmpb mpb vlopad 200
rmnb mnb vlopad 200
rspb spb vlopad 200
rsnb snb vlopad 200

* PHASES, 100 ps EDGES THROUGH 100 OHM TO EACH CORE
* The run starts at step 7 of frame -1.
vint intsource 0 pulse(0 {vdd} 15n 0.1n 0.1n 24.9n 50n)
rint intsource int 100
rintpad intsource intpad 100
vrst rstsource 0 pulse({vdd} 0 10n 0.1n 0.1n 39.9n 50n)
rrst rstsource rst 100
rrstpad rstsource rstpad 100
vtrk trksource 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 50n)
rtrk trksource trk 100
rtrkpad trksource trkpad 100
vtrk0 trk0source 0 pulse(0 {vdd} 10n 0.1n 0.1n 34.9n 100n)
rtrk0 trk0source trk0 100
rtrk0pad trk0source trk0pad 100
vtrk1 trk1 0 0
vmove movesource 0 pulse({vdd} 0 5n 0.1n 0.1n 42.4n 50n)
rmove movesource move 100
rmovepad movesource movepad 100
vrd0 rd0 0 0
vrd1 rd1 0 0
vrng rngsource 0 {range*vdd}
rrng rngsource rng 100
rrngpad rngsource rngpad 100
rrngb rngsource rngb 100

* The CMFB control nodes only see capacitors at DC, so the run starts them at the replica bias.
.param controlstart=0.8 padcontrolstart=0.8
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(x1.control)={controlstart}
+ v(outppad)={vdd/2} v(outnpad)={vdd/2} v(x3.control)={padcontrolstart}
+ v(outpb)={vdd/2} v(outnb)={vdd/2} v(x4.control)={padcontrolstart}

.control
set num_threads=1
save v(outp) v(outn) v(outppad) v(outnpad) v(x1.reference) v(x3.reference) v(vlopad) v(ippad) v(inpad)
op
let bias = v(x1.reference)
let padbias = v(x3.reference)
alterparam controlstart = $&bias
alterparam padcontrolstart = $&padbias
* Each range runs once with no pulse and once at its full scale, 50 mV low and 250 mV high,
* a side for the core alone and at the pad.
foreach range 0 1
  alterparam range = $range
  set held = ( )
  set padheld = ( )
  foreach fraction 0 1
    let amplitude = $fraction * 0.05 * (1 + 4 * $range)
    alterparam amplitude = $&amplitude
    reset
    tran 0.05n 44n
    let output = v(outp) - v(outn)
    meas tran start find output at=14.5n
    meas tran end find output at=43n
    let padoutput = v(outppad) - v(outnpad)
    meas tran padstart find padoutput at=14.5n
    meas tran padend find padoutput at=43n
    * the input stage's outputs at rest against vlo, to show it in its working state
    meas tran restp find v(ippad) at=14.5n
    meas tran restn find v(inpad) at=14.5n
    meas tran restlo find v(vlopad) at=14.5n
    let corealone = end - start
    let padintegral = padend - padstart
    let restcm = 1000 * ((restp + restn) / 2 - restlo)
    set held = ( $held $&corealone )
    set padheld = ( $padheld $&padintegral )
    set rest = "$&restcm"
    destroy
  end
  echo "input_rest_cm_mv_$range = $rest"
  if $range = 0
    set heldlow = "$held[2] - $held[1]"
    set padlow = "$padheld[2] - $padheld[1]"
  else
    set heldhigh = "$held[2] - $held[1]"
    set padhigh = "$padheld[2] - $padheld[1]"
  end
end
let heldlow = $heldlow
let heldhigh = $heldhigh
let padlow = $padlow
let padhigh = $padhigh
let gain_ratio = 5 * heldlow / heldhigh
let pad_gain_ratio = 5 * padlow / padhigh
echo "held_low = $&heldlow"
echo "held_high = $&heldhigh"
echo "gain_ratio = $&gain_ratio"
* full scale: 50 mV low and 250 mV high
echo "pad_held_low = $&padlow"
echo "pad_held_high = $&padhigh"
echo "pad_gain_ratio = $&pad_gain_ratio"
.endc
.end
