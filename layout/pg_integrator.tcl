# PAINT AND CONTACTS, in um
proc g5 {v} {return [expr {round($v * 200.0) / 200.0}]}
proc r {layer x0 y0 x1 y1} {
    box values [g5 $x0]um [g5 $y0]um [g5 $x1]um [g5 $y1]um
    paint $layer
}
# contact stacks, centred at x y
proc v1 {x y} {r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r metal1 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]
    r metal2 [expr {$x-0.13}] [expr {$y-0.19}] [expr {$x+0.13}] [expr {$y+0.19}]}
proc v2 {x y} {r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    r metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}
proc v3 {x y} {r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r metal3 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
    r metal4 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]}
proc hw {layer y x0 x1 {w 0.3}} {r $layer [expr {min($x0,$x1)-$w/2}] [expr {$y-$w/2}] [expr {max($x0,$x1)+$w/2}] [expr {$y+$w/2}]}
proc vw {layer x y0 y1 {w 0.3}} {r $layer [expr {$x-$w/2}] [expr {min($y0,$y1)-$w/2}] [expr {$x+$w/2}] [expr {max($y0,$y1)+$w/2}]}
# generated device cells and their pins
array set gen {}
array set geo {}
array set pin {}
set curcell ""
proc edit {c} {global curcell; set curcell $c; load $c}
proc readmag {file pads} {
    set f [open $file]; set layer ""; set m1 {}; set all {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set q [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
            if {$layer eq "metal1"} {lappend m1 $q}
            if {$layer ni {checkpaint}} {lappend all $q}
        }
    }
    close $f
    # join touching metal1 rectangles into pieces
    set pieces {}
    foreach q $m1 {
        set merged $q; set rest {}
        foreach p $pieces {
            lassign $p a0 b0 a1 b1; lassign $merged c0 d0 c1 d1
            if {$a0 <= $c1 && $c0 <= $a1 && $b0 <= $d1 && $d0 <= $b1} {
                set merged [list [expr {min($a0,$c0)}] [expr {min($b0,$d0)}] [expr {max($a1,$c1)}] [expr {max($b1,$d1)}]]
            } else {lappend rest $p}
        }
        set pieces [concat $rest [list $merged]]
    }
    set ext [expr {$pads eq "t" ? -1e9 : 1e9}]
    foreach p $pieces {
        if {$pads eq "t"} {set ext [expr {max($ext, [lindex $p 3])}]} else {set ext [expr {min($ext, [lindex $p 1])}]}
    }
    set strips {}; set gates {}
    foreach p $pieces {
        set e [lindex $p [expr {$pads eq "t" ? 3 : 1}]]
        if {abs($e - $ext) < 0.001} {lappend gates $p} else {lappend strips $p}
    }
    set xs {}; set ys {}
    foreach q $all {lappend xs [lindex $q 0] [lindex $q 2]; lappend ys [lindex $q 1] [lindex $q 3]}
    return [dict create strips [lsort -real -index 0 $strips] gates [lsort -real -index 0 $gates] \
        bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
}
# place a MOS (guard ring drawn apart); pads t: gate contacts on top, b: below
# the strips' lower (t) or upper (b) ends are put at y
proc genmos {type w l nf pads} {
    global gen geo curcell
    set key $type/$w/$l/$nf/$pads
    if {![info exists gen($key)]} {
        set t [expr {$pads eq "t"}]
        set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 topc $t botc [expr {1-$t}]]
        load $c; save $c
        set geo($c) [readmag $c.mag $pads]
        load $curcell
        set gen($key) $c
        if {[llength [dict get $geo($c) strips]] != $nf + 1} {error "$key: strips read back wrong"}
    }
    return $gen($key)
}
proc mos {name type w l nf x y {pads t}} {
    global gen geo pin curcell
    set c [genmos $type $w $l $nf $pads]
    set s0 [lindex [dict get $geo($c) strips] 0]
    set dy [expr {$y - [lindex $s0 1]}]
    set dy [g5 $dy]; set x [g5 $x]
    box values 0 0 0 0
    getcell $c child 0 0 parent ${x}um ${dy}um
    set i 0
    foreach s [dict get $geo($c) strips] {
        lassign $s a b cc d
        set pin($name.$i) [list [expr {$a+$x}] [expr {$b+$dy}] [expr {$cc+$x}] [expr {$d+$dy}]]
        incr i
    }
    set i 0
    foreach s [dict get $geo($c) gates] {
        lassign $s a b cc d
        set pin($name.g$i) [list [expr {$a+$x}] [expr {$b+$dy}] [expr {$cc+$x}] [expr {$d+$dy}]]
        incr i
    }
    lassign [dict get $geo($c) bbox] a b cc d
    set pin($name.box) [list [expr {$a+$x}] [expr {$b+$dy}] [expr {$cc+$x}] [expr {$d+$dy}]]
}
# centre x of a strip or gate pad
proc px {p} {global pin; lassign $pin($p) a b c d; return [expr {($a+$c)/2.0}]}
proc py0 {p} {global pin; return [lindex $pin($p) 1]}
proc py1 {p} {global pin; return [lindex $pin($p) 3]}
# metal1 from a strip end out to y (and the strip's own width)
proc stub {p y} {global pin; lassign $pin($p) a b c d
    r metal1 $a [expr {min($b,$y)}] $c [expr {max($d,$y)}]}
# tap rows: p (substrate) or n (in nwell), metal1 over the whole strip
proc tap {kind x0 x1 y0 y1} {
    r [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}] $x0 $y0 $x1 $y1
    r [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x0+0.12}] [expr {$y0+0.12}] [expr {$x1-0.12}] [expr {$y1-0.12}]
    r locali $x0 $y0 $x1 $y1
    r mcon [expr {$x0+0.12}] [expr {$y0+0.12}] [expr {$x1-0.12}] [expr {$y1-0.12}]
    r metal1 $x0 $y0 $x1 $y1
}
# SWITCH DRIVER: three inverters, nfets on the vss rail, pfets under the vdd rail, gates joined between
set col0 1.1; set pitch 1.7
proc gate_link {k} {
    r metal1 [expr {[px n$k.g0]-0.145}] [py0 n$k.g0] [expr {[px n$k.g0]+0.145}] [py1 p$k.g0]
}
proc rails {x1 {ntap {}}} {
    tap p 0 $x1 0 0.48
    if {$ntap eq ""} {set ntap [list 0 $x1]}
    tap n [expr {[lindex $ntap 0]+0.2}] [expr {[lindex $ntap 1]-0.2}] 7.2 7.68
    r metal1 0 7.2 [lindex $ntap 1] 7.68
}
proc draw_driver {} {
    global col0 pitch
    edit pg_switch_driver
    set wn {0.42 1 1}; set wp {0.84 2 2}
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$col0 + $pitch*$k}]
        mos n$k nfet_01v8 [lindex $wn $k] 0.15 1 $x 1.3 t
        mos p$k pfet_01v8 [lindex $wp $k] 0.15 1 $x 4.6 b
        stub n$k.0 0.24; stub p$k.0 7.44
        stub n$k.1 1.05; v1 [px n$k.1] 1.05
        stub p$k.1 6.75; v1 [px p$k.1] 6.75
        vw metal2 [px n$k.1] 1.05 6.75 0.28
        gate_link $k
        set xin [expr {$x - 0.85}]
        hw metal1 3.85 $xin [px n$k.g0] 0.2
        v1 $xin 3.85
        if {$k > 0} {hw metal2 3.85 [px n[expr {$k-1}].1] $xin 0.28}
    }
    set w [expr {$col0 + $pitch*2 + 0.85}]
    rails $w
    r nwell 0 3.9 $w 7.86
    save pg_switch_driver
    return $w
}

