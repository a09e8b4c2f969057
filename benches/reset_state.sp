reset_state: integrator release, window common mode and window memory on a real sequence
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/pg_bias.spice
.include build/cells/pg_vref.spice
.include build/cells/pg_integrator.spice
.include build/cells/pg_subtractor.spice
.include build/cells/pg_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/pg_sequencer.spice
.param vdd=1.8 rng=0

* held input of a full-scale window, differential, low range; five times larger in the high
* range. 0.4 V held at tt on the extracted core in `signoff sim signoff/pecgate.toml reset_state
* --corner tt --samples 0`, commit a74668d
.param full_scale=0.0684
.csparam full_scale={full_scale}
.csparam supply={vdd}
.csparam mismatch={MC_MM_SWITCH}
.param swing={full_scale*(1 + 4*rng)}

* SUPPLY, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib_s2d ib_inta ib_intb ib_cmpa ib_cmpb pg_bias
xref vdd vss vcm vlo dac_top dac_bot pg_vref
* input stage's bias input, as in the s2d loop bench
xload ib_s2d ib_s2d vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbias_a ib_inta ib_a 0
vbias_b ib_intb ib_b 0

* THRESHOLD AT CODE 32
* No threshold charge. pg_dac's string loads the references, and tap 32 reaches vthp and
* vthn through one switch of its tree's length each, with the DAC's decoupling.
xstringtop dac_top tap32 vss sky130_fd_pr__res_high_po_5p73 L=96 mult=1 m=1
xstringbottom tap32 dac_bot vss sky130_fd_pr__res_high_po_5p73 L=32 mult=1 m=1
xtreep tap32 vdd vthp vss sky130_fd_pr__nfet_01v8 L=1.05 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtreen tap32 vdd vthn vss sky130_fd_pr__nfet_01v8 L=1.05 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecouplep vthp vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5
xdecouplen vthn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=5 m=5

* INPUT STAGE OUTPUTS
* At vlo but for two windows: path A's window 2 (opening at 160 ns) at full scale and path
* B's window 2 (opening at 185 ns) at the largest held swing, which the run sets from A's
* full-scale window. Each is a held difference from 2 ns after the window opens to 2 ns
* before it closes.
vipfull ipfull 0 pwl(0 {0.28*vdd} 162n {0.28*vdd} 162.1n {0.28*vdd + swing/2} 183n {0.28*vdd + swing/2} 183.1n {0.28*vdd})
viplargest ipsource ipfull pulse(0 0 187n 0.1n 0.1n 20.9n 1)
rip ipsource ip 50
vinfull infull 0 pwl(0 {0.28*vdd} 162n {0.28*vdd} 162.1n {0.28*vdd - swing/2} 183n {0.28*vdd - swing/2} 183.1n {0.28*vdd})
vinlargest insource infull pulse(0 0 187n 0.1n 0.1n 20.9n 1)
rin insource in 50
vrng rngsource 0 {rng*vdd}
rrng rngsource rng 1k

* SEQUENCER
* The channel's clock and reset: rst_n rises at 12 ns, so path A's first window opens
* on the tenth rising clk edge after it, at 60 ns, and B's at 85 ns. The phases come
* from the mapped sequencer, with its own edges and delays at each corner.
vclk clkx 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)
rclk clkx clk 50
vrst rstx 0 pwl(0 0 12n 0 12.1n {vdd})
rrst rstx rst_n 50
xseq vdd vss clk rst_n cmpa cmpb inta trka trk0a trk1a rsta deca movea rd0a rd1a lata
+ intb trkb trk0b trk1b rstb decb moveb rd0b rd1b latb hit pg_sequencer

* TWO PATHS AS IN THE CHANNEL
* C_M lands crossed on its own sum node, the held C_S uncrossed on the other path's
xa vdd vss ip in inta rsta trka trk0a trk1a movea rd0a rd1a rng ib_a vcm vlo
+ outpa outna sumna sumpa sumpb sumnb pg_integrator
xsuba vdd vss deca movea vthp vthn vlo sumpa sumna pg_subtractor
xcmpa vdd vss sumpa sumna lata ib_cmpa cmpa pg_comparator
xb vdd vss ip in intb rstb trkb trk0b trk1b moveb rd0b rd1b rng ib_b vcm vlo
+ outpb outnb sumnb sumpb sumpa sumna pg_integrator
xsubb vdd vss decb moveb vthp vthn vlo sumpb sumnb pg_subtractor
xcmpb vdd vss sumpb sumnb latb ib_cmpb cmpb pg_comparator

* WIRE LOADS, AS IN THE CHANNEL
cw_ip ip vss 30f
cw_in in vss 30f
cw_sumpa sumpa vss 20f
cw_sumna sumna vss 20f
cw_sumpb sumpb vss 20f
cw_sumnb sumnb vss 20f
cw_vthp vthp vss 40f
cw_vthn vthn vss 40f
cw_cmpa cmpa vss 15f
cw_cmpb cmpb vss 15f

.control
set num_threads=1
save v(outpa) v(outna) v(outpb) v(outnb) v(vcm) v(vlo) i(vbias_a) v(inta) v(trka) v(intb) v(trkb)
+ v(xa.heldp) v(xa.heldn) v(xb.heldp) v(xb.heldn)

* SEQUENCE
* Mismatch samples are judged on the release alone, so their runs end after B's first
* window opens. A's windows 0 and 1 are quiet, 2 full scale and 3 quiet; B's windows 0 and 1
* are quiet, 2 at the largest swing and 3 quiet. Each window is read 0.5 ns before its int
* rises, and its held integral on C_M 2 ns after its trk falls, half a nanosecond before
* the move.
let half = supply/2
let release = 0
let difference = 0
let common = 0
let memory = 0
let unread = 0
let large_a = 2
let large_b = 2

