# pg_integrator, drawn: one path's integrator in Magic, from the kit's own device generators.
# Run by `make layout` from build/layout; writes pg_integrator.mag, its device cells and pg_integrator.gds.
#
# Floorplan, top to bottom: the upper half of the capacitor array (feedback, range, C_eq, C_M, C_S0,
# C_S1 and the CMFB units in common centroid, in a ring of dummies), a band with the switch row, three
# rows of bootstraps and the OTA (pfets, nfets), the lower half of the array, the switch drivers and
# reset logic (pfets, nfets), then the input resistors.
# Every row has a gate channel above it and a source/drain channel below it: one horizontal metal2
# track a net, reached by a metal1 stub from each pin (metal3 from each capacitor plate). A net in more
# than one channel is joined by one vertical metal3 bus: ports at the left edge, the others beside
# their pins. In every channel the differential pairs take the outermost tracks, p beside n between
# grounded metal2 shields, so no control stub crosses a pair and each side of a pair sees the same
# neighbours: vss, its own partner, vss. The buses of a pair do the same in metal3: one unit of
# shield, p, shield, n, shield, so that no control bus runs beside one side of a pair only.

set um_per_unit 0.005            ;# magscale 1 2
set pitch_track 0.7              ;# metal2 track pitch in a channel: 0.28 wide, 0.42 apart
set pitch_bus 2.0                ;# metal3 port bus pitch: 0.4 wide, 1.6 apart
set bus_clear 3.0                ;# one bus from another, for little coupling
set pitch_pair 2.0               ;# lines of a pair's bus unit: 0.4 wide, 1.6 apart
set shield_clear 1.0             ;# a grounded shield line from any other bus
set cap_w 4.85                   ;# the one capacitor unit of the core
set cap_px 8.0                   ;# capacitor column pitch: 6.71 um bottom plate, 1.29 um apart

proc g {v} {return [expr {round($v * 200.0) / 200.0}]}
proc u {v} {return [format %.3fum [g $v]]}
proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# ---------------------------------------------------------------- device cells from the generators
# A MOS cell is nf fingers with a tap ring whose left side carries metal1 (the bulk pin); the gate
# contacts are on top only, so each source/drain strip leaves downwards and each gate upwards.
array set geo {}
proc mos_cell {type w l nf} {
    global geo
    set key "$type/$w/$l/$nf"
    if {[info exists geo($key)]} {return $key}
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 1 \
               botc 0 topc 1 viagl 100 viagr 0 viagt 0 viagb 0 full_metal 1]
    set geo($key) [list cell $c kind mos]
    return $key
}
proc res_cell {l} {
    global geo
    set key "res/$l"
    if {[info exists geo($key)]} {return $key}
    set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $l guard 1]
    set geo($key) [list cell $c kind res]
    return $key
}
proc cap_cell {} {
    global geo cap_w
    set key cap
    if {[info exists geo($key)]} {return $key}
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_w]
    set geo($key) [list cell $c kind cap]
    return $key
}

# Metal1 (or, for the capacitor, metal3 and metal4) pieces of a generated cell, read back from its .mag
proc read_rects {file} {
    global um_per_unit
    set f [open $file]
    set layer ""
    set rects {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer [expr {$a*$um_per_unit}] [expr {$b*$um_per_unit}] \
                               [expr {$c*$um_per_unit}] [expr {$d*$um_per_unit}]]
        }
    }
    close $f
    return $rects
}
# Join touching rectangles of one layer into pieces, and return each piece's bounding box
proc pieces {rects layer} {
    set rs {}
    foreach r $rects {if {[lindex $r 0] eq $layer} {lappend rs [lrange $r 1 4]}}
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} {set p($i) $i}
    proc find {i} {upvar p p; while {$p($i) != $i} {set i $p($i)}; return $i}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] a0 b0 a1 b1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] c0 d0 c1 d1
            if {$a0 <= $c1 && $c0 <= $a1 && $b0 <= $d1 && $d0 <= $b1} {
                set ri [find $i]; set rj [find $j]
                if {$ri != $rj} {set p($ri) $rj}
            }
        }
    }
    array set bb {}
    for {set i 0} {$i < $n} {incr i} {
        set r [find $i]
        lassign [lindex $rs $i] a0 b0 a1 b1
        if {![info exists bb($r)]} {set bb($r) [list $a0 $b0 $a1 $b1]; continue}
        lassign $bb($r) c0 d0 c1 d1
        set bb($r) [list [expr {min($a0,$c0)}] [expr {min($b0,$d0)}] [expr {max($a1,$c1)}] [expr {max($b1,$d1)}]]
    }
    set out {}
    foreach k [array names bb] {lappend out $bb($k)}
    return [lsort -real -index 0 $out]
}
# Pins of each cell: {name x0 x1 yedge direction}, in the cell's own coordinates
proc learn_cells {} {
    global geo
    foreach key [array names geo] {
        set c [dict get $geo($key) cell]
        set rects [read_rects $c.mag]
        set xs {}; set ys {}
        foreach r $rects {
            if {[lindex $r 0] in {checkpaint properties}} continue
            lappend xs [lindex $r 1] [lindex $r 3]; lappend ys [lindex $r 2] [lindex $r 4]
        }
        set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                      [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        set kind [dict get $geo($key) kind]
        set pins {}
        if {$kind eq "mos"} {
            set m1 [pieces $rects metal1]
            set bulk [lindex $m1 0]
            set rest [lrange $m1 1 end]
            set ytop -1e9
            foreach p $rest {set ytop [expr {max($ytop, [lindex $p 3])}]}
            set strips {}; set gates {}
            foreach p $rest {
                if {abs([lindex $p 3] - $ytop) < 1e-6} {lappend gates $p} else {lappend strips $p}
            }
            set nf [lindex [split $key /] 3]
            if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
                error "$key: [llength $strips] strips and [llength $gates] gates read back from $c"
            }
            foreach p $strips {lappend pins [list s [lindex $p 0] [lindex $p 2] [lindex $p 1] dn]}
            foreach p $gates {lappend pins [list g [lindex $p 0] [lindex $p 2] [lindex $p 3] up]}
            lappend pins [list b [lindex $bulk 0] [lindex $bulk 2] [lindex $bulk 1] dn]
        } elseif {$kind eq "res"} {
            set m1 [lsort -real -index 1 [pieces $rects metal1]]
            lassign [lindex $m1 1] a0 b0 a1 b1
            lappend pins [list p $a0 $a1 $b1 up]
            lassign [lindex $m1 0] a0 b0 a1 b1
            lappend pins [list p $a0 $a1 $b0 dn]
        } else {
            # capacitor: metal3 bottom plate; the top plate (metal4) leaves by a metal4 stub and a
            # via3 1.34 um clear of the MIM (capm.11), then by metal3 like the bottom plate
            set m3 [lindex [pieces $rects metal3] 0]
            lassign $m3 a0 b0 a1 b1
            lappend pins [list top -2.01 -1.59 [expr {$b0 - 1.18}] dn]
            lappend pins [list bot 2.0 2.42 $b0 dn]
            dict set geo($key) pinsup [list [list top -2.01 -1.59 [expr {$b1 + 1.18}] up] \
                                           [list bot 2.0 2.42 $b1 up]]
            dict set geo($key) plate $m3
        }
        dict set geo($key) bbox $bbox
        dict set geo($key) pins $pins
    }
}