# BOOTSTRAP: switch-gate bootstrap, its two capacitor units over the device rows' top
proc draw_bootstrap {} {
    global col0 pitch pin
    edit pg_bootstrap
    for {set k 0} {$k < 7} {incr k} {set c$k [expr {$col0 + $pitch*$k}]}
    # devices, by column
    mos n0 nfet_01v8 0.42 0.15 1 $c0 1.3 t;  mos p0 pfet_01v8 0.84 0.15 1 $c0 4.6 b
    mos n1 nfet_01v8 1 0.15 1 $c1 1.3 t;     mos p1 pfet_01v8 0.5 0.15 1 $c1 4.6 b
    mos n2 nfet_01v8 1 0.15 1 $c2 1.3 t
    mos n3 nfet_01v8 1 0.15 1 $c3 1.3 t
    mos n4 nfet_01v8 1 0.15 1 $c4 1.3 t
    mos n5 nfet_01v8 2 0.15 1 $c5 1.3 t;     mos p5 pfet_01v8 1 0.15 1 $c5 4.6 b
    mos p6 pfet_01v8 2 0.15 1 $c6 4.6 b
    gate_link 0; gate_link 1; gate_link 5
    # rails and sources
    foreach s {n0.0 n2.0 n3.0} {stub $s 0.24}
    foreach s {p0.0 p1.0 p5.0 p6.0} {stub $s 7.44}
    foreach s {n0.1 n1.0 n1.1 n2.1 n3.1 n4.0 n4.1 n5.0 n5.1} {stub $s 1.05; v1 [px $s] 1.05}
    foreach s {p0.1 p1.1 p5.1 p6.1} {stub $s 6.75; v1 [px $s] 6.75}
    # on: both input gates
    hw metal1 3.85 [expr {$c0-0.85}] [px n1.g0] 0.2
    v1 [expr {$c0-0.85}] 3.85
    # off: drains of the first column to the gates of columns 2 and 3
    vw metal2 [px n0.1] 1.05 6.75 0.28
    v2 [px n0.1] 3.85
    hw metal3 3.85 [px n0.1] [expr {$c1+0.85}]
    v2 [expr {$c1+0.85}] 3.85; v1 [expr {$c1+0.85}] 3.85
    hw metal1 3.85 [expr {$c1+0.85}] [px n3.g0] 0.2
    r metal1 [expr {$c2-0.145}] [py0 n2.g0] [expr {$c2+0.145}] 3.9
    r metal1 [expr {$c3-0.145}] [py0 n3.g0] [expr {$c3+0.145}] 3.9
    # gatepass: second column's drains to the gate of column 6
    vw metal2 [px n1.1] 1.05 6.75 0.28
    v2 [px n1.1] 3.2
    hw metal3 3.2 [px n1.1] [expr {$c5+0.85}]
    v2 [expr {$c5+0.85}] 3.2; v1 [expr {$c5+0.85}] 3.2
    hw metal1 3.2 [expr {$c5+0.85}] $c6 0.2
    r metal1 [expr {$c6-0.145}] 3.1 [expr {$c6+0.145}] [py1 p6.g0]
    # pulldown
    hw metal2 1.05 [px n3.1] [px n4.0] 0.28
    # g: pulldown drain, column 5 gates, column 6 drain
    vw metal2 [px n4.1] 1.05 2.6 0.28
    v1 [expr {$c4+0.85}] 2.6
    vw metal1 [expr {$c4+0.85}] 2.6 3.85 0.26
    hw metal1 3.85 [expr {$c4+0.85}] [px n5.g0] 0.2
    vw metal2 [px p6.1] 6.75 2.6 0.28
    hw metal2 2.6 [px p6.1] [px n4.1] 0.28
    # column 4's gate at vdd
    r metal1 [expr {$c4-0.145}] [py0 n4.g0] [expr {$c4+0.145}] 7.44
    # a
    vw metal2 [px n5.0] 1.05 2.0 0.28
    v2 [px n5.0] 2.0
    r metal3 [expr {[px n5.0]-0.2}] 1.8 [expr {[px n5.0]+0.2}] 2.4
    # bottom: column 1 source, column 2 and 5 drains, the plates
    set xr 14.3
    hw metal2 0.55 [px n1.0] [expr {$xr-0.3}] 0.28
    foreach s {n1.0 n2.1 n5.1} {vw metal2 [px $s] 0.55 1.05 0.28}
    v2 [expr {$xr-0.3}] 0.55
    # vdd from column 5's drain
    vw metal2 [px p5.1] 6.75 7.44 0.28
    hw metal2 7.44 [px p5.1] $c4 0.28
    v1 $c4 7.44
    # rails: vdd tapped over the first two columns, top over the last two
    tap p 0 $xr 0 0.48
    tap n 0.2 [expr {$c1+0.8}] 7.2 7.68
    r metal1 0 7.2 [expr {$c4+0.5}] 7.68
    r nwell 0 3.9 [expr {$c1+1.0}] 7.86
    tap n [expr {$c5-0.6}] 12.7 7.2 7.68
    r nwell [expr {$c5-0.8}] 3.9 12.9 7.86
    # capacitor units: the first mirrored so the two top plates meet
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
    box values 0 0 0 0
    getcell $cap h child 0 0 parent 3.6um 11.45um
    box values 0 0 0 0
    getcell $cap child 0 0 parent 10.8um 11.45um
    r metal3 6.9 8.825 7.5 14.075
    r metal4 6.5 10.45 7.9 12.45
    vw metal3 [expr {$xr-0.3}] 0.55 9.0
    # top: plates to the well's tap
    v3 12.2 7.44; v2 12.2 7.44; v1 12.2 7.44
    r metal3 11.98 7.0 12.42 7.66
    r metal4 11.98 7.22 12.42 11.5
    save pg_bootstrap
    return $xr
}
# TRACK EXTEND: NOR2 latch set by set and cleared by track, then ext = track or (q and enable);
# two rows with their own gate bands, joined by metal4 columns at the right, the ports leaving down
proc draw_track_extend {} {
    global lineat span pin
    edit pg_track_extend
    set yn 0.96; set yp [expr {$yn + 12.0}]
    foreach {n k} {q 0 qn 1 extb 2 net4 3 ext 4} {set lineat($n) [expr {$yn - 1.75 - 0.8*$k}]}
    foreach {n k} {track 0 qn 1 set 2 q 3 enable 4 extb 5} {set lineat(g:$n) [expr {$yn + 2.0 + 0.8*$k}]; set gn($n) $lineat(g:$n)}
    set a [row n t 0 $yn vss {
        {tM3 nfet_01v8 0.42 0.15 1 {q vss} track}
        {tM4 nfet_01v8 0.42 0.15 1 {vss q} qn}
        {tM7 nfet_01v8 0.42 0.15 1 {qn vss} set}
        {tM8 nfet_01v8 0.42 0.15 1 {vss qn} q}
        {tM12 nfet_01v8 0.42 0.15 1 {extb vss} track}
        {tM13 nfet_01v8 0.84 0.15 1 {extb net4} q}
        {tM14 nfet_01v8 0.84 0.15 1 {net4 vss} enable}
        {tM16 nfet_01v8 1 0.15 1 {vss ext} extb}
    }]
    foreach n {q qn extb ext} {set sn($n) $lineat($n)}
    foreach {n k} {net1 0 q 1 net2 2 qn 3 net3 4 extb 5 ext 6} {set lineat($n) [expr {$yp + 3.75 + 0.8*$k}]}
    foreach {n k} {track 0 qn 1 set 2 q 3 enable 4 extb 5} {set lineat(g:$n) [expr {$yp - 1.0 - 0.8*$k}]; set gp($n) $lineat(g:$n)}
    set b [row p b 0 $yp vdd {
        {tM1 pfet_01v8 1 0.15 1 {vdd net1} track}
        {tM2 pfet_01v8 1 0.15 1 {net1 q} qn}
        {tM5 pfet_01v8 1 0.15 1 {vdd net2} set}
        {tM6 pfet_01v8 1 0.15 1 {net2 qn} q}
        {tM9 pfet_01v8 1 0.15 1 {vdd net3} track}
        {tM10 pfet_01v8 1 0.15 1 {net3 extb} q}
        {tM11 pfet_01v8 1 0.15 1 {extb net3} enable}
        {tM15 pfet_01v8 2 0.15 1 {vdd ext} extb}
    }]
    foreach n {track qn set q enable extb} {unset lineat(g:$n)}
    set x [expr {max([lindex $a 0], [lindex $b 0]) + 1.0}]
    set ybot [expr {$yn - 5.6}]
    set ports {}
    foreach n {q qn extb ext track set enable} {
        set ys {}
        if {$n in {q qn extb ext}} {lappend ys $lineat($n) $sn($n)}
        if {[info exists gp($n)]} {lappend ys $gp($n) $gn($n)}
        if {$n in {ext track set enable}} {
            vw metal4 $x $ybot [tcl::mathfunc::max {*}$ys] 0.4
            dict set ports $n $x
        } else {
            vw metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        }
        foreach y $ys {v3 $x $y; touch $n $y $x}
        set x [expr {$x + 0.8}]
    }
    drawlines
    array unset span
    save pg_track_extend
    return [list [expr {$x - 0.4}] $ybot $ports]
}

