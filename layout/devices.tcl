# drawing helpers for the comparator pair: the kit's generated devices, wired by straight runs
# every coordinate is in magic's internal units of 5 nm

proc um {x} {expr {int(round($x * 200))}}

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# rectangles of a generated cell, by layer, read from the file that magic writes of it
proc cell_rects {cell} {
    writeall force $cell
    set rects [dict create]
    set layer ""
    set fh [open $cell.mag]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set rects fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $fh
    file delete $cell.mag
    return $rects
}

proc touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc layer_rects {rects layer} {
    expr {[dict exists $rects $layer] ? [dict get $rects $layer] : {}}
}

# the metal1 of each contact stack that lands on the given layers, as one box each, moved by dx dy
proc metal_on {rects layers dx dy} {
    set found {}
    foreach layer $layers {
        foreach c [layer_rects $rects $layer] {
            set stack {}
            foreach v [layer_rects $rects viali] {
                if {[touches $v $c]} {lappend stack $v}
            }
            if {$stack eq {}} continue
            set pieces $stack
            foreach m [layer_rects $rects metal1] {
                foreach v $stack {
                    if {[touches $m $v]} {lappend pieces $m; break}
                }
            }
            lassign [lindex $pieces 0] x1 y1 x2 y2
            foreach p $pieces {
                lassign $p a b c2 d
                set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
                set x2 [expr {max($x2,$c2)}]; set y2 [expr {max($y2,$d)}]
            }
            lappend found [list [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
        }
    }
    return [lsort -integer -index 0 [lsort -unique $found]]
}

# a device with the lower left of its abutment box at x y; returns its terminals:
# sd, the diffusion stripes left to right; gate, the gate pads left to right; ends, a resistor's
# heads, segment by segment from the left and the lower head first; ring, the guard ring's
# metal, where it has some; box, the abutment box
proc device {name generator x y args} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set cell [instance list celldef]
    set rects [cell_rects $cell]
    lassign [dict get $rects fixed] fx1 fy1 fx2 fy2
    set dx [expr {$x - $fx1}]
    set dy [expr {$y - $fy1}]
    select clear
    set sd [metal_on $rects {ndiffc pdiffc} $dx $dy]
    set gate [metal_on $rects {polycont} $dx $dy]
    set ends [lsort -integer -index 0 [lsort -integer -index 1 [metal_on $rects {xpolycontact} $dx $dy]]]
    set ring [metal_on $rects {psubdiffcont nsubdiffcont} $dx $dy]
    return [dict create name $name sd $sd gate $gate ends $ends ring $ring \
        box [list $x $y [expr {$x+$fx2-$fx1}] [expr {$y+$fy2-$fy1}]]]
}

proc cx {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2}}

# a metal2 track, wide enough to land a via, and long enough past its last one
proc track {x1 x2 y} {
    paint_box metal2 [expr {$x1 - 50}] [expr {$y - 30}] [expr {$x2 + 50}] [expr {$y + 30}]
}

# a metal1 stub from a terminal straight up or down to a track at y, with its via
proc stub {terminal y} {
    set x [cx $terminal]
    lassign $terminal x1 y1 x2 y2
    if {$y < $y1} {
        paint_box metal1 [expr {$x-23}] [expr {$y-40}] [expr {$x+23}] $y2
    } else {
        paint_box metal1 [expr {$x-23}] $y1 [expr {$x+23}] [expr {$y+40}]
    }
    paint_box metal1 [expr {$x-26}] [expr {$y-40}] [expr {$x+26}] [expr {$y+40}]
    paint_box via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

# a metal3 spine at x between two heights, with a via down to a metal2 track at each of the listed heights
proc spine {x y1 y2 {vias {}}} {
    paint_box metal3 [expr {$x-40}] [expr {min($y1,$y2)-40}] [expr {$x+40}] [expr {max($y1,$y2)+40}]
    foreach y $vias {
        paint_box via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    }
}

# a bar joining a device's gate pads
proc gate_bar {dev} {
    set gates [dict get $dev gate]
    foreach g $gates {
        if {[lindex $g 1] != [lindex $gates 0 1]} {
            error "[dict get $dev name]: the generator staggers its gate contacts; draw single fingers"
        }
    }
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates end] - - x2 y2
    paint_box metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc label_at {name layer x y} {
    box values [expr {$x-20}] [expr {$y-20}] [expr {$x+20}] [expr {$y+20}]
    label $name c $layer
    port make
}

# one row of abutted devices from x y, left to right; each entry is
# {instance generator {parameters} {stripe nets, left to right} gate net}
# devices of one kind abut and share their ring; unlike ones stand 0.5 um apart, because guard
# rings of unequal height may not partly overlap between cells
proc row {entries x y} {
    set devices {}
    set last ""
    foreach entry $entries {
        lassign $entry name generator parameters nets gate
        if {$last ne "" && $last ne [list $generator $parameters]} {incr x 100}
        set last [list $generator $parameters]
        set dev [device $name $generator $x $y {*}$parameters botc 0 viagl 100 viagr 100]
        dict set dev nets $nets
        dict set dev gatenet $gate
        lappend devices $dev
        set x [lindex [dict get $dev box] 2]
    }
    return $devices
}

# stubs from each stripe to its net's track below the row, from each gate to its track above,
# and from the outer guard ring to the ring net's track; every landing is kept for the tracks
proc wire_row {devices below above ringnet} {
    global landings
    foreach dev $devices {
        foreach stripe [dict get $dev sd] net [dict get $dev nets] {
            set y [dict get $below $net]
            stub $stripe $y
            dict lappend landings [list $net $y] [cx $stripe]
        }
        set net [dict get $dev gatenet]
        set y [dict get $above $net]
        set bar [gate_bar $dev]
        stub $bar $y
        dict lappend landings [list $net $y] [cx $bar]
    }
    set y [dict get $below $ringnet]
    foreach strip [list [lindex [dict get [lindex $devices 0] ring] 0] [lindex [dict get [lindex $devices end] ring] end]] {
        stub $strip $y
        dict lappend landings [list $ringnet $y] [cx $strip]
    }
}

# each net's spine from the cell's bottom edge to the highest track of all, so that mirrored
# spines cross the same tracks, and every track drawn across its landings and its spine
proc spines_and_tracks {spine_x bottom} {
    global landings
    set ports {}
    set top $bottom
    dict for {key xs} $landings {set top [expr {max($top, [lindex $key 1])}]}
    dict for {net x} $spine_x {
        set heights {}
        dict for {key xs} $landings {
            lassign $key n y
            if {$n ne $net} continue
            lappend heights $y
            set xs [concat $xs $x]
            track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
        }
        spine $x $bottom $top $heights
        label_at $net metal3 $x [expr {$bottom + 40}]
        dict set ports $net [list [list metal3 [expr {$x-40}] $bottom [expr {$x+40}] [expr {$bottom+80}]]]
    }
    return $ports
}