foreach range 0 1
  alterparam rng = $range
  reset
  alter @viplargest[pulse] = [ 0 0 187n 0.1n 0.1n 20.9n 1 ]
  alter @vinlargest[pulse] = [ 0 0 187n 0.1n 0.1n 20.9n 1 ]
  delete all
  if mismatch gt 0.5
    tran 0.1n 90n 0 0.5n
  else
    stop when time = 186.8n
    tran 0.1n 270n 0 0.5n

    * LARGEST SWING
    * B's window 2 gets the input that holds 0.65 V, scaled from A's outputs half a
    * nanosecond after its full-scale window closes
    meas tran closing when v(inta)=$&half fall=3
    let instant = closing + 0.5e-9
    meas tran plus find v(outpa) at=$&instant
    meas tran minus find v(outna) at=$&instant
    let full = abs(plus - minus)
    let largest = 0.65*full_scale*(1 + 4*$range)/full
    let plus_half = largest/2
    let minus_half = -largest/2
    alter @viplargest[pulse] = [ 0 $&plus_half 187n 0.1n 0.1n 20.9n 1 ]
    alter @vinlargest[pulse] = [ 0 $&minus_half 187n 0.1n 0.1n 20.9n 1 ]
    resume
  end

  * RELEASE
  * as the offset bench reads the channel: in the reset state, when each path's reset
  * opens, and half a nanosecond before its first window
  let release_a = vector(3)
  let release_a[0] = 11.9e-9
  let release_a[1] = 54.9e-9
  let release_a[2] = 59.5e-9
  let release_b = vector(3)
  let release_b[0] = 11.9e-9
  let release_b[1] = 79.9e-9
  let release_b[2] = 84.5e-9
  foreach path a b
    let instants = release_$path
    foreach k 0 1 2
      let instant = instants[$k]
      let plus = -1
      let minus = -1
      let centre = -1
      meas tran plus find v(outp$path) at=$&instant
      meas tran minus find v(outn$path) at=$&instant
      meas tran centre find v(vcm) at=$&instant
      let size = 1e3*abs(plus - centre)
      if size gt release
        let release = size
      end
      let size = 1e3*abs(minus - centre)
      if size gt release
        let release = size
      end
      let size = 1e3*abs(plus - minus)
      if size gt difference
        let difference = size
      end
    end
  end

  if mismatch lt 0.5
    * WINDOWS
    * Common mode before every opening and as trk falls on the large window, held
    * integrals, and the output difference at the opening after the large window. Edges
    * that are not found leave their window unread, which fails the run.
    foreach path a b
      let held = vector(4)
      let large = large_$path
      foreach window 0 1 2 3
        let opening = -1
        let closing = -1
        let rising = $window + 1
        let falling = $window + 2
        meas tran opening when v(int$path)=$&half rise=$&rising
        meas tran closing when v(trk$path)=$&half fall=$&falling
        if opening lt 0
          let unread = unread + 1
        end
        if closing lt 0
          let unread = unread + 1
        end
        let instant = opening - 0.5e-9
        let plus = -1
        let minus = -1
        let centre = -1
        meas tran plus find v(outp$path) at=$&instant
        meas tran minus find v(outn$path) at=$&instant
        meas tran centre find v(vcm) at=$&instant
        let size = 1e3*abs((plus + minus)/2 - centre)
        let split = 1e3*(plus - minus)
        if $window eq large + 1
          let opening_split = abs(split)
        end
        if size gt common
          let common = size
        end
        let close_size = 0
        if $window eq large
          meas tran plus find v(outp$path) at=$&closing
          meas tran minus find v(outn$path) at=$&closing
          meas tran centre find v(vcm) at=$&closing
          let close_size = 1e3*abs((plus + minus)/2 - centre)
          if close_size gt common
            let common = close_size
          end
        end
        let instant = closing + 2e-9
        meas tran plus find v(x{$path}.heldp) at=$&instant
        meas tran minus find v(x{$path}.heldn) at=$&instant
        let held[$window] = 1e3*(plus - minus)
        let value = held[$window]
        echo "range $range path $path window $window: opens at $&opening s with common mode $&size mV from vcm and $&split mV between the outputs, holds $&value mV, $&close_size mV common mode as trk falls"
      end
      let share = 100*abs(held[large + 1] - held[1])/abs(held[large])
      let large_held_$path = abs(held[large])
      echo "range $range path $path: memory $&share % of the large window"
      if share gt memory
        let memory = share
      end
      let opening_difference_$path = opening_split
    end

    * WORKING STATE
    meas tran vcm_now find v(vcm) at=159.5n
    meas tran vlo_now find v(vlo) at=159.5n
    meas tran bias_now avg i(vbias_a) from=60n to=110n
    let bias_ua = 1e6*bias_now
    echo "vcm_v_rng$range = $&vcm_now"
    echo "vlo_v_rng$range = $&vlo_now"
    echo "bias_ua_rng$range = $&bias_ua"
    echo "held_full_scale_mv_rng$range = $&large_held_a"
    echo "held_largest_mv_rng$range = $&large_held_b"
    echo "opening_difference_mv_rng$range = $&opening_difference_a"
  end

  if unread gt 0
    echo "error: $&unread phase edges not found in range $range"
  end
end

if unread eq 0
  echo "release_common_mv = $&release"
  echo "release_difference_mv = $&difference"
  if mismatch lt 0.5
    echo "window_common_mv = $&common"
    echo "window_memory_pct = $&memory"
  end
end
.endc
.end