# A row of devices along one tap rail. side t: gates on top, strips down to the rail and the net
# lines under it; side b: mirrored. A device: {name type W L nf {strip nets} {gate nets}}, one gate
# net for all fingers or one a finger, or {gap UM}. Each net's line y is set before (lineat).
array set lineat {}
array set span {}
# a net's line is known by its y: every touch of net@y widens that one line
proc touch {n y x} {global span; lappend span($n@[g5 $y]) $x}
proc row {kind side x y rail devs {wellnet ""}} {
    global pin lineat geo
    set s [expr {$side eq "t" ? -1 : 1}]
    set x0 $x; set wmax 0; set conns {}; set gconns {}
    foreach d $devs {
        if {[lindex $d 0] eq "gap"} {set x [expr {$x + [lindex $d 1]}]; continue}
        lassign $d name type w l nf strips gates
        lassign [dict get $geo([genmos $type $w $l $nf $side]) bbox] a b c e
        mos $name $type $w $l $nf [expr {$x - $a}] $y $side
        set x [expr {$x + $c - $a + 0.45}]
        set wmax [expr {max($wmax, $w)}]
        for {set i 0} {$i <= $nf} {incr i} {lappend conns [list $name.$i [lindex $strips $i]]}
        if {[llength $gates] == 1} {
            if {$gates in $strips} {set diode($name) $gates}
            set gates [lrepeat $nf $gates]
        }
        lappend gconns [list $name $gates]
    }
    set x1 [expr {$x - 0.45}]
    if {$side eq "t"} {
        set yv [expr {$y - 0.35}]; set ry0 [expr {$y - 1.2}]; set ry1 [expr {$y - 0.72}]
    } else {
        set yt [expr {$y + $wmax}]
        set yv [expr {$yt + 0.35}]; set ry0 [expr {$yt + 0.72}]; set ry1 [expr {$yt + 1.2}]
    }
    set rc [expr {($ry0 + $ry1)/2.0}]
    tap [expr {$kind eq "n" ? "p" : "n"}] [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $ry0 $ry1
    foreach c $conns {
        lassign $c p n
        if {$n eq $rail} {stub $p $rc; continue}
        # diode: the strip joins its own gate pad in metal1
        set dn [lindex [split $p .] 0]
        if {[info exists diode($dn)] && $diode($dn) eq $n} {
            set g0 $pin($dn.g0)
            if {$side eq "t"} {stub $p [lindex $g0 1]} else {stub $p [lindex $g0 3]}
            lassign $pin($p) a b c2 e
            r metal1 [expr {min($a, [lindex $g0 0])}] [lindex $g0 1] [expr {max($c2, [lindex $g0 2])}] [lindex $g0 3]
            continue
        }
        set xp [px $p]
        stub $p $yv; v1 $xp $yv
        if {![info exists lineat($n)]} {error "row: no line for $n"}
        vw metal2 $xp $yv $lineat($n) 0.28; v2 $xp $lineat($n)
        touch $n $lineat($n) $xp
    }
    set gext [expr {$side eq "t" ? -1e9 : 1e9}]
    foreach gc $gconns {
        lassign $gc name gates
        set pads {}
        for {set i 0} {$i < [llength $gates]} {incr i} {lappend pads $name.g$i}
        set pads [lsort -command {apply {{a b} {expr {[px $a] < [px $b] ? -1 : 1}}}} $pads]
        set yp [expr {$side eq "t" ? [py1 [lindex $pads 0]] : [py0 [lindex $pads 0]]}]
        set gext [expr {$side eq "t" ? max($gext, [py1 [lindex $pads 0]]) : min($gext, [py0 [lindex $pads 0]])}]
        if {$gates eq [lrepeat [llength $gates] -]} continue
        if {[llength [lsort -unique $gates]] == 1} {
            set n [lindex $gates 0]
            set ln [expr {[info exists lineat(g:$n)] ? "g:$n" : $n}]
            lassign $pin([lindex $pads 0]) a b - -
            lassign $pin([lindex $pads end]) - - c e
            r metal1 $a $b $c $e
            set xv [px [lindex $pads [expr {[llength $pads]/2}]]]
            if {![info exists lineat($ln)]} {error "row: no line for $n"}
            v1 $xv $yp; vw metal2 $xv $yp $lineat($ln) 0.28; v2 $xv $lineat($ln)
            touch $n $lineat($ln) $xv
        } else {
            foreach p $pads gn $gates {
                set xv [px $p]
                set ln [expr {[info exists lineat(g:$gn)] ? "g:$gn" : $gn}]
                v1 $xv $yp; vw metal2 $xv $yp $lineat($ln) 0.28; v2 $xv $lineat($ln)
                touch $gn $lineat($ln) $xv
            }
        }
    }
    if {$kind eq "p"} {
        set wy0 [expr {$side eq "t" ? $ry0 - 0.25 : $gext - 0.25}]
        set wy1 [expr {$side eq "t" ? $gext + 0.25 : $ry1 + 0.25}]
        r nwell [expr {$x0 - 0.45}] $wy0 [expr {$x1 + 0.45}] $wy1
    }
    return [list $x1 $ry0 $ry1 $gext]
}
# m4 jumper joining two lines of a net at x
proc jump {n x y0 y1} {
    v3 $x $y0; v3 $x $y1; vw metal4 $x $y0 $y1 0.4
    touch $n $y0 $x; touch $n $y1 $x
}
proc drawlines {} {
    global span
    foreach k [array names span] {
        lassign [split $k @] n y
        set xs $span($k)
        hw metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.22}] [expr {[tcl::mathfunc::max {*}$xs] + 0.22}] 0.44
    }
}
# OTA: folded cascode, three rows. Bottom: nfet sinks and cascodes; middle: the input pair, interleaved
# A B B A finger by finger in its own well (tail), and the replica; top: pfet sources and biases.
proc rep {n l} {set o {}; for {set i 0} {$i < $n} {incr i} {lappend o {*}$l}; return $o}
proc lines {y0 step nets} {global lineat; set k 0; foreach n $nets {set lineat($n) [expr {$y0 + $step*$k}]; incr k}}
proc draw_ota {x y} {
    global lineat
    # bottom row
    lines [expr {$y + 9.75}] 0.8 {foldn foldp outn outp replicafold reference biasp cascodep replicaout vdd}
    array unset ::lineat ib
    lines [expr {$y - 1.2}] -0.8 {ib cascoden}
    set lineat(g:replicaout) [expr {$y - 2.8}]
    set c [row n b $x $y vss [list \
        {oM1 nfet_01v8 3.3 2 1 {ib vss} ib} \
        {oM2 nfet_01v8 3.3 2 1 {biasp vss} ib} \
        {oM6 nfet_01v8 3.3 2 1 {cascodep vss} ib} \
        {oM5 nfet_01v8 1 3 1 {cascoden vss} cascoden} \
        {oM13a nfet_01v8 5 0.25 1 {outn foldn} cascoden} \
        {oM14a nfet_01v8 5 0.25 1 {outp foldp} cascoden} \
        [list oM11 nfet_01v8 8 2 16 [concat [rep 4 {foldn vss foldp vss}] foldn] ib] \
        {oM14b nfet_01v8 5 0.25 1 {foldp outp} cascoden} \
        {oM13b nfet_01v8 5 0.25 1 {foldn outn} cascoden} \
        {oM21 nfet_01v8 6.4 2 2 {replicafold vss replicafold} ib} \
        {oM22 nfet_01v8 2 0.25 1 {replicaout replicafold} cascoden} \
        {gap 0.6} \
        {oM25 nfet_01v8_lvt 8 0.5 1 {reference vdd} replicaout} \
        {gap 0.6} \
        {oM26 nfet_01v8 3.3 2 1 {reference vss} ib}]]
    set xc1 [lindex $c 0]
    # input pair and replica
    set yb [expr {$y + 20.3}]
    lines [expr {$yb - 1.75}] -0.8 {foldn foldp}
    set lineat(replicafold) [expr {$yb - 1.75}]
    lines [expr {$yb + 10.95}] 0.8 {virtualp virtualn vlo}
    set b [row p t $x $yb tail [list \
        [list oM9 pfet_01v8_lvt 10 0.35 80 [concat [rep 20 {foldn tail foldp tail}] foldn] \
             [rep 20 {virtualp virtualn virtualn virtualp}]]]]
    set r [row p t [expr {[lindex $b 0] + 2.2}] $yb replicatail [list \
        [list oM20 pfet_01v8_lvt 10 0.35 8 [concat [rep 4 {replicafold replicatail}] replicafold] vlo]]]
    # top row
    set ya [expr {$y + 36.2}]
    lines [expr {$ya - 1.0}] -0.8 {control biasp cascodep}
    lines [expr {$ya + 11.75}] 0.8 {sourcen sourcep tail cascoden replicatail replicasource reference replicaout outn outp}
    set a [row p b $x $ya vdd [list \
        {oM15a pfet_01v8 7.5 0.25 1 {outn sourcen} cascodep} \
        {oM15b pfet_01v8 7.5 0.25 1 {sourcen outn} cascodep} \
        {oM17 pfet_01v8 10 0.5 6 {sourcen vdd sourcep vdd sourcen vdd sourcep} control} \
        {oM16a pfet_01v8 7.5 0.25 1 {outp sourcep} cascodep} \
        {oM16b pfet_01v8 7.5 0.25 1 {sourcep outp} cascodep} \
        {gap 1.0} \
        [list oM8 pfet_01v8 10 0.5 18 [concat [rep 9 {tail vdd}] tail] biasp] \
        {oM3 pfet_01v8 6 0.5 1 {biasp vdd} biasp} \
        {oM4 pfet_01v8 6 0.5 1 {cascoden vdd} biasp} \
        {oM19 pfet_01v8 9 0.5 2 {replicatail vdd replicatail} biasp} \
        {oM7 pfet_01v8 1 0.5 1 {cascodep vdd} cascodep} \
        {gap 1.0} \
        {oM24 pfet_01v8 6 0.5 1 {replicasource vdd} -} \
        {oM23 pfet_01v8 3 0.25 1 {replicaout replicasource} cascodep}]]
    # jumpers between the rows' lines
    proc railjump {n x yl yr} {
        v3 $x $yl; vw metal4 $x $yl $yr 0.4; v3 $x $yr; v2 $x $yr; v1 $x $yr; touch $n $yl $x
        r metal3 [expr {$x-0.25}] [expr {$yr-0.25}] [expr {$x+0.25}] [expr {$yr+0.25}]
    }
    set rb [expr {$yb - 0.96}]
    jump foldn [expr {$x + 20.0}] $lineat(foldn) [expr {$y + 9.75}]
    jump foldp [expr {$x + 21.0}] $lineat(foldp) [expr {$y + 10.55}]
    jump replicafold [expr {$x + 57.0}] [expr {$yb - 1.75}] [expr {$y + 12.95}]
    railjump tail [px oM9.37] $lineat(tail) $rb
    railjump replicatail [px oM20.5] $lineat(replicatail) $rb
    jump cascoden [expr {$x + 30.0}] $lineat(cascoden) [expr {$y - 2.0}]
    jump outn [expr {$x + 12.6}] $lineat(outn) [expr {$y + 11.35}]
    jump outp [expr {$x + 13.6}] $lineat(outp) [expr {$y + 12.15}]
    jump biasp [expr {$x + 14.5}] $lineat(biasp) [expr {$y + 14.55}]
    jump cascodep [expr {$x + 6.5}] $lineat(cascodep) [expr {$y + 15.35}]
    jump reference [expr {$x + 45.0}] $lineat(reference) [expr {$y + 13.75}]
    jump replicaout [expr {$x + 46.0}] $lineat(replicaout) [expr {$y - 2.8}]
    v3 [expr {$x + 46.0}] [expr {$y + 16.15}]; touch replicaout [expr {$y + 16.15}] [expr {$x + 46.0}]
    unset lineat(g:replicaout)
    railjump vdd [expr {$x + 47.0}] [expr {$y + 16.95}] [expr {$ya + 10.96}]
    r metal1 [expr {$x + 41.0}] [expr {$ya + 10.72}] [expr {$x + 47.3}] [expr {$ya + 11.2}]
    # replica source's gate: round the device to the reference line
    global pin
    lassign $pin(oM24.g0) a b0 c d
    set xg [expr {$a - 0.75}]
    r metal1 $xg $b0 $c $d
    v1 [expr {$xg + 0.13}] [expr {$b0 + 0.02}]
    vw metal2 [expr {$xg + 0.13}] [expr {$b0 + 0.02}] $lineat(reference) 0.28
    v2 [expr {$xg + 0.13}] $lineat(reference); touch reference $lineat(reference) [expr {$xg + 0.13}]
    return [list $xc1 [lindex $b 0] [lindex $r 0] [lindex $a 0]]
}
# CAPACITOR UNITS: one generated 4.85 um unit, placed one by one. A column's units share a metal4
# strap on their top plates and one on their bottom plates' contact strips, both leaving downwards
# to metal3 buses under the array.
set capcell ""
proc unit {x y} {
    global capcell curcell
    if {$capcell eq ""} {
        set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
        load $curcell
    }
    box values 0 0 0 0
    getcell $capcell child 0 0 parent [g5 $x]um [g5 $y]um
}
set dummies {}
proc dummy {x y} {
    global dummies
    unit $x $y; r metal4 [expr {$x+1.4}] [expr {$y-0.5}] [expr {$x+2.95}] [expr {$y+0.5}]
    lappend dummies [list [g5 $x] [g5 $y]]
}
# dummies' plates joined into one vss ring: metal3 across the gaps between neighbours
proc join_dummies {px py} {
    global dummies
    foreach d $dummies {set at($d) 1}
    foreach d $dummies {
        lassign $d x y
        if {[info exists at([list [g5 [expr {$x+$px}]] $y])]} {r metal3 [expr {$x+3.3}] [expr {$y-2.625}] [expr {$x+$px-3.3}] [expr {$y+2.625}]}
        if {[info exists at([list $x [g5 [expr {$y+$py}]]])]} {r metal3 [expr {$x-3.355}] [expr {$y+2.6}] [expr {$x+3.355}] [expr {$y+$py-2.6}]}
    }
}
# column of n units from y0 upwards at pitch py; buses at ytop and ybot (below the column)
proc capcol {x y0 n py top ytop bot ybot} {
    for {set i 0} {$i < $n} {incr i} {unit $x [expr {$y0 + $i*$py}]}
    set yt [expr {$y0 + ($n-1)*$py}]
    r metal4 [expr {$x-1.0}] $ytop [expr {$x-0.5}] $yt
    v3 [expr {$x-0.75}] $ytop; touch $top $ytop [expr {$x-0.75}]
    if {$bot ne ""} {
        r metal4 [expr {$x+2.855}] $ybot [expr {$x+3.335}] [expr {$yt+2.565}]
        v3 [expr {$x+3.095}] $ybot; touch $bot $ybot [expr {$x+3.095}]
    }
}
# TOP LEVEL
set PX 7.9; set PY 6.45         ;# unit pitch in the ratio arrays (bottom plates of other nets 1.34 um from each MIM)
set EX 6.75; set EY 5.7          ;# unit pitch in C_eq, whose bottom plates are one vss sheet
set range_cols {Rp Rn Rn Rp Fp Fn Rn Rp Rp Rn}
set range_rows 10
set hold_cols {Mp Mn S0p S1p S1n S0n Mn Mp}
set hold_rows 3
set cm_units 6                   ;# C_M, a side
set eq_units 70
set eq_cols 14
array set kind {
    Rp {rangep outn} Rn {rangen outp} Fp {virtualp outn} Fn {virtualn outp}
    Mp {mp heldp} Mn {mn heldn} S0p {held0p bottom0p} S0n {held0n bottom0n}
    S1p {held1p bottom1p} S1n {held1n bottom1n}
    Kp {control outp} Kn {control outn} Qp {refreshtopp refreshp} Qn {refreshtopn refreshn}
}
set YA 118.4
set XE 4.0
set XR [expr {$XE + $EX*($eq_cols-1) + 3.4 + 1.2 + 3.4 + $PX}]
set XH [expr {$XR + $PX*[llength $range_cols]}]
# bus levels under the arrays, one a net
set buslevels {outn - outp rangep rangen virtualp virtualn eqp eqn vlo resistorp resistorn}
set k 0
foreach n $buslevels {if {$n ne "-"} {set lineat($n) [expr {$YA - 4.0 - 0.8*$k}]; set bus($n) $lineat($n)}; incr k}

