pg_s2d loop gain, step settling, gain, offset and output common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_s2d.spice
.param vdd=1.8 rng=0

* SUPPLY, BIAS AND REFERENCES
* The stage takes its current and vlo from the kit's own bias and reference cells, so that
* the output common mode is judged over the current that pg_bias gives at each corner. Each
* stage copy has its own pg_bias; their other outputs end in diodes like the blocks they feed.
vsupply vdd 0 {vdd}
vstage vdd_stage 0 {vdd}
xbias vdd 0 ib ibx1 ibx2 ibx3 ibx4 pg_bias
xbias2 vdd 0 ib2 ibx5 ibx6 ibx7 ibx8 pg_bias
xref vdd 0 vcm vlo dac_top dac_bot pg_vref
xload1 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload5 ibx5 ibx5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload6 ibx6 ibx6 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload7 ibx7 ibx7 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload8 ibx8 ibx8 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the integrators hold their virtual grounds at vlo, which the loads below end on
vground vground_source 0 {0.28*vdd}
rground vground_source vlo_source 100

* INPUTS, 100 OHM AND 1 PF EACH
* a 50 mV step, 250 mV in the high range
rin in 0 100
cin in 0 1p
iin 0 in pwl(0 0 2n 0 2.1n {0.5m*(1 + 4*rng)})
rinref inref 0 100
cinref inref 0 1p
vtp tp_source 0 0
rtp tp_source tp 50

* CLOSED LOOP
xstage vdd_stage 0 in inref tp vlo ib op on pg_s2d

* LOAD, ONE R_INT CONNECTED AND ONE OFF PER SIDE
xrp1 op ground_p 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
rgp ground_p vlo_source 100
xrp2 op open_p 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copen_p open_p 0 10f
cwire_p op 0 30f
xrn1 on ground_n 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
rgn ground_n vlo_source 100
xrn2 on open_n 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copen_n open_n 0 10f
cwire_n on 0 30f

* BROKEN LOOP, SAME CELLS, PROBES BETWEEN OUTPUT STAGE AND DIVIDER
rin2 in2 0 100
cin2 in2 0 1p
rinref2 inref2 0 100
cinref2 inref2 0 1p
xamplifier vdd 0 in2 inref2 tap2_p tap2_n mid2 vlo ib2 drive2_p drive2_n pg_s2d_amp
xfeedback 0 return2_p return2_n 0 tap2_p tap2_n mid2 pg_s2d_feedback
vprobe_p return2_p drive2_p dc 0 ac 0
vprobe_n return2_n drive2_n dc 0 ac 0
iprobe_p 0 return2_p dc 0 ac 0
iprobe_n 0 return2_n dc 0 ac 0
cdrive_p drive2_p 0 20f
cdrive_n drive2_n 0 20f
xrp3 drive2_p ground2_p 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
rgp2 ground2_p vlo_source 100
xrp4 drive2_p open2_p 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copen2_p open2_p 0 10f
cwire2_p drive2_p 0 30f
xrn3 drive2_n ground2_n 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
rgn2 ground2_n vlo_source 100
xrn4 drive2_n open2_n 0 sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
copen2_n open2_n 0 10f
cwire2_n drive2_n 0 30f

.control
set num_threads=1
save v(op) v(on) v(vlo) v(in) v(inref) v(drive2_p) v(return2_p) i(vprobe_p) i(vstage)

* STEP
tran 5p 8n
let vd = v(op) - v(on)
let vi = v(in) - v(inref)
meas tran vd0 find vd at=1.9n
meas tran vd1 find vd at=7.9n
meas tran vi0 find vi at=1.9n
meas tran vi1 find vi at=7.9n
meas tran supply find i(vstage) at=1.9n
meas tran outp find v(op) at=1.9n
meas tran outn find v(on) at=1.9n
meas tran lowref find v(vlo) at=1.9n
let gain = (vd1 - vd0) / (vi1 - vi0)
let err = abs(vd - vd1) / abs(vd1 - vd0)
meas tran tsettle when err=0.01 fall=last
let settle_ns = (tsettle - 2.05n) * 1e9
let supply_ma = -supply * 1e3
let error_p = abs(outp - lowref)
let error_n = abs(outn - lowref)
let cm_error_mv = ((error_p + error_n) / 2 + abs(error_p - error_n) / 2) * 1e3
* the stage's own offset, referred to its input through the gain read above
let input_offset_mv = (vd0 - gain * vi0) / gain * 1e3
print gain settle_ns cm_error_mv input_offset_mv
set settle = "$&settle_ns"
set gain_value = "$&gain"

* DIFFERENTIAL LOOP
* Loop gain by Tian's method: one voltage and one current injection at the break, combined below.
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 180
ac dec 20 100k 100g
let tv = -v(drive2_p) / v(return2_p)
setplot tran1
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
alter @iprobe_n[acphase] = 180
ac dec 20 100k 100g
let ti = i(vprobe_p) / (1 - i(vprobe_p))
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac dm_ugf when tdb=0
meas ac dm_phase find tph when tdb=0
meas ac dm_dc find tdb at=100k
let dm_pm_deg = 180 + dm_phase
set dm_pm = "$&dm_pm_deg"

* COMMON-MODE LOOP
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @iprobe_n[acphase] = 0
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = 1
alter @vprobe_n[acphase] = 0
ac dec 20 100k 100g
let tv = -v(drive2_p) / v(return2_p)
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = 1
ac dec 20 100k 100g
let ti = i(vprobe_p) / (1 - i(vprobe_p))
let tloop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac cm_ugf when tdb=0
meas ac cm_phase find tph when tdb=0
meas ac cm_dc find tdb at=100k
let cm_pm_deg = 180 + cm_phase
set cm_pm = "$&cm_pm_deg"

echo "dm_pm_deg = $dm_pm"
echo "cm_pm_deg = $cm_pm"
echo "settle_ns = $settle"
echo "gain = $gain_value"
.endc
.end
