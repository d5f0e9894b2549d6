set here [file dirname [info script]]
source [file join $here devices.tcl]
source [file join $here input_gates.tcl]
source [file join $here comparator.tcl]
source [file join $here trim_dac.tcl]

# cal buffer: calb for comparator a's gates
proc draw_cal_buffer {cell} {
    global landings
    set landings [dict create]
    load $cell -silent
    snap internal
    set pitch 112
    set nrow [row [list [list xmcn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15} {calb vss} cal]] 0 0]
    lassign [dict get [lindex $nrow 0] box] - y0 - ytop
    wire_row $nrow [dict create calb [expr {$y0 - 60 - $pitch}] vss [expr {$y0 - 60 - 2*$pitch}]] \
        [dict create cal [expr {$ytop + 60 + $pitch}]] vss
    set yp [expr {$ytop + 60 + 2*$pitch + 60 + 3*$pitch + 60}]
    set prow [row [list [list xmcp sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15} {calb vdd} cal]] 0 $yp]
    lassign [dict get [lindex $prow 0] box] - - - ptop
    wire_row $prow [dict create calb [expr {$yp - 60 - $pitch}] vdd [expr {$yp - 60 - 2*$pitch}]] \
        [dict create cal [expr {$ptop + 60 + $pitch}]] vdd
    set spine_x [dict create vss -160 cal 0 calb 160 vdd 320]
    set ports [spines_and_tracks $spine_x [expr {$y0 - 60 - 3*$pitch}]]
    select top cell
    return [dict create box [box values] ports $ports]
}

# a cell placed with the lower left of its box at x y; returns its ports moved there
proc place {cell info x y} {
    lassign [dict get $info box] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    box values $x $y $x $y
    getcell $cell child 0 0 parent $dx $dy
    set ports [dict create]
    dict for {net shapes} [dict get $info ports] {
        foreach shape $shapes {
            lassign $shape layer a b c d
            dict lappend ports $net [list $layer [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
        }
    }
    return [dict create ports $ports box [list $x $y [expr {$x+$x2-$x1}] [expr {$y+$y2-$y1}]]]
}

# channel wiring: each access shape of a net runs on metal3 straight to the net's metal4 track,
# which spans them all; runs that would cross another net's run on metal3 stop the build
proc route_channel {connections tracks widths} {
    global runs
    dict for {net shapes} $connections {
        set y [dict get $tracks $net]
        set xs {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            if {$y < $y1} {set from $y; set to $y1} else {set from $y2; set to $y}
            foreach run $runs {
                lassign $run other rx rfrom rto
                if {$other ne $net && abs($rx - $x) < 140 && $from < $rto + 60 && $rfrom < $to + 60} {
                    error "channel: $net at x=$x crosses $other at x=$rx"
                }
            }
            lappend runs [list $net $x $from $to]
            paint_box metal3 [expr {$x-40}] [expr {$from-40}] [expr {$x+40}] [expr {$to+40}]
            paint_box via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}]
            lappend xs $x
        }
        set half [expr {[dict exists $widths $net] ? [dict get $widths $net] : 40}]
        paint_box metal4 [expr {[tcl::mathfunc::min {*}$xs]-60}] [expr {$y-$half}] [expr {[tcl::mathfunc::max {*}$xs]+60}] [expr {$y+$half}]
    }
}

# a port label on a top-cell metal4 box at the left end of a track
proc track_label {name x y} {
    paint_box metal4 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    label_at $name metal4 $x $y
}