proc draw_arrays {} {
    global PX PY EX EY range_cols range_rows hold_cols hold_rows cm_units eq_units eq_cols kind YA XE XR XH bus lineat
    # range array and its ring of dummies (none under it: the straps leave there)
    set c 0
    foreach t $range_cols {
        lassign $kind($t) top bot
        capcol [expr {$XR + $PX*$c}] $YA $range_rows $PY $top $bus($top) $bot $bus($bot)
        incr c
    }
    for {set r 0} {$r <= $range_rows} {incr r} {
        dummy [expr {$XR - $PX}] [expr {$YA + $PY*$r}]
        dummy [expr {$XR + $PX*[llength $range_cols]}] [expr {$YA + $PY*$r}]
    }
    for {set c 0} {$c < [llength $range_cols]} {incr c} {dummy [expr {$XR + $PX*$c}] [expr {$YA + $PY*$range_rows}]}
    # hold array: C_M in common centroid, each C_S at the bottom of its own column
    set c 0
    set left(Mp) $cm_units; set left(Mn) $cm_units
    foreach t $hold_cols {
        lassign $kind($t) top bot
        set x [expr {$XH + $PX*($c+1)}]
        if {[string match M* $t]} {set n [expr {min($hold_rows, $left($t))}]; incr left($t) -$n} else {set n 1}
        capcol $x $YA $n $PY $top $lineat($top) $bot $lineat($bot)
        for {set r $n} {$r <= $hold_rows} {incr r} {dummy $x [expr {$YA + $PY*$r}]}
        incr c
    }
    for {set r 0} {$r <= $hold_rows} {incr r} {dummy [expr {$XH + $PX*([llength $hold_cols]+1)}] [expr {$YA + $PY*$r}]}
    # C_eq: columns p n n p ..., units on one vss sheet of metal3
    set rows [expr {int(ceil(2.0*$eq_units/$eq_cols))}]
    set left(p) $eq_units; set left(n) $eq_units
    for {set c 0} {$c < $eq_cols} {incr c} {
        set s [expr {($c % 4 == 0 || $c % 4 == 3) ? "p" : "n"}]
        set n [expr {min($rows, $left($s))}]
        incr left($s) -$n
        capcol [expr {$XE + $EX*$c}] $YA $n $EY eq$s $bus(eq$s) "" ""
    }
    r metal3 [expr {$XE - 3.355}] [expr {$YA - 2.625}] [expr {$XE + $EX*($eq_cols-1) + 3.355}] [expr {$YA + $EY*($rows-1) + 2.625}]
    # the ring of dummies joins the C_eq sheet, so every dummy sits at vss
    join_dummies $PX $PY
    r metal3 [expr {$XE + $EX*($eq_cols-1) + 3.3}] [expr {$YA - 2.625}] [expr {$XR - $PX - 3.3}] [expr {$YA + $PY*$range_rows + 2.625}]
    return [list $rows]
}
set holdlevels {outn - outp heldp mp held0p held1p bottom0p bottom1p sp sn bottom1n bottom0n held1n held0n mn heldn vlo vcm}