# ---------------------------------------------------------------- the netlist, block by block
# A row entry: {mos TYPE W L {strip nets, left to right} {gate nets} BULK} (W is one finger's width),
# {res L top bottom}, {cap TOP BOTTOM} or {gap UM}.
set rows {}

# Switch driver: input inverter, then the driving inverter and its complement, sharing the supply strip.
proc driver_n {a y yb} {return [list \
    [list mos nfet_01v8 0.42 0.15 [list first_$y vss] [list $a] vss] \
    [list mos nfet_01v8 1 0.15 [list $y vss $yb] [list first_$y $y] vss]]}
proc driver_p {a y yb} {return [list \
    [list mos pfet_01v8 0.84 0.15 [list first_$y vdd] [list $a] vdd] \
    [list mos pfet_01v8 2 0.15 [list $y vdd $yb] [list first_$y $y] vdd]]}

# Bootstrap (on a g): its nets carry the instance's name. The four nfets that share the bottom plate,
# vss and the pull-down are one generator cell; the two pfets on the capacitor's top plate share a well.
proc boot_n {k on a g} {return [list \
    [list mos nfet_01v8 0.42 0.15 [list off$k vss] [list $on] vss] \
    [list mos nfet_01v8 1 0.15 [list gatepass$k bottom$k vss pulldown$k $g] [list $on off$k off$k vdd] vss] \
    [list mos nfet_01v8 2 0.15 [list bottom$k $a] [list $g] vss]]}
proc boot_p {k on a g} {return [list \
    [list mos pfet_01v8 1 0.15 [list vdd top$k] [list $g] top$k] \
    [list mos pfet_01v8 2 0.15 [list $g top$k] [list gatepass$k] top$k] \
    [list mos pfet_01v8 0.84 0.15 [list off$k vdd] [list $on] vdd] \
    [list mos pfet_01v8 0.5 0.15 [list gatepass$k vdd] [list $on] vdd]]}
proc boot_c {k} {return [list [list cap top$k bottom$k] [list cap top$k bottom$k]]}
proc boot {k on a g} {return [concat [boot_c $k] [list [list tag b$k]] [boot_p $k $on $a $g] [boot_n $k $on $a $g]]}

set boots {
    20 trklate outp gatetrackp  21 trklate outn gatetrackn  22 trk0late outp gatetrack0p
    23 trk0late outn gatetrack0n 24 trk1late outp gatetrack1p 25 trk1late outn gatetrack1n
    15 rstd outp gaterefreshp   16 rstd outn gaterefreshn   17 rstb vcm gatecommonp
    18 rstb vcm gatecommonn     19 rstd outn gateshort
}
set drivers {
    int intd intb  rst rstd rstb  trk trkd trkb  trkd trklate trklateb  trk0 trk0d trk0b
    trk0d trk0late trk0lateb  trk1 trk1d trk1b  trk1d trk1late trk1lateb  move moved moveb
    rd0 rd0d rd0b  rd0d rd0late rd0lateb  rd1 rd1d rd1b  rd1d rd1late rd1lateb  rng rngd rngb
}

# three rows of bootstraps, each beside its two capacitor units: the track switches' first
set bootrows {{} {} {}}
set i 0
foreach {k on a gg} $boots {
    set r [expr {$i < 4 ? 0 : ($i < 7 ? 1 : 2)}]
    lset bootrows $r [concat [lindex $bootrows $r] [boot $k $on $a $gg] [list [list gap 1.0]]]
    incr i
}
set drvp {}; set drvn {}
foreach {a y yb} $drivers {
    lappend drvp {*}[driver_p $a $y $yb]
    lappend drvn {*}[driver_n $a $y $yb]
}

