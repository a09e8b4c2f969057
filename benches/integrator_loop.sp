integrator_loop: differential and common-mode loop gain in the integrate state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param range=0
.param differential=1
.param voltage=1
.param rangeswitch={range > 0.5 ? 95 : 1e12}
.param loadswitch={range > 0.5 ? 180 : 1e12}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
iib vdd ib 20u
vlo vlosource 0 {0.28*vdd}
rlo vlosource vlo 100

* OTA UNDER TEST
xota vdd vss ib vlo gatep gaten outp outn gatecontrol reference pg_ota

* INJECTION
* Middlebrook's double injection: one run with the voltage sources, one with the current sources.
vprobep gatep networkp dc 0 ac {differential*voltage*0.5}
vproben gaten networkn dc 0 ac {-differential*voltage*0.5}
iinjectp 0 networkp dc 0 ac {differential*(1-voltage)*0.5}
iinjectn 0 networkn dc 0 ac {-differential*(1-voltage)*0.5}
vprobec gatecontrol networkcontrol dc 0 ac {(1-differential)*voltage}
iinjectc 0 networkcontrol dc 0 ac {(1-differential)*(1-voltage)}

* INTEGRATING RESISTORS AND SWITCHES
xrp vlo resistorp vss sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
xrn vlo resistorn vss sky130_fd_pr__res_high_po W=1.41 L=20.5 mult=1 m=1
xsp resistorp vdd networkp vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xsn resistorn vdd networkn vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
cvp networkp vss 20f
cvn networkn vss 20f

* FEEDBACK
* 1 Gohm across C_f only sets the DC point.
xcfp networkp outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=10 m=10
xcfn networkn outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=10 m=10
xchp rangep outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=40 m=40
xchn rangen outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=40 m=40
rchp rangep networkp {rangeswitch}
rchn rangen networkn {rangeswitch}
rdcp networkp outn 1g
rdcn networkn outp 1g

* LOADS IN THE INTEGRATE STATE
* C_M and the tracking C_S through their switches, C_eq in the high range, CMFB sense capacitors.
xcmp outp heldp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=6 m=6
xcmn outn heldn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=6 m=6
rcmp heldp vlo 225
rcmn heldn vlo 225
xcsp outp heldsp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcsn outn heldsn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
rcsp heldsp vlo 660
rcsn heldsn vlo 660
* C_eq, 98 units a side to vss, joins the output through its transmission gate (180 ohm at ss_cold)
xcep loadp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=98 m=98
xcen loadn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=98 m=98
rcep outp loadp {loadswitch}
rcen outn loadn {loadswitch}
xccp networkcontrol outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2 m=2
xccn networkcontrol outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2 m=2
cop outp vss 40f
con outn vss 40f
* Stands in for the SC-CMFB's DC action, which caps cannot show: 1 Gohm from a common-mode servo.
bservo servo 0 v = v(reference) + 10 * ((v(outp) + v(outn)) / 2 - {vdd/2})
rservo servo networkcontrol 1g

.control
set num_threads=1
set dm = 180
set cm = 180
foreach range 0 1
  alterparam range = $range
  foreach loop 1 0
    alterparam differential = $loop
    alterparam voltage = 1
    reset
    ac dec 40 1e4 1e10
    if $loop = 1
      let tv = -(v(networkp) - v(networkn)) / (v(gatep) - v(gaten))
    else
      let tv = -v(networkcontrol) / v(gatecontrol)
    end
    let tvsaved = tv
    set tvplot = $curplot
    alterparam voltage = 0
    reset
    ac dec 40 1e4 1e10
    if $loop = 1
      let forward = i(vproben) - i(vprobep)
      let ti = (1 - forward) / forward
    else
      let forward = -i(vprobec)
      let ti = (1 - forward) / forward
    end
    let tv = {$tvplot}.tvsaved
    let loopgain = (tv * ti - 1) / (tv + ti + 2)
    let magnitude = db(loopgain)
    let phase = 180 / pi * cph(loopgain)
    meas ac crossing when magnitude=0 fall=last
    meas ac phasecross find phase when magnitude=0 fall=last
    let margin = 180 + phasecross
    echo "range $range loop $loop crossing $&crossing margin $&margin"
    if $loop = 1
      if $&margin < $dm
        set dm = $&margin
      end
    else
      if $&margin < $cm
        set cm = $&margin
      end
    end
  end
end
echo "dm_pm_deg = $dm"
echo "cm_pm_deg = $cm"
.endc
.end