# SWITCHES UNDER C_EQ: load gates, range, reset and integrate switches, mirrored p | n
proc draw_left_switches {x y} {
    global lineat
    foreach {n k} {rngd 0 rngb 1 rng 2 rstd 3 intd 4 gateshort 5 gateeq 6} {set lineat($n) [expr {$y - 1.2 - 0.8*$k}]}
    set devs {}
    foreach s {a b c d} {lappend devs [list M16$s nfet_01v8_lvt 10 0.15 1 {outp eqp} rngd]}
    lappend devs {M59 nfet_01v8 1 0.15 1 {eqp vss} rngb}
    foreach s {a b} {lappend devs [list M14$s nfet_01v8 10 0.15 1 {rangep virtualp} rng]}
    lappend devs {M11 nfet_01v8 8 0.15 1 {vlo virtualp} rstd}
    lappend devs {M1 nfet_01v8 10 0.15 1 {resistorp virtualp} intd}
    lappend devs {M62a nfet_01v8 10 0.15 1 {eqp eqn} gateeq}
    lappend devs {M13 nfet_01v8 8 0.15 1 {outp outn} gateshort}
    lappend devs {M62b nfet_01v8 10 0.15 1 {eqn eqp} gateeq}
    lappend devs {M2 nfet_01v8 10 0.15 1 {virtualn resistorn} intd}
    lappend devs {M12 nfet_01v8 8 0.15 1 {virtualn vlo} rstd}
    foreach s {a b} {lappend devs [list M15$s nfet_01v8 10 0.15 1 {virtualn rangen} rng]}
    lappend devs {M61 nfet_01v8 1 0.15 1 {vss eqn} rngb}
    foreach s {a b c d} {lappend devs [list M17$s nfet_01v8_lvt 10 0.15 1 {eqn outn} rngd]}
    return [row n b $x $y vss $devs]
}
# pfet halves of the load gates, and the output short in its own well
proc draw_left_pfets {x y} {
    global lineat
    set lineat(rngb) [expr {$y - 1.2}]
    set lineat(initb) [expr {$y - 1.2}]
    foreach {n k} {outp 0 eqp 1 outn 2 eqn 3} {set lineat($n) [expr {$y + 11.75 + 0.8*$k}]}
    set a [row p b $x $y vdd [list \
        [list M58 pfet_01v8_lvt 10 0.35 8 {eqp outp eqp outp eqp outp eqp outp eqp} rngb] \
        {gap 0.6} \
        [list M60 pfet_01v8_lvt 10 0.35 8 {outn eqn outn eqn outn eqn outn eqn outn} rngb]]]
    set b [row p b [expr {[lindex $a 0] + 2.5}] $y shortmid [list \
        [list M44 pfet_01v8_lvt 10 0.35 8 {outp shortmid outn shortmid outp shortmid outn shortmid outp} initb]]]
    return [list $a $b]
}
# switches under the hold array: track, move, read and reset of C_M and both C_S, mirrored p | n
proc draw_hold_switches {x y} {
    global lineat
    foreach {n k} {gatetrackp 0 gatepark 1 gatetrack0p 2 trk0d 3 rd0d 4 gateread0 5 gatetrack1p 6 trk1d 7 rd1d 8 gateread1 9
                   gatetrackn 10 gatetrack0n 11 gatetrack1n 12} {set lineat($n) [expr {$y - 1.2 - 0.8*$k}]}
    return [row n b $x $y vss {
        {M18 nfet_01v8 6 0.15 1 {outp heldp} gatetrackp}
        {M20 nfet_01v8 4 0.15 1 {heldp vcm} gatepark}
        {M22 nfet_01v8 2 0.15 1 {outp held0p} gatetrack0p}
        {M25 nfet_01v8 2 0.15 1 {held0p vcm} gateread0}
        {M23 nfet_01v8 1 0.15 1 {vlo bottom0p} trk0d}
        {M24 nfet_01v8 1 0.15 1 {bottom0p sp} rd0d}
        {M30 nfet_01v8 2 0.15 1 {outp held1p} gatetrack1p}
        {M33 nfet_01v8 2 0.15 1 {held1p vcm} gateread1}
        {M31 nfet_01v8 1 0.15 1 {vlo bottom1p} trk1d}
        {M32 nfet_01v8 1 0.15 1 {bottom1p sp} rd1d}
        {gap 1.0}
        {M36 nfet_01v8 1 0.15 1 {sn bottom1n} rd1d}
        {M35 nfet_01v8 1 0.15 1 {bottom1n vlo} trk1d}
        {M37 nfet_01v8 2 0.15 1 {vcm held1n} gateread1}
        {M34 nfet_01v8 2 0.15 1 {held1n outn} gatetrack1n}
        {M28 nfet_01v8 1 0.15 1 {sn bottom0n} rd0d}
        {M27 nfet_01v8 1 0.15 1 {bottom0n vlo} trk0d}
        {M29 nfet_01v8 2 0.15 1 {vcm held0n} gateread0}
        {M26 nfet_01v8 2 0.15 1 {held0n outn} gatetrack0n}
        {M21 nfet_01v8 4 0.15 1 {vcm heldn} gatepark}
        {M19 nfet_01v8 6 0.15 1 {heldn outn} gatetrackn}
    }]
}