# Integrator switches, each differential pair in one generator cell, mirror-symmetric about its middle
# strip, so that sp and sn (and every p/n pair) meet the same gate overlap and the same neighbours.
# {at bK} moves a switch over bootstrap K in the rows below, so that its gate line is short.
set switches {
    {at b20}
    {mos nfet_01v8 3 0.15 {outp heldp outp} {gatetrackp gatetrackp} vss}
    {mos nfet_01v8 2 0.15 {heldp vlo heldn vlo heldp} {moved moved moved moved} vss}
    {at b21}
    {mos nfet_01v8 3 0.15 {outn heldn outn} {gatetrackn gatetrackn} vss}
    {mos nfet_01v8 1 0.15 {outp refreshp vcm refreshn outn} {gaterefreshp gatecommonp gatecommonn gaterefreshn} vss}
    {mos nfet_01v8 1 0.15 {refreshtopp control refreshtopn reference refreshtopp} {rstd rstd rstb rstb} vss}
    {at b22}
    {mos nfet_01v8 2 0.15 {held0p outp} {gatetrack0p} vss}
    {mos nfet_01v8 1 0.15 {sp bottom0p vlo bottom0n sn} {rd0d trk0d trk0d rd0d} vss}
    {mos nfet_01v8 2 0.15 {held0p vlo held0n} {rd0late rd0late} vss}
    {at b23}
    {mos nfet_01v8 2 0.15 {held0n outn} {gatetrack0n} vss}
    {mos nfet_01v8 4 0.15 {virtualp vlo virtualn vlo virtualp} {rstd rstd rstd rstd} vss}
    {mos nfet_01v8 4 0.15 {outp outn outp} {gateshort gateshort} vss}
    {at b24}
    {mos nfet_01v8 2 0.15 {held1p outp} {gatetrack1p} vss}
    {mos nfet_01v8 1 0.15 {sp bottom1p vlo bottom1n sn} {rd1d trk1d trk1d rd1d} vss}
    {mos nfet_01v8 2 0.15 {held1p vlo held1n} {rd1late rd1late} vss}
    {at b25}
    {mos nfet_01v8 2 0.15 {held1n outn} {gatetrack1n} vss}
    {mos nfet_01v8 5 0.15 {virtualp rangep virtualp rangep virtualp} {rng rng rng rng} vss}
    {mos nfet_01v8 5 0.15 {virtualn rangen virtualn rangen virtualn} {rng rng rng rng} vss}
    {at b15}
    {mos nfet_01v8_lvt 10 0.15 {eqp outp eqp outp eqp} {rngd rngd rngd rngd} vss}
    {mos nfet_01v8_lvt 10 0.15 {eqn outn eqn outn eqn} {rngd rngd rngd rngd} vss}
    {mos nfet_01v8 1 0.15 {eqp vss eqn} {rngb rngb} vss}
    {mos nfet_01v8 5 0.15 {virtualp resistorp virtualp} {intd intd} vss}
    {mos nfet_01v8 5 0.15 {virtualn resistorn virtualn} {intd intd} vss}
}
set inputs {
    {res 20.5 ip resistorp}
    {res 20.5 in resistorn}
}

# ---------------------------------------------------------------- OTA and reset (follows their schematics)
# Reset state: NAND of rstd and trkd and its inverter (init), the output short (two lvt pfets with
# their well at the middle node, interleaved finger by finger, in the switch row), and the small
# common-mode amplifier that holds the outputs at vcm through the CMFB control node while in reset.
set resetn {
    {mos nfet_01v8 0.42 0.15 {initb nandmid vss} {rstd trkd} vss}
    {mos nfet_01v8 0.42 0.15 {init vss} {initb} vss}
    {mos nfet_01v8 1 0.15 {net1 vss} {init} vss}
}
set resetp {
    {mos pfet_01v8 0.42 0.15 {initb vdd initb} {rstd trkd} vdd}
    {mos pfet_01v8 0.84 0.15 {init vdd} {initb} vdd}
    {mos pfet_01v8 0.42 0.15 {auxbias vdd} {init} vdd}
}
# pfet half of C_eq's transmission gates (W=80 a side, L=0.35 as in the output short), in the switch row;
# with the lvt nfets (W=40, at b15) about 180 ohm at vcm at ss_cold and 1.62 V
set loadgate {
    {mos pfet_01v8_lvt 10 0.35 {eqp outp eqp outp eqp outp eqp outp eqp} {rngb rngb rngb rngb rngb rngb rngb rngb} vdd}
    {mos pfet_01v8_lvt 10 0.35 {eqn outn eqn outn eqn outn eqn outn eqn} {rngb rngb rngb rngb rngb rngb rngb rngb} vdd}
}
set resetshort {
    {mos pfet_01v8_lvt 10 0.35 {outp shortmid outn shortmid outp shortmid outn shortmid outp}
        {initb initb initb initb initb initb initb initb} shortmid}
}
set auxp {
    {mos pfet_01v8 6 0.5 {auxbias vdd} {auxbias} vdd}
    {mos pfet_01v8 1.5 0.5 {auxtail vdd} {auxbias} vdd}
    {gap 1.4}
    {mos pfet_01v8_lvt 4 1 {auxsense auxtail control auxtail auxsense} {outp vcm vcm outn} auxtail}
}
set auxn {
    {mos nfet_01v8 3.3 2 {auxbias net1} {ib} vss}
    {mos nfet_01v8 1 2 {auxsense vss control} {auxsense auxsense} vss}
    {mos nfet_01v8 0.42 0.15 {auxsense vss} {initb} vss}
}
# pg_ota: folded cascode. Pairs interleaved finger by finger (A B B A), so each side has the same
# centroid; the input pair sits in its own well tied to the tail.
proc repeat {n list} {set out {}; for {set i 0} {$i < $n} {incr i} {lappend out {*}$list}; return $out}
set otap [list \
    {mos pfet_01v8 6 0.5 {biasp vdd cascoden} {biasp biasp} vdd} \
    {mos pfet_01v8 1 0.5 {cascodep vdd} {cascodep} vdd} \
    [list mos pfet_01v8 10 0.5 [concat [repeat 9 {tail vdd}] tail] [repeat 18 biasp] vdd] \
    {mos pfet_01v8 9 0.5 {replicatail vdd replicatail} {biasp biasp} vdd} \
    {mos pfet_01v8 10 0.5 {sourcen vdd sourcep vdd sourcen vdd sourcep} {control control control control control control} vdd} \
    {mos pfet_01v8 7.5 0.25 {outn sourcen outn} {cascodep cascodep} vdd} \
    {mos pfet_01v8 7.5 0.25 {outp sourcep outp} {cascodep cascodep} vdd} \
    {mos pfet_01v8 3 0.25 {reference replicasource} {cascodep} vdd} \
    {mos pfet_01v8 6 0.5 {replicasource vdd} {reference} vdd} \
    {gap 1.4} \
    [list mos pfet_01v8_lvt 10 0.35 [concat [repeat 20 {foldn tail foldp tail}] foldn] \
         [repeat 20 {virtualp virtualn virtualn virtualp}] tail] \
    {gap 1.4} \
    {mos pfet_01v8_lvt 10 0.35 {replicafold replicatail replicafold replicatail replicafold replicatail replicafold replicatail replicafold} {vlo vlo vlo vlo vlo vlo vlo vlo} replicatail} \
    {gap 1.4} \
    {*}$auxp]
