# the kit puts 0.345 um between a finger and its ring; a narrower finger gets more, so
# that every ring of a row has the height of the widest finger's and abuts it exactly
proc ring_space {width widest} {
    list set_y_to_guard [expr {0.345 + ($widest - $width) / 2.0}]
}

# track heights of a channel, one level a list of nets that share it side by side
proc channel {y levels} {
    set heights {}
    foreach level $levels {
        foreach net $level {dict set heights $net $y}
        incr y 112
    }
    return $heights
}

# a stub to the net's track; each track is drawn at the end, across every stub and spine on it.
# A stub that lands too close to another one's via for a via of its own joins that via on metal1.
proc wire {runs_name heights net terminal} {
    upvar 1 $runs_name runs
    set y [dict get $heights $net]
    set key [list $net $y]
    set x [cx $terminal]
    set near {}
    if {[dict exists $runs $key]} {
        foreach end [dict get $runs $key] {
            if {[lindex $end 1] eq "via" && abs($x - [lindex $end 0]) < 86} {set near [lindex $end 0]}
        }
    }
    if {$near eq {}} {
        stub $terminal $y
        dict lappend runs $key [list $x via]
        return
    }
    lassign $terminal x1 y1 x2 y2
    if {$y < $y1} {
        paint_box metal1 [expr {$x - 23}] [expr {$y - 40}] [expr {$x + 23}] $y2
    } else {
        paint_box metal1 [expr {$x - 23}] $y1 [expr {$x + 23}] [expr {$y + 40}]
    }
    paint_box metal1 [expr {min($x, $near) - 26}] [expr {$y - 40}] [expr {max($x, $near) + 26}] [expr {$y + 40}]
    dict lappend runs $key [list $x metal1]
}

# a spine with a via to a track in each channel given, as heights and net
proc riser {runs_name x y1 y2 tracks} {
    upvar 1 $runs_name runs
    set heights {}
    foreach {heights_of net} $tracks {
        set y [dict get $heights_of $net]
        lappend heights $y
        dict lappend runs [list $net $y] [list $x via]
    }
    spine $x $y1 $y2 $heights
}

# both tracks of a differential pair span the same length
proc pair_runs {runs_name heights a b} {
    upvar 1 $runs_name runs
    set key_a [list $a [dict get $heights $a]]
    set key_b [list $b [dict get $heights $b]]
    set both [concat [dict get $runs $key_a] [dict get $runs $key_b]]
    dict set runs $key_a $both
    dict set runs $key_b $both
}

proc shift_device {device dx dy} {
    select cell [dict get $device name]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]}
    select clear
    foreach key {sd gate ends ring box} {
        set boxes {}
        foreach r [expr {$key eq "box" ? [list [dict get $device box]] : [dict get $device $key]}] {
            lassign $r x1 y1 x2 y2
            lappend boxes [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
        dict set device $key [expr {$key eq "box" ? [lindex $boxes 0] : $boxes}]
    }
    return $device
}

proc shift_row {devices dx dy} {
    lmap device $devices {shift_device $device $dx $dy}
}

proc row_edge {devices index} {
    set edge [lindex [dict get [lindex $devices 0] box] $index]
    foreach device $devices {
        set value [lindex [dict get $device box] $index]
        set edge [expr {$index < 2 ? min($edge, $value) : max($edge, $value)}]
    }
    return $edge
}

proc find_device {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {return $device}
    }
}

# drain and source of a single finger, drain first
proc drain_source {device} {
    lassign [dict get $device sd] left right
    expr {[dict get $device drain_left] ? [list $left $right] : [list $right $left]}
}

# a finger's drain and source go to the channel its stubs face, its gate to the other
proc wire_finger {runs_name device below above} {
    upvar 1 $runs_name runs
    lassign [dict get $device nets] drain gate source
    lassign [drain_source $device] drain_box source_box
    if {[dict get $device flipped]} {
        lassign [list $above $below] below above
    }
    wire runs $below $drain $drain_box
    wire runs $below $source $source_box
    wire runs $above $gate [gate_bar $device]
}

