integrator_loop: differential and common-mode loop gain in the integrate state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_integrator.spice
.param vdd=1.8
.param range=0
.param differential=1
.param voltage=1
.param rangeswitch={range > 0.5 ? 95 : 1e12}
.param loadswitch={range > 0.5 ? 180 : 1e12}

* SUPPLIES AND REFERENCES
* The OTA takes its current from pg_bias, as in the channel, so its margins are
* read on the 13.3 to 24 uA that it gives over the corners; the
* other outputs end in diodes like the blocks they feed.
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ibx1 ib ibx2 ibx3 ibx4 pg_bias
xload1 ibx1 ibx1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ibx2 ibx2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xload3 ibx3 ibx3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4 ibx4 ibx4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* C_eq, 70 units a side to vss, joins the output through its transmission gate (180 ohm at ss_cold)
xcep loadp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=70 m=70
xcen loadn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=70 m=70
rcep outp loadp {loadswitch}
rcen outn loadn {loadswitch}
xccp networkcontrol outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2 m=2
xccn networkcontrol outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2 m=2

* EXTRACTED WIRING
* Net capacitances of the drawn core in fF, summed per net and per pair of nets from the
* extraction of the compact core of commit 960e8c0 (`signoff extract signoff/pg_integrator.toml
* pg_integrator`, build/extracted/pg_integrator.spice, 23 December 2026). To update, copy each net's total
* (w_) and each listed pair (k_) from a new extraction. Pairs inside the loop stay where
* they are; the rest of each total goes to vss. C_M's and C_S1's track plates sit behind
* closed switches while int is high and count on the outputs.
.param w_virtualp=126.3 w_virtualn=124.6 w_outp=461.3 w_outn=470.0 w_control=87.2
.param w_rangep=167.0 w_rangen=164.2 w_eqp=306.3 w_eqn=319.4
.param w_heldp=46.0 w_heldn=39.3 w_held1p=12.3 w_held1n=11.8
.param w_tail=241.4 w_foldn=103.3 w_foldp=100.8 w_cascoden=21.4 w_cascodep=14.8
.param w_sourcen=10.6 w_sourcep=10.9 w_biasp=34.6 w_reference=75.5
.param w_replicatail=34.8 w_replicafold=23.9
.param k_virtualp_outn=29.9 k_virtualn_outp=27.1 k_virtual=27.8 k_output=80.0
.param k_outn_rangep=110.2 k_outp_rangen=112.7 k_outp_eqp=28.5 k_outn_eqn=29.0
.param k_control_outp=8.9 k_control_outn=11.2
.param k_tail_foldn=55.0 k_tail_foldp=53.4 k_fold=15.8
.param k_tail_virtualp=16.8 k_tail_virtualn=15.5 k_foldn_virtualp=11.7 k_foldp_virtualn=10.9

* loop pairs
ckvpon networkp outn {k_virtualp_outn*1f}
ckvnop networkn outp {k_virtualn_outp*1f}
ckv networkp networkn {k_virtual*1f}
cko outp outn {k_output*1f}
ckrp outn rangep {k_outn_rangep*1f}
ckrn outp rangen {k_outp_rangen*1f}
ckep outp loadp {k_outp_eqp*1f}
cken outn loadn {k_outn_eqn*1f}
ckcp networkcontrol outp {k_control_outp*1f}
ckcn networkcontrol outn {k_control_outn*1f}
cktfn xota.tail xota.foldn {k_tail_foldn*1f}
cktfp xota.tail xota.foldp {k_tail_foldp*1f}
ckf xota.foldn xota.foldp {k_fold*1f}
cktvp xota.tail gatep {k_tail_virtualp*1f}
cktvn xota.tail gaten {k_tail_virtualn*1f}
ckfvp xota.foldn gatep {k_foldn_virtualp*1f}
ckfvn xota.foldp gaten {k_foldp_virtualn*1f}

* remainders to vss
cwvp networkp vss {(w_virtualp - k_virtualp_outn - k_virtual - k_tail_virtualp - k_foldn_virtualp)*1f}
cwvn networkn vss {(w_virtualn - k_virtualn_outp - k_virtual - k_tail_virtualn - k_foldp_virtualn)*1f}
cwop outp vss {(w_outp - k_virtualn_outp - k_output - k_outp_rangen - k_outp_eqp - k_control_outp + w_heldp + w_held1p)*1f}
cwon outn vss {(w_outn - k_virtualp_outn - k_output - k_outn_rangep - k_outn_eqn - k_control_outn + w_heldn + w_held1n)*1f}
cwrp rangep vss {(w_rangep - k_outn_rangep)*1f}
cwrn rangen vss {(w_rangen - k_outp_rangen)*1f}
cwep loadp vss {(w_eqp - k_outp_eqp)*1f}
cwen loadn vss {(w_eqn - k_outn_eqn)*1f}
cwc networkcontrol vss {(w_control - k_control_outp - k_control_outn)*1f}
cwt xota.tail vss {(w_tail - k_tail_foldn - k_tail_foldp - k_tail_virtualp - k_tail_virtualn)*1f}
cwfn xota.foldn vss {(w_foldn - k_tail_foldn - k_fold - k_foldn_virtualp)*1f}
cwfp xota.foldp vss {(w_foldp - k_tail_foldp - k_fold - k_foldp_virtualn)*1f}
cwcn xota.cascoden vss {w_cascoden*1f}
cwcp xota.cascodep vss {w_cascodep*1f}
cwsn xota.sourcen vss {w_sourcen*1f}
cwsp xota.sourcep vss {w_sourcep*1f}
cwb xota.biasp vss {w_biasp*1f}
cwr reference vss {w_reference*1f}
cwrt xota.replicatail vss {w_replicatail*1f}
cwrf xota.replicafold vss {w_replicafold*1f}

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