# CMFB: sense and refresh units beside the hold array, their switches under them
proc draw_cmfb {xc y} {
    global lineat PX PY YA kind
    foreach {n k} {control 3 refreshtopp 4 refreshtopn 5 refreshp 6 refreshn 7 vcm 8 reference 9} {set lineat($n) [expr {$YA - 4.0 - 0.8*$k}]}
    set c 0
    foreach t {Qp Kp Kn Qn} {
        lassign $kind($t) top bot
        capcol [expr {$xc + $PX*$c}] $YA 2 $PY $top $lineat($top) $bot $lineat($bot)
        incr c
    }
    foreach {n k} {gaterefreshp 0 gatecommonp 1 rstb 2 rstd 3 gaterefreshn 4 gatecommonn 5} {set lineat($n) [expr {$y - 1.2 - 0.8*$k}]}
    return [row n b [expr {$xc - 3.0}] $y vss {
        {M3 nfet_01v8 1 0.15 1 {outp refreshp} gaterefreshp}
        {M5 nfet_01v8 1 0.15 1 {refreshp vcm} gatecommonp}
        {M9 nfet_01v8 1 0.15 1 {reference refreshtopp} rstb}
        {M7 nfet_01v8 1 0.15 1 {refreshtopp control} rstd}
        {gap 1.0}
        {M8 nfet_01v8 1 0.15 1 {control refreshtopn} rstd}
        {M10 nfet_01v8 1 0.15 1 {refreshtopn reference} rstb}
        {M6 nfet_01v8 1 0.15 1 {vcm refreshn} gatecommonn}
        {M4 nfet_01v8 1 0.15 1 {refreshn outn} gaterefreshn}
    }]
}
# reset state: NAND of rstd and trkd, its inverter, and the small amplifier that holds the
# outputs at vcm through control while in reset; both rows' gates share one band
proc draw_aux {x y} {
    global lineat
    foreach {n k} {rstd 0 trkd 1 outp 2 outn 3 vcm 4 init 5 auxbias 6 initb 7} {
        set lineat(g:$n) [expr {$y - 1.2 - 0.8*$k}]
    }
    foreach {n k} {auxbias 0 initb 1 init 2 auxtail 3} {set lineat($n) [expr {$y + 7.75 + 0.8*$k}]}
    set a [row p b $x $y vdd {
        {M46 pfet_01v8 6 0.5 1 {auxbias vdd} auxbias}
        {M47 pfet_01v8 0.42 0.15 1 {vdd auxbias} init}
        {M50 pfet_01v8 1.5 0.5 1 {auxtail vdd} auxbias}
        {M38 pfet_01v8 0.42 0.15 1 {initb vdd} rstd}
        {M39 pfet_01v8 0.42 0.15 1 {vdd initb} trkd}
        {M42 pfet_01v8 0.84 0.15 1 {init vdd} initb}
    }]
    set top(auxbias) $lineat(auxbias); set top(initb) $lineat(initb); set top(init) $lineat(init); set top(auxtail) $lineat(auxtail)
    set lineat(auxsense) [expr {$y + 5.75}]; set lineat(control) [expr {$y + 6.55}]
    set b [row p b [expr {[lindex $a 0] + 2.5}] $y auxtail {
        {M51 pfet_01v8_lvt 4 1 4 {auxsense auxtail control auxtail auxsense} {outp vcm vcm outn}}
    }]
    set top(auxsense) $lineat(auxsense); set top(control) $lineat(control)
    set yn [expr {$y - 16.1}]
    foreach n {rstd trkd init initb} {set gp($n) $lineat(g:$n)}
    foreach {n k} {rstd 0 trkd 1 init 2 initb 3 ib 4 auxsense 5} {set lineat(g:$n) [expr {$y - 7.6 - 0.8*$k}]}
    foreach {n k} {net1 0 auxsense 1 control 2 auxbias 3 initb 4 nandmid 5 init 6} {set lineat($n) [expr {$yn - 1.75 - 0.8*$k}]}
    set c [row n t $x $yn vss {
        {M40 nfet_01v8 0.42 0.15 1 {initb nandmid} rstd}
        {M41 nfet_01v8 0.42 0.15 1 {nandmid vss} trkd}
        {M48 nfet_01v8 3.3 2 1 {auxbias net1} ib}
        {M49 nfet_01v8 1 0.15 1 {net1 vss} init}
        {M54 nfet_01v8 1 2 1 {auxsense vss} auxsense}
        {M55 nfet_01v8 1 2 1 {vss control} auxsense}
        {M56 nfet_01v8 0.42 0.15 1 {auxsense vss} initb}
        {M43 nfet_01v8 0.42 0.15 1 {vss init} initb}
    }]
    foreach n {rstd trkd outp outn vcm init auxbias initb ib auxsense} {set gl($n) $lineat(g:$n); unset lineat(g:$n)}
    foreach n {rstd trkd init initb} {set gl(n$n) $gl($n); set gl($n) $gp($n)}
    foreach n {outp outn vcm auxbias} {set gl($n) [expr {$y - 1.2 - 0.8*[lsearch {rstd trkd outp outn vcm init auxbias initb} $n]}]}
    return [list $a $b $c [array get top] [array get gl]]
}

set drvw [draw_driver]
set bootw [draw_bootstrap]
set trkx [draw_track_extend]
edit pg_integrator

# ARRAYS
set k 0
foreach n $holdlevels {if {$n ne "-"} {set lineat($n) [expr {$YA - 4.0 - 0.8*$k}]}; incr k}
set hold_lines [array get lineat]
draw_arrays
set XC [expr {$XH + $PX*10}]

# ROWS
foreach n $buslevels {if {$n ne "-"} {set lineat($n) $bus($n)}}
set yS1 [expr {$YA - 24.55}]
set s1 [draw_left_switches [expr {$XE - 3.0}] $yS1]
array set ls1 [array get lineat]
set yS2 [expr {$yS1 - 21.0}]
set s2 [draw_left_pfets [expr {$XE - 3.0}] $yS2]
array set ls2 [array get lineat]
set yO [expr {$YA - 67.15}]
set ota [draw_ota [expr {$XR - 2.0}] $yO]
array set lota [array get lineat]
set lota(ib) [expr {$yO - 1.2}]
set lota(outn) [expr {$yO + 36.2 + 11.75 + 0.8*8}]; set lota(outp) [expr {$yO + 36.2 + 11.75 + 0.8*9}]
array set lineat $hold_lines
set yH [expr {$YA - 26.15}]
set h [draw_hold_switches [expr {$XH + 6.0}] $yH]
array set lh [array get lineat]
set yK [expr {$YA - 13.95}]
set cm [draw_cmfb $XC $yK]
array set lcm [array get lineat]
set yX [expr {$YA - 30.1}]
set aux [draw_aux [expr {$XC - 3.0}] $yX]
array set laux [array get lineat]

# SUB-BLOCKS: switch drivers and bootstraps along the bottom
set drivers {x26 rng rngd rngb  x1 int intd intb  x2 rst rstd rstb  x3 trk trkd trkb  x4 trackm trklate trklateb
    x9 move moved moveb  x5 trk0 trk0d trk0b  x6 track0 trk0late trk0lateb  x10 rd0 rd0d rd0b
    x11 rd0d rd0late rd0lateb  x7 trk1 trk1d trk1b  x8 track1 trk1late trk1lateb  x12 rd1 rd1d rd1b
    x13 rd1d rd1late rd1lateb}
set boots {x19 rstd outn gateshort  x30 rstd eqn gateeq  x28 rd0late vcm gateread0  x29 rd1late vcm gateread1
    x27 moved vcm gatepark  x20 trklate outp gatetrackp  x22 trk0late outp gatetrack0p
    x24 trk1late outp gatetrack1p  x25 trk1late outn gatetrack1n  x23 trk0late outn gatetrack0n
    x21 trklate outn gatetrackn  x15 rstd outp gaterefreshp  x17 rstb vcm gatecommonp
    x18 rstb vcm gatecommonn  x16 rstd outn gaterefreshn}