set otan [list \
    {mos nfet_01v8 3.3 2 {ib vss biasp} {ib ib} vss} \
    {mos nfet_01v8 3.3 2 {cascodep vss} {ib} vss} \
    [list mos nfet_01v8 8 2 [concat [repeat 4 {foldn vss foldp vss}] foldn] [repeat 16 ib] vss] \
    {mos nfet_01v8 6.4 2 {replicafold vss replicafold} {ib ib} vss} \
    {mos nfet_01v8 1 3 {cascoden vss} {cascoden} vss} \
    {mos nfet_01v8 5 0.25 {outn foldn outn} {cascoden cascoden} vss} \
    {mos nfet_01v8 5 0.25 {outp foldp outp} {cascoden cascoden} vss} \
    {mos nfet_01v8 2 0.25 {reference replicafold} {cascoden} vss} \
    {*}$auxn]

# ---------------------------------------------------------------- the capacitor array
# 20 rows of 16 units inside a ring of dummies. Row i holds its p units in one half and their n mirror
# images in the other, p on the left in even rows and on the right in odd rows, so every array's p and
# n sides share one centroid in x; every array's rows are symmetric about the middle, so all arrays
# share the array's centre in y. Outermost: C_eq (96 per side); then the range array (32); then a row
# pair of range (4) and feedback (4); the middle pair holds C_eq 1, C_f 1, CMFB 2, C_M 3 and one C_S.
proc half {kind n} {
    # {top bottom} of one unit of an array, side p or n
    set t [dict create \
        load  {{eqp vss} {eqn vss}} \
        range {{rangep outn} {rangen outp}} \
        cf    {{virtualp outn} {virtualn outp}} \
        ctl   {{control outp} {control outn}} \
        ref   {{refreshtopp refreshp} {refreshtopn refreshn}} \
        cm    {{mp heldp} {mn heldn}} \
        s0    {{held0p bottom0p} {held0n bottom0n}} \
        s1    {{held1p bottom1p} {held1n bottom1n}}]
    return [lindex [dict get $t $kind] $n]
}
# the eight units of a half row, from the array's outer edge to its middle
set halfrows {
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {range range range range range range range range}
    {range range range range range range range range}
    {range range range range cf cf cf cf}
    {load cf ctl ref cm cm cm s0}
    {load cf ctl ref cm cm cm s1}
    {range range range range cf cf cf cf}
    {range range range range range range range range}
    {range range range range range range range range}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
    {load load load load load load load load}
}
set dummyrow {}
for {set j 0} {$j < 18} {incr j} {lappend dummyrow {cap vss vss}}
set arrayrows [list $dummyrow]
set i 0
foreach hr $halfrows {
    set left {}; set right {}
    set pside [expr {$i % 2 == 0 ? 0 : 1}]
    foreach kind $hr {
        lappend left [list cap {*}[half $kind $pside]]
        set right [linsert $right 0 [list cap {*}[half $kind [expr {1 - $pside}]]]]
    }
    lappend arrayrows [list {cap vss vss} {*}$left {*}$right {cap vss vss}]
    incr i
}
lappend arrayrows $dummyrow

# ---------------------------------------------------------------- floorplan
# {name kind entries}; kind cap rows sit at the capacitor pitch
# The upper half of the array sends its plates' stubs down, the lower half up, into a band between
# them that holds the switches, the OTA and the bootstraps, so that the hold, subtraction and
# summing nodes stay short. Drivers, the reset logic and the input resistors sit below the array.
set rows {}
set r 0
set middle [expr {[llength $halfrows] / 2 + 1}]
foreach ar $arrayrows {
    if {$r == $middle} {
        lappend rows [list switches mos [concat $switches [list {gap 1.4}] $resetshort [list {gap 1.4}] $loadgate]]
        foreach br $bootrows {lappend rows [list boot[llength $rows] mos $br]}
        lappend rows [list otap mos $otap] [list otan mos $otan]
    }
    lappend rows [list array$r [expr {$r < $middle ? "cap" : "capup"}] $ar]
    incr r
}
lappend rows [list drvp mos [concat $drvp $resetp]]
lappend rows [list drvn mos [concat $drvn $resetn]]
lappend rows [list inputs mos $inputs]

# At lengths under 0.3 um the generator staggers gate contacts above and below the fingers; such a
# cell is drawn as one single-finger cell a finger, in the same order, so that gates leave upwards.
proc split_fingers {entries} {
    set out {}
    foreach e $entries {
        if {[lindex $e 0] eq "mos" && [lindex $e 3] < 0.3 && [llength [lindex $e 5]] > 1} {
            lassign $e kind type w l strips gates bulk
            for {set i 0} {$i < [llength $gates]} {incr i} {
                lappend out [list mos $type $w $l [lrange $strips $i [expr {$i+1}]] [list [lindex $gates $i]] $bulk]
            }
        } else {
            lappend out $e
        }
    }
    return $out
}
set rows [lmap row $rows {lreplace $row 2 2 [split_fingers [lindex $row 2]]}]

# differential pairs: outermost tracks, p beside n, shielded by vss
set pairs {
    {sp sn} {virtualp virtualn} {resistorp resistorn} {ip in} {outp outn} {rangep rangen}
    {eqp eqn} {mp mn} {heldp heldn} {held0p held0n} {held1p held1n} {bottom0p bottom0n}
    {bottom1p bottom1n} {refreshp refreshn} {refreshtopp refreshtopn} {foldn foldp}
    {sourcen sourcep} {gaterefreshp gaterefreshn} {gatecommonp gatecommonn} {gatetrackp gatetrackn}
    {gatetrack0p gatetrack0n} {gatetrack1p gatetrack1n}
}
set ports {vdd vss ip in int rst trk trk0 trk1 move rd0 rd1 rng ib vcm vlo outp outn mp mn sp sn}