if {[catch {
    foreach file [glob -nocomplain *.mag] {file delete $file}
    set info(gates) [draw_input_gates input_gates]
    set info(comparator) [draw_comparator comparator]
    set info(dac_a) [draw_trim_dac trim_dac_a 1]
    set info(dac_b) [draw_trim_dac trim_dac_b 2]
    set info(cal) [draw_cal_buffer cal_buffer]
    foreach c {gates comparator dac_a dac_b cal} {puts "LAYOUT $c box [dict get $info($c) box]"}

    load slicer_pair -silent
    snap internal
    set runs {}
    set gap 400

    # upper row, bottoms at y = 0: cal buffer, then each half as input gates and comparator
    set cal [place cal_buffer $info(cal) 0 0]
    # the halves stand one pitch apart, so that both are drawn alike, and the pitch clears the
    # wider of the upper row and the trim DAC hung below it
    proc width {info} {lassign [dict get $info box] x1 - x2 -; expr {$x2 - $x1}}
    set pitch [expr {max([width $info(gates)] + $gap + [width $info(comparator)], [width $info(dac_a)]) + 2*$gap}]
    set start [expr {[lindex [dict get $cal box] 2] + $gap}]
    foreach half {a b} {
        set gates($half) [place input_gates $info(gates) $start 0]
        set x [expr {[lindex [dict get $gates($half) box] 2] + $gap}]
        set comp($half) [place comparator $info(comparator) $x 0]
        incr start $pitch
    }

    # channel tracks under the upper row, top to bottom; the trim DAC hangs below the last
    set names {cap can in_p in_n out calb cal vcm ib trimp trimn vdd vss}
    set tracks [dict create]
    set y -300
    foreach name $names {
        if {$name in {vdd vss}} {incr y -80}
        dict set tracks $name $y
        incr y [expr {$name in {vdd vss} ? -240 : -160}]
    }
    set widths [dict create vdd 100 vss 100]

    # each trim DAC centred under its comparator's trim nodes
    foreach half {a b} {
        set cp [dict get $comp($half) ports]
        set ctrim [expr {([cx [lrange [lindex [dict get $cp trimp] 0] 1 4]] + [cx [lrange [lindex [dict get $cp trimn] 0] 1 4]]) / 2}]
        set dinfo $info(dac_$half)
        set dp [dict get $dinfo ports]
        set dtrim [expr {([cx [lrange [lindex [dict get $dp trimp] 0] 1 4]] + [cx [lrange [lindex [dict get $dp trimn] 0] 1 4]]) / 2}]
        lassign [dict get $dinfo box] x1 y1 x2 y2
        set dac($half) [place trim_dac_$half $dinfo [expr {$x1 + $ctrim - $dtrim}] [expr {$y - 300 - ($y2 - $y1)}]]
    }

    # the channel's connections
    set connections [dict create]
    proc join_to {net shapes} {
        upvar connections connections
        foreach shape $shapes {dict lappend connections $net $shape}
    }
    set cp [dict get $cal ports]
    foreach net {cal calb vdd vss} {join_to $net [dict get $cp $net]}
    foreach half {a b} {
        set gp [dict get $gates($half) ports]
        set kp [dict get $comp($half) ports]
        set dp [dict get $dac($half) ports]
        join_to cap_$half [concat [dict get $gp outp] [dict get $kp inp]]
        join_to can_$half [concat [dict get $gp outn] [dict get $kp inn]]
        join_to in_p_$half [dict get $gp inp]
        join_to in_n_$half [dict get $gp inn]
        join_to out_$half [dict get $kp out]
        foreach net {trimp trimn ib} {join_to ${net}_$half [concat [dict get $kp $net] [dict get $dp $net]]}
        foreach net {vdd vss} {join_to $net [concat [dict get $gp $net] [dict get $kp $net] [dict get $dp $net]]}
        join_to vcm [dict get $gp vcm]
    }
    set gp [dict get $gates(a) ports]
    join_to calb [concat [dict get $gp gs_n] [dict get $gp gh_p]]
    join_to cal [concat [dict get $gp gs_p] [dict get $gp gh_n]]
    set gp [dict get $gates(b) ports]
    join_to vdd [concat [dict get $gp gs_n] [dict get $gp gh_p]]
    join_to vss [concat [dict get $gp gs_p] [dict get $gp gh_n]]

    # the calibration control reaches the DACs from below, up a riser at the left end
    set ycal [expr {min([lindex [dict get $dac(a) box] 1], [lindex [dict get $dac(b) box] 1]) - 400}]
    set riser [expr {min(0, [lindex [dict get $dac(a) box] 0]) - 600}]
    set bottom [dict create cal [list [list metal3 [expr {$riser-40}] $ycal [expr {$riser+40}] [expr {$ycal+80}]]]]
    foreach half {a b} {
        dict lappend bottom cal {*}[dict get [dict get $dac($half) ports] cal]
    }
    set track_y [dict create]
    dict for {net shapes} $connections {
        regsub {_[ab]$} $net {} name
        dict set track_y $net [dict get $tracks $name]
    }
    route_channel $connections $track_y $widths
    route_channel $bottom [dict create cal $ycal] {}
    paint_box metal3 [expr {$riser-40}] [expr {$ycal-40}] [expr {$riser+40}] [expr {[dict get $tracks cal]+40}]
    paint_box via3 [expr {$riser-32}] [expr {[dict get $tracks cal]-32}] [expr {$riser+32}] [expr {[dict get $tracks cal]+32}]
    paint_box metal4 [expr {$riser-60}] [expr {[dict get $tracks cal]-40}] [lindex [dict get $cal box] 2] [expr {[dict get $tracks cal]+40}]

    # ports
    foreach {net name} {in_p_a a_inp in_n_a a_inn in_p_b b_inp in_n_b b_inn out_a dnow out_b dlate ib_a ib_ca ib_b ib_cb} {
        set x [expr {[lindex [dict get $connections $net] 0 1] + 40}]
        track_label $name $x [dict get $track_y $net]
    }
    foreach net {vdd vss vcm cal} {
        track_label $net [expr {[lindex [dict get $connections $net] 0 1] + 40}] [dict get $tracks $net]
    }
    foreach half {a b} {
        foreach bit {5 4 3 2 1 0} {
            lassign [lindex [dict get [dict get $dac($half) ports] code$bit] 0] layer x1 y1 x2 y2
            paint_box metal3 $x1 $y1 $x2 [expr {$y1 + 80}]
            label_at trim_$half$bit metal3 [expr {($x1+$x2)/2}] [expr {$y1 + 40}]
        }
    }

    select top cell
    puts "LAYOUT box [box values]"
    gds write slicer_pair.gds
} problem]} {
    puts "LAYOUT ERROR: $problem"
}
quit -noprompt
