vref_loop: loop gain of the vcm and vlo buffers with their decoupling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_vref.spice
.param vdd=1.8

* SUPPLY AND LADDER TAPS
vdd vdd 0 {vdd}
* the taps of pg_vref's reference divider, which carries no other load
vcmref cmref 0 {vdd/2}
vloref loref 0 {0.28*vdd}

* BUFFERS WITH THE FEEDBACK OPENED AT THE GATE
* The feedback input is a gate, so a series voltage source alone breaks the loop exactly.
xcm vdd 0 cmref cmfb vcm pg_vref_buffer_n
xlo vdd 0 loref lofb vlo pg_vref_buffer_p
vprobecm cmfb vcm dc 0 ac 1
vprobelo lofb vlo dc 0 ac 1

* LOADS: the decoupling of pg_vref (MIM to vss, nfet gates to vss on vcm and
* pfet gates to vdd on vlo), and the C_M charge that the channel returns to vlo
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=8 m=8
xclo vlo 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=8 m=8
xdcm1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=800 L=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0
xdcm2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt W=800 L=2 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0
xdlo1 vdd vlo vdd vdd sky130_fd_pr__pfet_01v8 W=900 L=2 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0
xdlo2 vdd vlo vdd vdd sky130_fd_pr__pfet_01v8 W=900 L=2 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0
xdlo3 vdd vlo vdd vdd sky130_fd_pr__pfet_01v8 W=900 L=2 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0
xdlo4 vdd vlo vdd vdd sky130_fd_pr__pfet_01v8 W=900 L=2 nf=90 ad=130.5 as=133.4 pd=926.1 ps=946.68 nrd=0.000322 nrs=0.000322 sa=0 sb=0 sd=0
iload 0 vlo 12u

.control
set num_threads=1
op
let offsetcm = 1000*(v(vcm) - v(cmref))
let offsetlo = 1000*(v(vlo) - v(loref))
set operating = $curplot
ac dec 40 1e3 1e10
let tcm = -v(vcm)/v(cmfb)
let tlo = -v(vlo)/v(lofb)
let magcm = db(tcm)
let maglo = db(tlo)
let phasecm = 180/pi*cph(tcm)
let phaselo = 180/pi*cph(tlo)
meas ac vcm_crossing when magcm=0 fall=last
meas ac vcm_phase find phasecm when magcm=0 fall=last
meas ac vlo_crossing when maglo=0 fall=last
meas ac vlo_phase find phaselo when maglo=0 fall=last
let vcm_pm_deg = 180 + vcm_phase
let vlo_pm_deg = 180 + vlo_phase
let vcm_gain_db = magcm[0]
let vlo_gain_db = maglo[0]
let vcm_offset_mv = {$operating}.offsetcm
let vlo_offset_mv = {$operating}.offsetlo
echo "vcm_pm_deg = $&vcm_pm_deg"
echo "vlo_pm_deg = $&vlo_pm_deg"
echo "vcm_gain_db = $&vcm_gain_db"
echo "vlo_gain_db = $&vlo_gain_db"
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "vlo_offset_mv = $&vlo_offset_mv"
.endc
.end