# ---------------------------------------------------------------- engine: place, stub, track, bus
proc entry_key {e} {
    switch [lindex $e 0] {
        gap - tag - at {return ""}
        mos {lassign $e - type w l strips gates; return [mos_cell $type $w $l [llength $gates]]}
        res {return [res_cell [lindex $e 1]]}
        cap {return [cap_cell]}
    }
    return ""
}
proc well_of {e} {
    switch [lindex $e 0] {
        mos {if {[string match pfet* [lindex $e 1]]} {return "n:[lindex $e 6]"} {return p}}
        res {return p}
    }
    return ""
}
# nets of a cell's pins, in the order learn_cells lists them
proc entry_nets {e key} {
    global geo
    switch [lindex $e 0] {
        mos {
            lassign $e - type w l strips gates bulk
            if {[string match nfet* $type]} {set bulk vss}
            return [concat $strips $gates [list $bulk]]
        }
        res {return [list [lindex $e 2] [lindex $e 3]]}
        cap {return [list [lindex $e 1] [lindex $e 2]]}
    }
}

load pg_integrator
cellname rename pg_integrator pg_integrator
snap internal
# make every cell first, so that each can be read back
foreach row $rows {foreach e [lindex $row 2] {entry_key $e}}
writeall force
learn_cells

# pass 1: x placement and pins, y relative to the row's centre line. Capacitor rows of kind "capup"
# send their plates' stubs upwards; a capacitor in a transistor row sends them down.
set rowinfo {}
set tags {}
set order {}
foreach row $rows {if {[string match boot* [lindex $row 0]]} {lappend order $row}}
foreach row $rows {if {![string match boot* [lindex $row 0]]} {lappend order $row}}
foreach row $order {
    lassign $row name kind entries
    set x 0.0; set prev ""; set placed {}; set pins {}
    set top -1e9; set bot 1e9
    foreach e $entries {
        if {[lindex $e 0] eq "gap"} {set x [expr {$x + [lindex $e 1]}]; set prev ""; continue}
        if {[lindex $e 0] eq "tag"} {dict set tags [lindex $e 1] $x; continue}
        if {[lindex $e 0] eq "at"} {
            set x [expr {max($x + 1.4, [dict get $tags [lindex $e 1]])}]; set prev ""; continue
        }
        set key [entry_key $e]
        lassign [dict get $geo($key) bbox] bx0 by0 bx1 by1
        set w [well_of $e]
        if {$kind in {cap capup}} {
            set ox [g [expr {$x + $cap_px / 2.0}]]
            set x [expr {$x + $cap_px}]
        } else {
            if {$prev eq ""} {set gap 0.0} elseif {$w eq $prev && [string match n:* $w]} {
                set gap 0.0 } elseif {$w eq "p" && $prev eq "p"} {set gap 0.3} else {set gap 1.4}
            set ox [g [expr {$x + $gap - $bx0}]]
            set x [expr {$ox + $bx1}]
        }
        set prev $w
        set oy [g [expr {-($by0 + $by1) / 2.0}]]
        set up [expr {$kind eq "capup"}]
        lappend placed [list $key $ox $oy $up]
        set top [expr {max($top, $oy + $by1)}]; set bot [expr {min($bot, $oy + $by0)}]
        if {[lindex $e 0] eq "cap"} {
            # metal3 of other nets keeps 1.34 um from the MIM (capm.11): the far side gets 1.2 um
            # of margin, the side of the stubs their via3 and 1.7 um
            if {$up} {
                set top [expr {max($top, $oy + $by1 + 1.7)}]; set bot [expr {min($bot, $oy + $by0 - 1.2)}]
            } else {
                set top [expr {max($top, $oy + $by1 + 1.2)}]; set bot [expr {min($bot, $oy + $by0 - 1.7)}]
            }
            set layer m3
        } else {set layer m1}
        foreach p [dict get $geo($key) [expr {$up ? "pinsup" : "pins"}]] net [entry_nets $e $key] {
            lassign $p - px0 px1 py dir
            lappend pins [list $net [expr {$ox + $px0}] [expr {$ox + $px1}] [expr {$oy + $py}] $dir $layer]
        }
    }
    dict set rowdone $name [list $name $kind $placed $pins $top $bot $x]
}
foreach row $rows {lappend rowinfo [dict get $rowdone [lindex $row 0]]}

# pass 2: tracks of each channel. Nearest the row: vss, then single nets by name, then the pairs,
# each p and each n between vss shields.
proc pair_of {net} {
    global pairs
    foreach p $pairs {if {$net in $p} {return $p}}
    return ""
}
proc order_tracks {nets} {
    set singles {}; set prs {}
    foreach n [lsort $nets] {
        if {$n eq "vss"} continue
        set p [pair_of $n]
        if {$p eq ""} {lappend singles $n} elseif {$p ni $prs} {lappend prs $p}
    }
    # the virtual-ground pair nearest the row, the outputs next: short stubs beside other nets' stubs
    foreach vg {{outp outn} {virtualp virtualn}} {
        if {$vg in $prs} {set prs [linsert [lsearch -all -inline -not -exact $prs $vg] 0 $vg]}
    }
    set out {}
    if {"vss" in $nets} {lappend out vss}
    lappend out {*}$singles
    # the outputs keep a free track from their shields: less load on the OTA
    foreach p $prs {
        foreach n $p {
            if {$n ni $nets} continue
            if {$n in {outp outn}} {lappend out shield gap $n gap} {lappend out shield $n}
        }
    }
    if {[llength $prs]} {lappend out shield}
    return $out
}
set chans {}
foreach ri $rowinfo {
    lassign $ri name kind placed pins top bot
    foreach dir {up dn} {
        set nets {}
        foreach p $pins {if {[lindex $p 4] eq $dir && [lindex $p 0] ni $nets} {lappend nets [lindex $p 0]}}
        dict set chans $name/$dir [order_tracks $nets]
    }
}
proc chan_height {tracks} {
    global pitch_track
    if {[llength $tracks] == 0} {return 0.6}
    return [expr {0.6 + [llength $tracks] * $pitch_track + 0.4}]
}