# corridor of control lines over the sub-blocks, and one east of the OTA
set k 0
foreach n {rngd rngb rng intd rstd rstb trkd trkb trklate moved trk0d trk0late rd0d rd0late trk1d trk1late rd1d rd1late
           gateshort gatetrackp gatetrackn gatetrack0p gatetrack0n gatetrack1p gatetrack1n gatepark gateread0 gateread1
           gateeq moveb trackm track0 track1 vcm initb outp outn} {
    set c2($n) [expr {18.6 + 0.8*$k}]; incr k
}
set k 0
foreach n {control reference ib vcm outp outn rstd rstb trkd initb gaterefreshp gatecommonp} {set c1($n) [expr {48.2 + 0.8*$k}]; incr k}
proc portstack {x y} {v2 $x $y; v3 $x $y; r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]}
proc riser {n x y0 y1} {vw metal4 $x $y0 $y1 0.4; v3 $x $y1; touch $n $y1 $x}
set i 0
foreach {inst a y yb} $drivers {
    set yd [expr {$i < 7 ? 2.0 : 10.3}]
    set x [expr {3.0 + ($i % 7)*($drvw + 2.6) + ($i < 7 ? 0 : 0.85)}]
    incr i
    box values 0 0 0 0
    getcell pg_switch_driver child 0 0 parent [g5 $x]um [g5 $yd]um
    identify $inst
    set drv($inst) $x
    set outs($inst) [list $y [expr {$x + 3.02}] $yb [expr {$x + 4.72}]]
    # input: a port of the core, or the output of the driver before it
    set xa [expr {$x + 0.25}]; set ya [expr {$yd + 3.85}]
    v2 $xa $ya; r metal3 [expr {$xa-0.25}] [expr {$ya-0.3}] [expr {$xa+0.25}] [expr {$ya+0.3}]
    if {$a in {int rst trk trk0 trk1 move rd0 rd1 rng}} {
        box values [g5 [expr {$xa-0.1}]]um [g5 [expr {$ya-0.1}]]um [g5 [expr {$xa+0.1}]]um [g5 [expr {$ya+0.1}]]um
        label $a c metal3; port make
    }
    if {[info exists c2($a)]} {v3 $xa $ya; riser $a $xa $ya $c2($a)}
    foreach {n xo} $outs($inst) {
        if {![info exists c2($n)]} continue
        portstack $xo [expr {$yd + 5.0}]; riser $n $xo [expr {$yd + 5.0}] $c2($n)
    }
}
# bootstrap at bx yb, its on, g and a stubs out to their via columns
proc bootstrap {inst bx yb} {
    box values 0 0 0 0
    getcell pg_bootstrap child 0 0 parent [g5 $bx]um [g5 $yb]um
    identify $inst
    # on, from the left gap
    v2 [expr {$bx+0.25}] [expr {$yb+3.85}]; hw metal3 [expr {$yb+3.85}] [expr {$bx+0.25}] [expr {$bx-0.4}] 0.4
    v3 [expr {$bx-0.4}] [expr {$yb+3.85}]
    # g, from the pull-down's drain line
    v2 [expr {$bx+8.12}] [expr {$yb+1.3}]; hw metal3 [expr {$yb+1.3}] [expr {$bx+8.12}] [expr {$bx-1.2}] 0.4
    v3 [expr {$bx-1.2}] [expr {$yb+1.3}]
    # a: the switched node, beside the first capacitor unit
    hw metal3 [expr {$yb+2.1}] [expr {$bx+9.38}] [expr {$bx+1.4}] 0.4
    v3 [expr {$bx+1.4}] [expr {$yb+2.1}]
}
set yb 1.5
set xdend [expr {3.0 + 7*($drvw + 2.6) + 1.3}]
set bx [expr {$xdend + 1.5}]
# the read and park bootstraps sit beside the hold switches at these x, and their sites stay free
set besidehold {x29 194.5  x28 218.5  x27 234.6}
set holdgates {}
foreach {inst on a g} $boots {
    if {[dict exists $besidehold $inst]} {
        set holdnets($inst) [list $on $a $g]
        lappend holdgates $g
    } else {
        bootstrap $inst $bx $yb
        set boot($inst) $bx
        riser $on [expr {$bx-0.4}] [expr {$yb+3.85}] $c2($on)
        set gat($inst) [list $g [expr {$bx-1.2}] [expr {$yb+1.3}]]
        set aat($inst) [list $a [expr {$bx+1.4}] [expr {$yb+2.1}]]
    }
    set bx [expr {$bx + $bootw + 1.8}]
}
# RESISTORS: both in one generated pair, inside one guard ring
set rc [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 20.5 nx 2 guard 1]
load pg_integrator
box values 0 0 0 0
getcell $rc child 0 0 parent 102um 86um
foreach {n xo} {resistorp -0.945 resistorn 0.945} {
    set xp [expr {102 + $xo}]
    v1 $xp 97.5; vw metal2 $xp 97.5 $bus($n) 0.28; v2 $xp $bus($n); touch $n $bus($n) $xp
}
foreach {n xo} {ip -0.945 in 0.945} {
    box values [g5 [expr {102 + $xo - 0.2}]]um 74.5um [g5 [expr {102 + $xo + 0.2}]]um 74.9um
    label $n c metal1; port make
}

# ROUTES between the blocks
proc vias {n x args} {foreach y $args {v3 $x $y; touch $n $y $x}}
proc run {n x y0 y1 args} {
    set ys [concat $y0 $y1 $args]
    vw metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4; vias $n $x {*}$ys
}
# bootstraps: gate to the corridor (or straight up to the CMFB switches), switched node
foreach inst [array names gat] {
    lassign $gat($inst) g x y
    if {[info exists c2($g)]} {riser $g $x $y $c2($g)} else {set gfar($g) [list $x $y]}
    lassign $aat($inst) a x y
    if {$a eq "eqn"} {riser eqn $x $y $bus(eqn)} elseif {$x > 230} {riser $a $x $y $c1($a)} else {riser $a $x $y $c2($a)}
}
foreach {g yl} [list gatecommonn $lcm(gatecommonn) gaterefreshn $lcm(gaterefreshn)] {lassign $gfar($g) x y; riser $g $x $y $yl}
foreach g {gaterefreshp gatecommonp} {lassign $gfar($g) x y; riser $g $x $y $c1($g)}
# west: the corridor up to the switches under C_eq
set k 0
foreach n {rngd rngb rng rstd intd gateshort gateeq} {run $n [expr {24.6 + 0.8*$k}] $c2($n) $ls1($n); incr k}
run rngb 16.0 $c2(rngb) $ls2(rngb)
run initb 22.4 $c2(initb) $ls2(initb)
set k 0
foreach n {outp outn eqp eqn} {run $n [expr {31.2 + 0.8*$k}] $ls2($n) $bus($n); incr k}
# OTA to the array buses and the east corridor
run virtualp [expr {$XR + 24.0}] $lota(virtualp) $bus(virtualp)
run virtualn [expr {$XR + 25.0}] $lota(virtualn) $bus(virtualn)
run outn [expr {$XR + 0.35}] $lota(outn) $bus(outn)
run outp [expr {$XR + 1.35}] $lota(outp) $bus(outp)
run vlo [expr {$XR + 56.85}] $lota(vlo) $bus(vlo)
run ib 172.6 $lota(ib) $c1(ib)
run reference 173.4 $c1(reference) $lota(reference)
run control 174.2 $c1(control) $lota(control)
# the gap east of the OTA: one column a net
# the gaps east of the OTA and inside the hold switches: one column a net
set slots {}
for {set k 0} {$k < 16} {incr k} {lappend slots [expr {176.4 + 0.75*$k}]}
for {set k 0} {$k < 8} {incr k} {lappend slots [expr {209.0 + 0.75*$k}]}
set k 0
foreach {n y0 y1 extra} [list \
    outp $c2(outp) $lota(outp) $c1(outp)  outn $c2(outn) $lota(outn) $c1(outn) \
    initb $c2(initb) $c1(initb) {}  rstd $c2(rstd) $c1(rstd) {}  rstb $c2(rstb) $c1(rstb) {}  trkd $c2(trkd) $c1(trkd) {} \
    vcm $c2(vcm) $lh(vcm) $c1(vcm)  vlo $lh(vlo) $bus(vlo) {} \
    gatetrackp $c2(gatetrackp) $lh(gatetrackp) {}  gatetrackn $c2(gatetrackn) $lh(gatetrackn) {} \
    gatetrack0p $c2(gatetrack0p) $lh(gatetrack0p) {}  gatetrack0n $c2(gatetrack0n) $lh(gatetrack0n) {} \
    gatetrack1p $c2(gatetrack1p) $lh(gatetrack1p) {}  gatetrack1n $c2(gatetrack1n) $lh(gatetrack1n) {} \
    gatepark $c2(gatepark) $lh(gatepark) {}  gateread0 $c2(gateread0) $lh(gateread0) {} \
    gateread1 $c2(gateread1) $lh(gateread1) {}  trk0d $c2(trk0d) $lh(trk0d) {}  rd0d $c2(rd0d) $lh(rd0d) {} \
    trk1d $c2(trk1d) $lh(trk1d) {}  rd1d $c2(rd1d) $lh(rd1d) {}] {
    if {$n ni $holdgates} {run $n [lindex $slots $k] $y0 $y1 {*}$extra}
    incr k
}
# track extension cells between the resistors and the OTA, on the vss line, their ports down to the corridor
lassign $trkx tw tybot tports
set yr [expr {$yO + 8.96}]
set k 0
foreach {inst set track enable ext} {x31 moved trkd moveb trackm  x32 rd0d trk0d rstd track0  x33 rd1d trk1d rstd track1} {
    set tx [lindex {33.25 54.75 73.85} $k]; incr k
    box values 0 0 0 0
    getcell pg_track_extend child 0 0 parent [g5 $tx]um [g5 $yr]um
    identify $inst
    foreach {port n} [list set $set track $track enable $enable ext $ext] {
        set xp [expr {$tx + [dict get $tports $port]}]
        vw metal4 $xp $c2($n) [expr {$yr + $tybot}] 0.4; v3 $xp $c2($n); touch $n $c2($n) $xp
    }
    r metal1 [expr {$tx - 0.5}] [expr {$yr + 15.68}] [expr {$tx + $tw + 0.5}] [expr {$yr + 16.16}]
}
r metal1 33.0 [expr {$yr + 15.68}] 92.0 [expr {$yr + 16.16}]
# READ AND PARK BOOTSTRAPS on the vss rail right of the hold switches. Their gate lines are
# short risers onto the gate band, since wiring on a bootstrapped gate divides its boost.
set by [expr {$yO + 8.72}]
set yvh [expr {$by + 15.6}]
dict for {inst bx} $besidehold {
    lassign $holdnets($inst) on a g
    bootstrap $inst $bx $by
    riser $on [expr {$bx-0.4}] [expr {$by+3.85}] $c2($on)
    riser $g [expr {$bx-1.2}] [expr {$by+1.3}] $lh($g)
    riser $a [expr {$bx+1.4}] [expr {$by+2.1}] $c1($a)
    v1 [expr {$bx+1.0}] [expr {$by+7.44}]; vw metal2 [expr {$bx+1.0}] [expr {$by+7.44}] $yvh 0.28
    v2 [expr {$bx+1.0}] $yvh; touch vdd $yvh [expr {$bx+1.0}]
}
# their vdd line, to the reset amplifier's vdd column
v3 258.1 $yvh; touch vdd $yvh 258.1
# east: corridor up to the CMFB switches and the reset amplifier, beyond the bootstraps
array set ga [lindex $aux 4]; array set ta [lindex $aux 3]
set k 0
foreach {n ys} [list rstd [list $lcm(rstd) $ga(rstd) $ga(nrstd)]  rstb [list $lcm(rstb)] \
    control [list $lcm(control) $ta(control) $laux(control)]  reference [list $lcm(reference)] \
    ib [list $ga(ib)]  vcm [list $lcm(vcm) $ga(vcm)]  outp [list $ga(outp)]  outn [list $ga(outn)] \
    trkd [list $ga(trkd) $ga(ntrkd)]  initb [list $ga(initb) $ga(ninitb) $ta(initb) $laux(initb)] \
    gaterefreshp [list $lcm(gaterefreshp)]  gatecommonp [list $lcm(gatecommonp)]] {
    run $n [expr {302.0 + 0.8*$k}] $c1($n) {*}$ys; incr k
}
# reset amplifier's own lines
run init 260.5 $laux(init) $ga(init) $ga(ninit) $ta(init)
run auxbias 259.7 $laux(auxbias) $ga(auxbias) $ta(auxbias)
run auxsense 258.9 $laux(auxsense) $ga(auxsense) $ta(auxsense)
set yt [expr {$yX + 4.96}]
vw metal4 273.9 $ta(auxtail) $yt 0.4
v3 273.9 $ta(auxtail); touch auxtail $ta(auxtail) 273.9
v3 273.9 $yt; v2 273.9 $yt; v1 273.9 $yt
r metal3 273.65 [expr {$yt-0.25}] 274.15 [expr {$yt+0.25}]
r metal1 273.6 [expr {$yt-0.24}] 274.6 [expr {$yt+0.24}]