proc draw_comparator {cell} {
    load $cell -silent
    snap internal
    set runs {}

    # placement tables
    set input_fingers {dummy a b b a a b b a dummy}
    set gain_fingers {a b b a}
    set preamp_loads {dummy a b b a dummy}
    set gain_loads {dummy a b b a dummy}
    set mirror_fingers {c d d c}

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set poly sky130_fd_pr__res_high_po_0p69
    set gate_up {botc 0 viagl 100 viagr 100}
    set gate_down {topc 0 botc 1 viagl 100 viagr 100}
    set edge 0

    # signal row: input pair, gain pair, cross-coupled pair, mirror inputs, inverters
    # Gate down puts a finger's gate in the channel below, next to the drains that drive it.
    set signal {}
    set x 0
    set fingers {}
    set half [expr {[llength $input_fingers] / 2}]
    set count [dict create a 0 b 0 dummy 0]
    foreach side $input_fingers {
        dict incr count $side
        set nets [dict get {a {trimn inp t1} b {trimp inn t1} dummy {vss vss vss}} $side]
        lappend fingers xm1$side[dict get $count $side] 4 0.5 0 $nets [expr {[llength $fingers] / 6 < $half}]
    }
    set half [expr {[llength $gain_fingers] / 2}]
    set start [llength $fingers]
    set count [dict create a 0 b 0]
    foreach side $gain_fingers {
        dict incr count $side
        set nets [dict get {a {gn trimp t2} b {gp trimn t2}} $side]
        lappend fingers xm2$side[dict get $count $side] 2 0.15 1 $nets [expr {([llength $fingers] - $start) / 6 < $half}]
    }
    lappend fingers xmxa 2 1 0 {gp gn tx} 1 xmxb 2 1 0 {gn gp tx} 0
    lappend fingers xm3a 4 0.15 0 {dm gp t3} 1 xm3b 4 0.15 0 {d1 gn t3} 0
    lappend fingers xm4n 3 0.15 0 {d2 d1 vss} 1 xm5n 3 0.15 1 {out d2 vss} 1
    foreach {name width length flipped nets drain_left} $fingers {
        set orientation [expr {$flipped ? $gate_down : $gate_up}]
        set device [device $name $nfet $x 0 w $width l $length nf 1 {*}$orientation {*}[ring_space $width 4]]
        dict set device nets $nets
        dict set device flipped $flipped
        dict set device drain_left $drain_left
        lappend signal $device
        set x [lindex [dict get $device box] 2]
    }

    # tails and bias, under their stages
    set tails {}
    set x 0
    foreach {name width fingers drain} {xmb 2 3 ib xmt1 4 16 t1 xmt2 4 20 t2 xmtx 3 1 tx xmt3 4 8 t3} {
        set device [device $name $nfet $x 0 w $width l 0.5 nf $fingers {*}$gate_up {*}[ring_space $width 4]]
        dict set device drain $drain
        lappend tails $device
        set x [lindex [dict get $device box] 2]
    }

    # mirror and inverter pfets, each inverter under its nfet
    # full coverage puts the ring's side contact on a half grid step, which the kit rounds one way
    # for l 0.25 and the other for l 0.15, and the rings then overlap in part
    set mirror {}
    set x 0
    set index 0
    foreach side $mirror_fingers {
        incr index
        set nets [expr {$side eq "c" ? {dm dm vdd} : {d1 dm vdd}}]
        set device [device xm3$side$index $pfet $x 0 w 6 l 0.25 nf 1 {*}$gate_down rlcov 99 {*}[ring_space 6 6]]
        dict set device nets $nets
        dict set device flipped 1
        dict set device drain_left [expr {$index % 2 == 0}]
        lappend mirror $device
        set x [lindex [dict get $device box] 2]
    }
    foreach {name width flipped nets} {xm4p 6 1 {d2 d1 vdd} xm5p 6 0 {out d2 vdd}} {
        set orientation [expr {$flipped ? $gate_down : $gate_up}]
        set device [device $name $pfet $x 0 w $width l 0.15 nf 1 {*}$orientation rlcov 99 {*}[ring_space $width 6]]
        dict set device nets $nets
        dict set device flipped $flipped
        dict set device drain_left 1
        lappend mirror $device
        set x [lindex [dict get $device box] 2]
    }
    set shift [expr {[lindex [dict get [find_device $signal xm4n] box] 0] - [lindex [dict get [find_device $mirror xm4p] box] 0]}]
    set mirror [shift_row $mirror $shift 0]

    # shunt feedback of the first inverter, three segments in series from d1 below to d2 above
    set feedback [device xrf sky130_fd_pr__res_high_po_0p35 [expr {[row_edge $mirror 2] + 200}] 0 l 5.15 nx 3 viagl 100 viagr 100]

    # loads, the preamplifier's under the input pair and the gain stage's up to the mirror
    set loads {}
    foreach {group sides length} [list preamp $preamp_loads 2.32 gain $gain_loads 2] {
        set row {}
        set x 0
        set count [dict create a 0 b 0 dummy 0]
        foreach side $sides {
            dict incr count $side
            set device [device xr$group$side[dict get $count $side] $poly $x 0 l $length viagl 100 viagr 100]
            dict set device group $group
            dict set device side $side
            dict set device half [dict get $count $side]
            lappend row $device
            set x [lindex [dict get $device box] 2]
        }
        if {$group eq "gain"} {
            set row [shift_row $row [expr {[row_edge $mirror 0] - 200 - $x}] 0]
        }
        dict set load_rows $group [llength $loads] [expr {[llength $loads] + [llength $row] - 1}]
        lappend loads {*}$row
    }

    # bottom row, tops in line
    # the loads need two levels beneath them, the mirror and the feedback resistor four
    set top [expr {$edge + 120 + 112 + 150 + [row_edge $loads 3] - [row_edge $loads 1]}]
    foreach device [concat $mirror [list $feedback]] {
        lassign [dict get $device box] - y1 - y2
        set top [expr {max($top, $edge + 160 + 486 + $y2 - $y1)}]
    }
    set moved {}
    foreach device [concat $loads $mirror] {
        lappend moved [shift_device $device 0 [expr {$top - [lindex [dict get $device box] 3]}]]
    }
    set feedback [shift_device $feedback 0 [expr {$top - [lindex [dict get $feedback box] 3]}]]
    set loads [lrange $moved 0 [expr {[llength $loads] - 1}]]
    set mirror [lrange $moved [llength $loads] end]
    set preamp_row [lrange $loads {*}[dict get $load_rows preamp]]
    set gain_row [lrange $loads {*}[dict get $load_rows gain]]

    # channel between the bottom row and the signal row
    # trimp and trimn, gp and gn each have a quiet track between them
    set middle [channel [expr {$top + 150}] {vdd d1 dm {d2 gn} vss gp trimp {t1 tx t3} trimn}]
    set signal_bottom [expr {[tcl::mathfunc::max {*}[dict values $middle]] + 150}]
    set signal [shift_row $signal 0 $signal_bottom]

    # channel between the signal row and the tails
    set upper [channel [expr {[row_edge $signal 3] + 150}] {{inp gn d1} vss {inn gp out} t2 tail_vss {ib t1 tx} t3}]
    set tails [shift_row $tails 0 [expr {[tcl::mathfunc::max {*}[dict values $upper]] + 150}]]
    set bias [channel [expr {[row_edge $tails 3] + 150}] {ib}]

    # channels under the bottom row
    set preamp_mid [channel [expr {[row_edge $preamp_row 1] - 262}] {rpreampb rpreampa}]
    set gain_mid [channel [expr {[row_edge $gain_row 1] - 262}] {rgainb rgaina}]
    set low [expr {min([row_edge $mirror 1], [lindex [dict get $feedback box] 1])}]
    set mirror_gates [channel [expr {$low - 486}] {vdd d1 dm out}]
    if {$low - 486 - 40 < $edge + 120} {error "comparator: the channel under the mirror reaches the ports' edge"}

    # signal row
    foreach device $signal {wire_finger runs $device $middle $upper}
    wire runs $upper vss [lindex [dict get [lindex $signal 0] ring] 0]

    # tails
    foreach device $tails {
        set stripes [dict get $device sd]
        for {set i 0} {$i < [llength $stripes]} {incr i} {
            wire runs $upper [expr {$i % 2 ? [dict get $device drain] : "tail_vss"}] [lindex $stripes $i]
        }
        wire runs $bias ib [gate_bar $device]
    }
    wire runs $upper tail_vss [lindex [dict get [lindex $tails 0] ring] 0]

    # mirror and inverter pfets
    foreach device $mirror {wire_finger runs $device $mirror_gates $middle}

    # feedback resistor: segments joined alternately at the top and the bottom
    lassign [dict get $feedback ends] low1 high1 low2 high2 low3 high3
    paint_box metal1 [lindex $high1 0] [lindex $high1 1] [lindex $high2 2] [lindex $high2 3]
    paint_box metal1 [lindex $low2 0] [lindex $low2 1] [lindex $low3 2] [lindex $low3 3]
    wire runs $mirror_gates d1 $low1
    wire runs $middle d2 $high3
    wire runs $middle vss [lindex [dict get $feedback ring] end]
    wire runs $middle vdd [lindex [dict get [lindex $mirror 0] ring] 0]

    # loads, first half from vdd, second half to the output, dummies tied to their ring
    foreach device $loads {
        lassign [dict get $device ends] lower upper_end
        set group [dict get $device group]
        set side [dict get $device side]
        if {$side eq "dummy"} {
            set ring [lindex [dict get $device ring] [expr {[dict get $device half] == 1 ? 0 : "end"}]]
            foreach end [list $lower $upper_end] {
                paint_box metal1 [lindex $ring 0] [lindex $end 1] [lindex $end 2] [lindex $end 3]
            }
            if {[dict get $device half] == 1} {wire runs $middle vss $ring}
            continue
        }
        set output [dict get {preamp {a trimn b trimp} gain {a gn b gp}} $group $side]
        wire runs $middle [expr {[dict get $device half] == 1 ? "vdd" : $output}] $upper_end
        wire runs [expr {$group eq "preamp" ? $preamp_mid : $gain_mid}] r$group$side $lower
    }

    # ports, each a spine down to the bottom edge
    set port_x [dict create vss -240 inp 40 inn 240 ib 440]
    set gap [expr {([row_edge $preamp_row 2] + [row_edge $gain_row 0]) / 2}]
    dict set port_x trimp [expr {$gap - 100}]
    dict set port_x trimn [expr {$gap + 100}]
    set out_x [cx [lindex [dict get [find_device $mirror xm5p] sd] 0]]
    dict set port_x out $out_x
    dict set port_x vdd [expr {[lindex [dict get $feedback box] 2] + 200}]
    set port_tracks [dict create \
        vss [list $middle vss $upper vss $upper tail_vss] \
        inp [list $upper inp] inn [list $upper inn] ib [list $upper ib $bias ib] \
        trimp [list $middle trimp] trimn [list $middle trimn] out [list $mirror_gates out $upper out] \
        vdd [list $middle vdd $mirror_gates vdd]]
    set ports {}
    foreach net {vss inp inn ib trimp trimn out vdd} {
        set x [dict get $port_x $net]
        set tracks [dict get $port_tracks $net]
        set top_y [tcl::mathfunc::max {*}[lmap {heights name} $tracks {dict get $heights $name}]]
        riser runs $x [expr {$edge + 40}] $top_y $tracks
        label_at $net metal3 $x [expr {$edge + 100}]
        dict set ports $net [list [list metal3 [expr {$x - 40}] $edge [expr {$x + 40}] [expr {$top_y + 40}]]]
    }

    # inner spines
    set cross [lindex [dict get [find_device $signal xmxa] box] 0]
    foreach {net x} [list gn [expr {$cross - 100}] gp [expr {$cross + 100}] \
            t1 [expr {($gap + [row_edge $preamp_row 0]) / 2}] \
            tx [lindex [dict get [find_device $signal xmxb] box] 0] \
            t3 [lindex [dict get [find_device $signal xm3b] box] 0]] {
        riser runs $x [dict get $middle $net] [dict get $upper $net] [list $middle $net $upper $net]
    }
    set x [cx [lindex [dict get [lindex $mirror 0] sd] 1]]
    riser runs $x [dict get $mirror_gates dm] [dict get $middle dm] [list $mirror_gates dm $middle dm]
    # d1 rises on the left of its inverter and the output on the right, with a vss spine between
    # them, because two bare spines side by side coupled 2.4 fF from the output back to d1 and
    # closed a positive loop round both inverters
    set d1_x [expr {[lindex [dict get [find_device $signal xm4n] box] 0] + 40}]
    riser runs $d1_x [dict get $mirror_gates d1] [dict get $upper d1] [list $mirror_gates d1 $middle d1 $upper d1]
    set shield_x [expr {[lindex [dict get [find_device $signal xm4n] box] 2] - 60}]
    riser runs $shield_x [dict get $mirror_gates vdd] [dict get $upper vss] [list $middle vss $upper vss]
    puts "LAYOUT comparator d1 riser $d1_x shield $shield_x out port $out_x"

    # tracks
    foreach {a b} {trimn trimp gn gp} {pair_runs runs $middle $a $b}
    foreach {a b} {inp inn gn gp} {pair_runs runs $upper $a $b}
    # tracks that share a level must not meet, or their nets are shorted
    set spans {}
    foreach {key ends} $runs {
        set xs [lmap end $ends {lindex $end 0}]
        lassign $key net y
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        foreach {other span} $spans {
            lassign $other other_net other_y
            lassign $span o1 o2
            if {$other_y == $y && $other_net ne $net && $x1 - 50 < $o2 + 80 && $o1 - 50 < $x2 + 80} {
                error "comparator: the tracks of $net and $other_net meet at y $y"
            }
        }
        lappend spans $key [list $x1 $x2]
        track $x1 $x2 $y
    }

    select top cell
    set box [box values]
    select clear
    return [dict create box $box ports $ports]
}