# pass 3: rows from the top down
set y 0.0
set rowy {}
foreach ri $rowinfo {
    lassign $ri name kind placed pins top bot
    set y [expr {$y - [chan_height [dict get $chans $name/up]]}]
    set cy [g [expr {$y - $top}]]
    dict set rowy $name $cy
    set y [expr {$cy + $bot - [chan_height [dict get $chans $name/dn]]}]
}
set ybottom $y

# track y of (channel, index)
proc track_y {name dir k} {
    global rowy rowinfo pitch_track
    foreach ri $rowinfo {if {[lindex $ri 0] eq $name} break}
    set cy [dict get $rowy $name]
    if {$dir eq "up"} {return [g [expr {$cy + [lindex $ri 4] + 0.6 + $k * $pitch_track}]]}
    return [g [expr {$cy + [lindex $ri 5] - 0.6 - $k * $pitch_track}]]
}

# pass 4: cells, stubs and vias; collect each track's span
set spans {}      ;# channel/index -> {net xmin xmax}
set m3used {}     ;# metal3 that a bus keeps clear of (plates grown so that it stays 1.34 um from the MIM)
set netchans {}   ;# net -> list of channel/index
set maxx 0.0
foreach ri $rowinfo {
    lassign $ri name kind placed pins top bot xend
    set maxx [expr {max($maxx, $xend)}]
    set cy [dict get $rowy $name]
    foreach pl $placed {
        lassign $pl key ox oy up
        getcell [dict get $geo($key) cell] child 0 0 parent [u $ox] [u [expr {$cy + $oy}]]
        if {[dict get $geo($key) kind] eq "cap"} {
            # top plate: metal4 stub to a via3 beyond the bottom plate, then metal3
            lassign [dict get $geo($key) plate] a0 b0 a1 b1
            set x0 [expr {$ox - 2.01}]; set x1 [expr {$ox - 1.59}]
            if {$up} {
                set yb [expr {$cy + $oy + $b1}]
                rect metal4 $x0 [expr {$cy + $oy + 2.0}] $x1 [expr {$yb + 1.6}]
                rect via3 [expr {$x0 + 0.05}] [expr {$yb + 1.23}] [expr {$x1 - 0.05}] [expr {$yb + 1.55}]
            } else {
                set yb [expr {$cy + $oy + $b0}]
                rect metal4 $x0 [expr {$yb - 1.6}] $x1 [expr {$cy + $oy - 2.0}]
                rect via3 [expr {$x0 + 0.05}] [expr {$yb - 1.55}] [expr {$x1 - 0.05}] [expr {$yb - 1.23}]
            }
            lappend m3used [list [expr {$ox + $a0 - 0.6}] [expr {$cy + $oy + $b0 - 0.6}] \
                                [expr {$ox + $a1 + 0.6}] [expr {$cy + $oy + $b1 + 0.6}]]
        }
    }
    foreach p $pins {
        lassign $p net px0 px1 py dir layer
        set tracks [dict get $chans $name/$dir]
        set k [lsearch -exact $tracks $net]
        set ty [track_y $name $dir $k]
        set xc [expr {($px0 + $px1) / 2.0}]
        set yp [expr {$cy + $py}]
        if {$layer eq "m3"} {
            if {$dir eq "up"} {set s0 $yp; set s1 [expr {$ty + 0.19}]} {set s0 [expr {$ty - 0.19}]; set s1 $yp}
            rect metal3 $px0 $s0 $px1 $s1
            rect via2 [expr {$xc - 0.14}] [expr {$ty - 0.14}] [expr {$xc + 0.14}] [expr {$ty + 0.14}]
            lappend m3used [list $px0 $s0 $px1 $s1 $net]
        } else {
            if {$dir eq "up"} {
                rect metal1 [expr {$xc - 0.13}] [expr {$yp - 0.05}] [expr {$xc + 0.13}] [expr {$ty + 0.18}]
            } else {
                rect metal1 [expr {$xc - 0.13}] [expr {$ty - 0.18}] [expr {$xc + 0.13}] [expr {$yp + 0.05}]
            }
            rect via1 [expr {$xc - 0.13}] [expr {$ty - 0.13}] [expr {$xc + 0.13}] [expr {$ty + 0.13}]
        }
        set ck $name/$dir/$k
        if {[dict exists $spans $ck]} {
            lassign [dict get $spans $ck] - a b
            dict set spans $ck [list $net [expr {min($a, $xc)}] [expr {max($b, $xc)}]]
        } else {
            dict set spans $ck [list $net $xc $xc]
            dict lappend netchans $net $ck
        }
    }
    # a shield spans the tracks beside it
    foreach dir {up dn} {
        set tracks [dict get $chans $name/$dir]
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {[lindex $tracks $k] ne "shield"} continue
            set a 1e9; set b -1e9
            foreach j [list [expr {$k-1}] [expr {$k+1}]] {
                if {[lindex $tracks $j] eq "gap"} {set j [expr {2 * $j - $k}]}
                if {[dict exists $spans $name/$dir/$j] && [lindex $tracks $j] ne "shield"} {
                    lassign [dict get $spans $name/$dir/$j] - a1 b1
                    set a [expr {min($a, $a1)}]; set b [expr {max($b, $b1)}]
                }
            }
            dict set spans $name/$dir/$k [list vss [expr {$a - 0.5}] [expr {$b + 0.5}]]
            dict lappend netchans vss $name/$dir/$k
        }
    }
}

# pass 5: buses. Ports at the left edge, sp and sn innermost, then the pairs; every other net of
# several channels on a bus beside its pins, or at the array's edge where the plates are in the way.
# each side of a pair has quiet neighbours: a supply or a reference
set globals {sp vlo sn vcm mp vss mn vdd outp ib outn}
foreach n $ports {if {$n ni $globals} {lappend globals $n}}