# C_eq's vss sheet to the rail of the switches under it
r metal3 -0.6 [expr {$YA - 2.625}] 0.7 [expr {$YA - 1.6}]
r metal1 -0.6 [expr {$yS1 + 10.97}] 1.2 [expr {$yS1 + 11.45}]
set yr [expr {$yS1 + 11.21}]
v1 -0.2 $yr; v2 -0.2 $yr; v3 -0.2 $yr; r metal3 -0.45 [expr {$yr-0.25}] 0.05 [expr {$yr+0.25}]
vw metal4 -0.2 $yr [expr {$YA - 2.1}] 0.4; v3 -0.2 [expr {$YA - 2.1}]

# SUPPLIES: vss on the rail under the sub-blocks, up to every row's rail; vdd on one metal3 line over them
proc vssup {x y0 y1 {x1 ""}} {
    foreach y [list $y0 $y1] {v1 $x $y; v2 $x $y; v3 $x $y; r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]}
    vw metal4 $x $y0 $y1 0.4
    if {$x1 ne ""} {r metal1 [expr {min($x,$x1)-0.3}] [expr {$y1-0.24}] [expr {max($x,$x1)+0.3}] [expr {$y1+0.24}]}
}
r metal1 [expr {$xdend}] 1.5 300 1.98
r metal1 -0.6 1.5 3.2 2.48
vssup -0.2 1.74 [expr {$yS1 + 11.21}]
set yr [expr {$yO + 8.96}]
r metal1 171.0 [expr {$yr-0.24}] 262.0 [expr {$yr+0.24}]
r metal1 -0.2 [expr {$yr-0.24}] 106.0 [expr {$yr+0.24}]
v1 -0.2 $yr; v2 -0.2 $yr; v3 -0.2 $yr; r metal3 -0.45 [expr {$yr-0.25}] 0.05 [expr {$yr+0.25}]
vssup 191.4 $yr [expr {$yH + 6.96}] 192.6
vssup 261.75 $yr [expr {$yX - 16.1 - 0.96}] 262.6
vssup 261.75 [expr {$yX - 16.1 - 0.96}] [expr {$yK + 1.96}] 262.6

r metal1 -0.6 2.0 [expr {$xdend - 1.2}] 2.48
r metal1 3.0 9.2 [expr {$xdend - 1.2}] 9.68
r metal1 -0.6 10.3 0.5 10.78; r metal1 1.6 10.3 [expr {$xdend}] 10.78
r metal1 -0.6 10.3 -0.1 10.78
v1 0.2 10.54; v2 0.2 10.54; v1 2.0 10.54; v2 2.0 10.54; hw metal3 10.54 0.2 2.0 0.4
r metal1 4.3 17.5 [expr {$xdend}] 17.98
r metal1 -0.6 2.0 -0.1 10.78
r metal1 [expr {$xdend - 2.7}] 1.5 [expr {$xdend + 1.6}] 2.48
set yv 17.74
foreach inst [array names boot] {
    set b $boot($inst)
    v1 [expr {$b + 1.0}] 8.94; vw metal2 [expr {$b + 1.0}] 8.94 $yv 0.28; v2 [expr {$b + 1.0}] $yv; touch vdd $yv [expr {$b + 1.0}]
}
r metal1 0.8 9.2 3.2 9.68; r metal1 0.8 17.5 4.4 17.98
v1 1.1 9.44; vw metal2 1.1 9.44 $yv 0.28; v2 1.1 $yv; v1 1.1 $yv; touch vdd $yv 1.1
proc vddrail {x y x1} {r metal1 [expr {min($x,$x1)-0.3}] [expr {$y-0.24}] [expr {max($x,$x1)+0.3}] [expr {$y+0.24}]; v1 $x $y; v2 $x $y; v3 $x $y
    r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]}
foreach {x yr x1} [list 148.0 [expr {$yO + 36.2 + 10.96}] 146.5  0.6 [expr {$yS2 + 10.96}] 1.0  258.1 [expr {$yX + 6.96}] 262.4  52.9 [expr {$yO + 8.96 + 15.92}] 54.0] {
    vddrail $x $yr $x1; vw metal4 $x $yv $yr 0.4; v3 $x $yv; touch vdd $yv $x
}

drawlines
# PORTS AND NAMED INNER NETS, on their metal3 lines
proc labelnet {n y {as ""}} {
    global span
    set k $n@[g5 $y]
    if {![info exists span($k)]} {error "no line $k"}
    set x [tcl::mathfunc::min {*}$span($k)]
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    if {$as eq ""} {label $n c metal3; port make} else {label $as c metal3}
}
foreach n {outp outn vlo} {labelnet $n $bus($n)}
foreach n {mp mn sp sn} {labelnet $n $lh($n)}
labelnet ib $c1(ib); labelnet vcm $c1(vcm); labelnet vdd $yv
box values 3.4um 2.14um 3.6um 2.34um; label vss c metal1; port make
labelnet control $c1(control) control
labelnet reference $c1(reference) reference
labelnet tail $lota(tail) x14_tail
labelnet foldp $lota(foldp) x14_foldp
labelnet foldn $lota(foldn) x14_foldn
select top cell
foreach p {oM22.0 oM22.1 oM25.0 oM25.1 oM26.0 oM26.1 oM21.2} {puts "P $p [lmap v $pin($p) {format %.2f $v}]"}
lassign [box values] bx0 by0 bx1 by1
puts "pg_integrator: [format %.1f [expr {($bx1-$bx0)*0.005}]] um by [format %.1f [expr {($by1-$by0)*0.005}]] um"
writeall force
gds write pg_integrator.gds
quit -noprompt
