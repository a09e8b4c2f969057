pg_bias start-up from its zero-current state and after a fast supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.param vdd=1.8
.param ramp=10n
.param held=1
.csparam ramp={ramp}

* SUPPLY
* held = 1: the supply is up from the start and the loop sits in its zero-current
* state; held = 0: a ramp from 0 V, with every node discharged
vsupply vdd 0 pwl(0 {held*vdd} 1n {held*vdd} {1n + ramp} {vdd})

xbias vdd 0 out1 out2 out3 out4 out5 pg_bias

* BLOCK DIODES, SAME AS THE INPUT DIODE OF EACH BLOCK
vm1 out1 d1 0
vm2 out2 d2 0
vm3 out3 d3 0
vm4 out4 d4 0
vm5 out5 d5 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 W=3.3 L=2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0.0879 nrs=0.0879 sa=0 sb=0 sd=0
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 W=3.3 L=2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 nrd=0.0879 nrs=0.0879 sa=0 sb=0 sd=0
xd4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xd5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
cd1 d1 0 0.3p
cd2 d2 0 0.3p
cd3 d3 0 0.3p
cd4 d4 0 0.3p
cd5 d5 0 0.3p

* ZERO-CURRENT STATE
* n-side bias at ground, p-side bias at the supply and the start-up node
* discharged, its slowest start; the integrators' threshold loop likewise,
* follow and threshold at ground and pint at the supply. The operating point
* holds these nodes and the transient releases them. With uic the nodes left
* out started with inconsistent charge, which pushed pbias 1 V above the
* supply.
.ic v(xbias.nbias)=0 v(xbias.degenerated)=0 v(xbias.pbias)={held*vdd} v(xbias.start)=0
+ v(xbias.follow)=0 v(xbias.threshold)=0 v(xbias.pint)={held*vdd}

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vsupply) v(xbias.pbias) v(xbias.pint)
let latest = 0
foreach state 1 0
  alterparam held = $state
  reset
  tran 1n 4u
  let tup = 1e-9 + (1 - $state)*ramp
  meas tran pbias_start find v(xbias.pbias) at=0.5e-9
  * worst relative error of the five outputs, against each one's final value
  let worst = 0 * i(vm1)
  foreach k 1 2 3 4 5
    meas tran final_$k find i(vm$k) at=4u
    let e = abs(i(vm$k) / final_$k - 1)
    let worst = (worst + e + abs(worst - e)) / 2
  end
  let flag = (worst gt 0.05) * (time gt tup)
  let tlast = vecmax(time * flag)
  let settle = 0
  if tlast > tup
    let settle = (tlast - tup) * 1e9
  end
  let out_ua = final_1 * 1e6
  let lowest = final_1
  foreach k 2 3 4 5
    if final_$k lt lowest
      let lowest = final_$k
    end
  end
  if lowest lt 5e-6
    echo "error: an output carries under 5 uA at the end, so the bias did not start"
    let settle = 1e6
  end
  echo "state $state: pbias at $&pbias_start V at 0.5 ns, output $&out_ua uA, settled in $&settle ns"
  if settle gt latest
    let latest = settle
  end
  destroy
end
echo "settle_ns = $&latest"
.endc
.end