# m3bus holds {x0 y0 x1 y1 kind}: a bus, a vss shield, or a pair's inner line. Shields stand between
# an inner line and the other buses, so shields and inner lines keep only shield_clear from them.
# The stubs of the plates whose charge reaches a sum node (the sum nodes and C_S's bottom plates)
# keep every other net's bus bus_clear away, as a bus keeps it from another bus.
set sumside {sp sn mp mn bottom0p bottom0n bottom1p bottom1n}
proc bus_free {x y0 y1 {quiet 0} {nets {}}} {
    global m3used m3bus bus_clear shield_clear sumside
    foreach r $m3used {
        lassign $r a0 b0 a1 b1 net
        set c [expr {$net in $sumside && $net ni $nets ? $bus_clear : 0.6}]
        if {$x + 0.2 + $c > $a0 && $x - 0.2 - $c < $a1 && $y1 + 0.6 > $b0 && $y0 - 0.6 < $b1} {return 0}
    }
    foreach r $m3bus {
        lassign $r a0 b0 a1 b1 kind
        set c [expr {$quiet || $kind ne "bus" ? $shield_clear : $bus_clear}]
        if {$x + 0.2 + $c > $a0 && $x - 0.2 - $c < $a1 && $y1 > $b0 && $y0 < $b1} {return 0}
    }
    return 1
}
set m3bus {}
proc bus_span {n} {
    global netchans ports
    set ys {}
    foreach ck [dict get $netchans $n] {lappend ys [track_y {*}[split $ck /]]}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]; set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$n in $ports} {set y1 [expr {max($y1, $y0 + 1.0)}]}
    return [list $y0 $y1]
}
set busx {}
set i 0
foreach n $globals {
    if {![dict exists $netchans $n]} {error "port $n has no pin"}
    set bx [g [expr {-2.0 - $i * $pitch_bus}]]
    dict set busx $n $bx
    lassign [bus_span $n] y0 y1
    lappend m3bus [list [expr {$bx - 0.2}] $y0 [expr {$bx + 0.2}] $y1 bus]
    incr i
}
set xleft [expr {-2.0 - $i * $pitch_bus}]
# The two buses of a pair are one unit of five lines: vss shield, p, vss shield, n, vss shield, so
# that p and n each run between grounded neighbours and no other net's bus lies beside one side only.
# The bootstrapped gates are the exception: a shield's capacitance on them costs the track switches
# their gate drive at ss_cold, so each keeps a single bus placed first, beside its bootstrap.
proc bus_xs {nets} {
    global netchans spans
    set xs {}
    foreach n $nets {foreach ck [dict get $netchans $n] {lassign [dict get $spans $ck] - a b; lappend xs $a $b}}
    set xs [lsort -real $xs]
    return [g [lindex $xs [expr {[llength $xs] / 2}]]]
}
set shields {}    ;# {x y0 y1} of each shield line
# Placing order: the bootstraps' own nets and the gates they drive first, so that they stay beside
# their pins (their capacitance costs gate drive), then the virtual-ground pair (its capacitance
# costs loop gain), then C_S's bottom plates (their capacitance to ground divides the subtracted charge),
# then the others in the order of their pins. C_eq's plate and its gate lines come last.
proc bus_rank {n} {
    if {[regexp {^(gate.*|(gatepass|off|top|bottom|pulldown)[0-9]+)$} $n]} {return 0}
    if {$n in {virtualp virtualn}} {return 1}
    if {[regexp {^bottom[01][pn]$} $n]} {return 2}
    if {$n in {eqp eqn rngd rngb}} {return 4}
    return 3
}
set local {}
foreach rank {0 1 2 3 4} {
    dict for {n cks} $netchans {
        if {[dict exists $busx $n] || [llength $cks] < 2} continue
        if {[bus_rank $n] == $rank} {lappend local $n}
    }
}
foreach n $local {
    if {[dict exists $busx $n]} continue
    set cks [dict get $netchans $n]
    set pr [pair_of $n]
    set unit [expr {$pr ne "" && ![string match gate* $n]}]
    if {$unit} {
        foreach m $pr {
            if {![dict exists $netchans $m] || [llength [dict get $netchans $m]] < 2 || [dict exists $busx $m]} {
                set unit 0
            }
        }
    }
    if {$unit} {
        lassign [bus_span [lindex $pr 0]] y0 y1
        lassign [bus_span [lindex $pr 1]] z0 z1
        set u0 [expr {min($y0, $z0)}]; set u1 [expr {max($y1, $z1)}]
        set x0 [bus_xs $pr]
        set found ""
        for {set s 0} {$s < 4000} {incr s} {
            set x [g [expr {$x0 + ($s % 2 ? 1 : -1) * (($s + 1) / 2) * 0.4}]]
            if {$x - 2 * $pitch_pair < $xleft + 1.0} continue
            set ok 1
            foreach k {-2 -1 0 1 2} {
                if {![bus_free [expr {$x + $k * $pitch_pair}] $u0 $u1 1 $pr]} {set ok 0; break}
            }
            if {$ok} {set found $x; break}
        }
        if {$found eq ""} {error "no room for the buses of $pr"}
        foreach k {-2 0 2} {
            set sx [g [expr {$found + $k * $pitch_pair}]]
            lappend shields [list $sx $u0 $u1]
            lappend m3bus [list [expr {$sx - 0.2}] $u0 [expr {$sx + 0.2}] $u1 shield]
        }
        foreach m $pr k {-1 1} {
            set bx [g [expr {$found + $k * $pitch_pair}]]
            dict set busx $m $bx
            lassign [bus_span $m] y0 y1
            lappend m3bus [list [expr {$bx - 0.2}] $y0 [expr {$bx + 0.2}] $y1 inner]
        }
        continue
    }
    lassign [bus_span $n] y0 y1
    set x0 [bus_xs [list $n]]
    set found ""
    for {set s 0} {$s < 2000} {incr s} {
        set x [g [expr {$x0 + ($s % 2 ? 1 : -1) * (($s + 1) / 2) * 0.4}]]
        if {$x > $xleft + 1.0 && [bus_free $x $y0 $y1 0 [list $n]]} {set found $x; break}
    }
    if {$found eq ""} {error "no room for the bus of $n"}
    dict set busx $n $found
    lappend m3bus [list [expr {$found - 0.2}] $y0 [expr {$found + 0.2}] $y1 bus]
}
# each shield meets the vss track nearest to it in x among those it crosses
set shieldvias {}  ;# channel/index -> shield x's
foreach sh $shields {
    lassign $sh sx u0 u1
    set best ""; set bd 1e9
    foreach ck [dict get $netchans vss] {
        set ty [track_y {*}[split $ck /]]
        if {$ty < $u0 + 0.2 || $ty > $u1 - 0.2} continue
        lassign [dict get $spans $ck] - a b
        set d [expr {$sx < $a ? $a - $sx : ($sx > $b ? $sx - $b : 0)}]
        if {$d < $bd} {set bd $d; set best $ck}
    }
    if {$best eq ""} {error "shield at $sx crosses no vss track"}
    dict lappend shieldvias $best $sx
}

# tracks, buses and the vias between them. Each track runs from its pins to its bus. For the sum
# nodes and both plates of C_S, the two sides of a pair in one channel run over the union of their
# two extents, so that every stub crossing one side crosses the other (the n units sit in the other
# half of the array, so a single extent would cross the p half's stubs on one side only); other pairs
# keep their own extents, which saves load on the outputs. A shield runs over the tracks beside it.
set ext {}
dict for {ck sp} $spans {
    lassign $sp net a b
    if {$net eq "vss"} continue
    if {[dict exists $busx $net]} {
        set a [expr {min($a, [dict get $busx $net])}]; set b [expr {max($b, [dict get $busx $net])}]
    }
    dict set ext $ck [list $a $b]
}
dict for {ck sp} $spans {
    set net [lindex $sp 0]
    set pr [pair_of $net]
    if {$net ni [concat $sumside {held0p held0n held1p held1n}]} continue
    lassign [split $ck /] name dir k
    set tracks [dict get $chans $name/$dir]
    set m [lindex $pr [expr {1 - [lsearch -exact $pr $net]}]]
    set j [lsearch -exact $tracks $m]
    if {$j < 0} continue
    lassign [dict get $ext $ck] a b
    lassign [dict get $ext $name/$dir/$j] c d
    dict set ext $ck [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
}
dict for {ck sp} $spans {
    lassign $sp net a b
    if {$net ne "vss"} continue
    lassign [split $ck /] name dir k
    set tracks [dict get $chans $name/$dir]
    if {[lindex $tracks $k] eq "shield"} {
        set a 1e9; set b -1e9
        foreach j [list [expr {$k-1}] [expr {$k+1}]] {
            if {[lindex $tracks $j] eq "gap"} {set j [expr {2 * $j - $k}]}
            if {[dict exists $ext $name/$dir/$j]} {
                lassign [dict get $ext $name/$dir/$j] a1 b1
                set a [expr {min($a, $a1 - 0.5)}]; set b [expr {max($b, $b1 + 0.5)}]
            }
        }
    }
    set bx [dict get $busx vss]
    set a [expr {min($a, $bx)}]; set b [expr {max($b, $bx)}]
    if {[dict exists $shieldvias $ck]} {
        foreach sx [dict get $shieldvias $ck] {set a [expr {min($a, $sx)}]; set b [expr {max($b, $sx)}]}
    }
    dict set ext $ck [list $a $b]
}
dict for {ck sp} $spans {
    set net [lindex $sp 0]
    lassign [split $ck /] name dir k
    set ty [track_y $name $dir $k]
    lassign [dict get $ext $ck] a b
    set vx {}
    if {[dict exists $busx $net]} {lappend vx [dict get $busx $net]}
    if {[dict exists $shieldvias $ck]} {lappend vx {*}[dict get $shieldvias $ck]}
    foreach x $vx {rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]}
    rect metal2 [expr {$a - 0.2}] [expr {$ty - 0.14}] [expr {$b + 0.2}] [expr {$ty + 0.14}]
}
foreach sh $shields {
    lassign $sh sx u0 u1
    rect metal3 [expr {$sx - 0.2}] $u0 [expr {$sx + 0.2}] $u1
}
dict for {n bx} $busx {
    lassign [bus_span $n] y0 y1
    rect metal3 [expr {$bx - 0.2}] $y0 [expr {$bx + 0.2}] $y1
    if {$n in $ports} {
        box values [u [expr {$bx - 0.2}]] [u [expr {$y1 - 0.4}]] [u [expr {$bx + 0.2}]] [u $y1]
        label $n c metal3
        port make
    }
}

# inner nets that benches set or probe by name (the CMFB control node and the replica bias)
foreach n {control reference} {
    set ck [lindex [dict get $netchans $n] 0]
    lassign [dict get $spans $ck] - a b
    set ty [track_y {*}[split $ck /]]
    box values [u $a] [u [expr {$ty - 0.14}]] [u [expr {$a + 0.2}]] [u [expr {$ty + 0.14}]]
    label $n c metal2
}

# route report beside the GDS: every track and bus, for reading the neighbours of each net
set f [open pg_integrator.routes w]
dict for {ck sp} $spans {
    lassign $sp net a b
    lassign [split $ck /] name dir k
    lassign [dict get $ext $ck] a b
    puts $f "track $net $name $dir $k [g [track_y $name $dir $k]] [g $a] [g $b]"
}
dict for {n bx} $busx {puts $f "bus $n $bx [bus_span $n]"}
foreach sh $shields {puts $f "bus shield [lindex $sh 0] [lrange $sh 1 2]"}
close $f

select top cell
# the buses at the right may reach beyond the rows
dict for {n bx} $busx {set maxx [expr {max($maxx, $bx + 0.2)}]}
foreach sh $shields {set maxx [expr {max($maxx, [lindex $sh 0] + 0.2)}]}
puts "pg_integrator: [format %.1f [expr {$maxx - $xleft}]] um by [format %.1f [expr {-$ybottom}]] um"
writeall force
gds write pg_integrator.gds
quit -noprompt
