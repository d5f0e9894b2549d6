# heights of a channel's levels from y0 up; a level holds nets whose tracks do not overlap
proc lay_channel {levelVar name y0 levels} {
    upvar $levelVar level
    set y [expr {$y0 + 150}]
    foreach group $levels {
        foreach net $group {dict set level $name $net $y}
        incr y 112
    }
    expr {$y - 112 + 150}
}

# devices abutted from x at y, each given as name, generator and parameters
proc place_row {x y entries} {
    set widths {}
    foreach {- - params} $entries {lappend widths [dict get $params w]}
    set devices {}
    set index 0
    foreach {name generator params} $entries {
        # a device beside a wider one leaves their shared ring side to it, because two contact
        # rows of different lengths on one side break the cut spacing in the GDS
        set w [lindex $widths $index]
        set sides {botc 0 viagl 100 viagr 100}
        if {$index > 0 && [lindex $widths $index-1] > $w} {dict set sides glc 0; dict set sides viagl 0}
        if {$index < [llength $widths] - 1 && [lindex $widths $index+1] > $w} {dict set sides grc 0; dict set sides viagr 0}
        incr index
        set dev [device $name $generator $x $y {*}[dict merge $params $sides]]
        lappend devices $dev
        set x [lindex [dict get $dev box] 2]
    }
    return $devices
}

proc row_top {devices} {
    set top 0
    foreach dev $devices {set top [expr {max($top, [lindex [dict get $dev box] 3])}]}
    return $top
}

# stripes to the channel below, the gate to the channel above; "-" leaves a terminal alone
proc hook {hooksVar dev below nets above gate} {
    upvar $hooksVar hooks
    foreach net $nets terminal [dict get $dev sd] {
        if {$net ni {- ""}} {lappend hooks $below $net $terminal}
    }
    if {$gate ne "-"} {lappend hooks $above $gate [gate_bar $dev]}
}

# gate, drain and source of a dummy onto its guard ring
proc plate {dev} {
    lassign [dict get $dev box] x1 - x2 -
    set y1 [lindex [dict get $dev sd] 0 1]
    set y2 [lindex [dict get $dev gate] 0 3]
    paint_box metal1 $x1 $y1 $x2 $y2
    return [expr {($y1 + $y2) / 2}]
}

# an outer stripe onto the guard ring beside it
proc tie_source {dev {side left}} {
    lassign [dict get $dev box] x1 - x2 -
    if {$side eq "left"} {
        lassign [lindex [dict get $dev sd] 0] - y1 x y2
        paint_box metal1 $x1 $y1 $x $y2
    } else {
        lassign [lindex [dict get $dev sd] end] x y1 - y2
        paint_box metal1 $x $y1 $x2 $y2
    }
}

# right stripe up to the gate pad
proc tie_diode {dev} {
    lassign [lindex [dict get $dev sd] end] - y1 x2 y2
    lassign [lindex [dict get $dev gate] end] - - gx2 gy2
    paint_box metal1 [expr {$gx2 - 46}] [expr {$y2 - 20}] $x2 $gy2
}

# a via stack from metal1 at x y to a spine passing over it
proc drop {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 40}] [expr {$x + 26}] [expr {$y + 40}]
    paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    track $x $x $y
}

# nu below the row when the row below has units, then the row's drains
proc array_levels {below row} {
    set levels {}
    if {[lsearch -not $below d] >= 0} {lappend levels nu}
    foreach bit {5 4 3 2 1 0} {
        if {$bit in $row} {lappend levels s$bit}
    }
    return $levels
}

proc draw_trim_dac {cell scale} {
    load $cell -silent
    snap internal

    # unit array, top row first: 5 to 0 are the sources of that bit, u the bank's diode units, d a dummy
    set plan {
        {d d d d d d d d d d d}
        {d 5 u 3 5 d 5 4 u 5 d}
        {d 4 2 4 5 4 u 5 2 4 d}
        {d 5 1 3 u 5 5 3 5 3 d}
        {d u 5 4 5 u 5 u 5 u d}
        {d 5 4 5 4 0 4 5 4 5 d}
        {d u 5 u 5 u 5 4 5 u d}
        {d 3 5 3 5 5 u 3 1 5 d}
        {d 4 2 5 u 4 5 4 2 4 d}
        {d 5 u 4 5 d 5 3 u 5 d}
        {d d d d d d d d d d d}
    }

    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set minimum {w 0.42 l 0.15}
    # abutment pitch of an l 4 unit and of a minimum switch
    set unit 1086
    set step 316
    set width [expr {[llength [lindex $plan 0]] * $unit}]
    set centre [expr {$width / 2}]
    set level {}
    set hooks {}
    set drops {}

    # nmos drains and the resistor's lower heads
    set y [lay_channel level a0 0 {{va nu} vss {ib codeb4 codeb2 codeb0} {pr codeb5 codeb3 codeb1 calb}}]

    # nmos row: each inverter under the switch that its input drives, then the reference
    set entries {}
    foreach bit {5 4 3 2 1 0} {lappend entries xin$bit $nfet $minimum}
    lappend entries filler_n $nfet $minimum xinc $nfet $minimum
    lappend entries xmr $nfet {w 2 l 0.5 nf 4} xmb $nfet {w 2 l 0.5} xmk $nfet {w 2.5 l 0.5}
    lappend entries xmdc $nfet {w 2 l 1 nf 4} xmd $nfet {w 2 l 1 nf 4}
    set nrow [place_row [expr {$centre - 7 * $step}] $y $entries]
    foreach bit {5 4 3 2 1 0} dev [lrange $nrow 0 5] {
        hook hooks $dev a0 [list vss codeb$bit] b code$bit
        set local(codeb$bit) [lindex [dict get $dev box] 2]
    }
    plate [lindex $nrow 6]
    hook hooks [lindex $nrow 7] a0 {vss calb} b cal
    set local(calb) [lindex [dict get [lindex $nrow 7] box] 2]
    lassign [lrange $nrow 8 end] xmr xmb xmk xmdc xmd
    hook hooks $xmr a0 {vss pr vss pr vss} b ib
    hook hooks $xmb a0 {vss ib} b ib
    hook hooks $xmk a0 {vss nu} b ib
    hook hooks $xmdc a0 {vss nu vss nu vss} b va
    hook hooks $xmd a0 {vss va vss va vss} b va
    lappend hooks a0 vss [lindex [dict get [lindex $nrow 0] ring] 0]
    set ntop [row_top $nrow]

    # reference resistor, three segments in series
    set x [expr {[lindex [dict get $xmd box] 2] + 400}]
    set res [device xrt sky130_fd_pr__res_high_po_0p35 $x 100 l 13.45 nx 3 viagl 100 viagr 100]
    lassign [dict get $res ends] low1 high1 low2 high2 low3 high3
    lassign [dict get $res ring] ring_left ring_right
    paint_box metal1 [lindex $high1 0] [lindex $high1 1] [lindex $high2 2] [lindex $high2 3]
    paint_box metal1 [lindex $low2 0] [lindex $low2 1] [lindex $low3 2] [lindex $low3 3]
    paint_box metal1 [lindex $high3 0] [lindex $high3 1] [lindex $ring_right 2] [lindex $high3 3]
    lappend hooks a0 va $low1 a0 vss $ring_left

    # nmos gates below, pmos drains above
    set y [lay_channel level b $ntop {{code5 code4 code3 code2 code1 code0 cal ib} va
        {codeb4 codeb2 codeb0 nu} {codeb5 codeb3 codeb1 calb pr} vdd}]

    # pmos row, columns as the nmos row's
    set entries {}
    foreach bit {5 4 3 2 1 0} {lappend entries xip$bit $pfet {w 0.84 l 0.15}}
    lappend entries filler_p $pfet {w 0.84 l 0.15} xipc $pfet {w 0.84 l 0.15}
    lappend entries xpa $pfet {w 2 l 1 nf 2} xpr $pfet {w 2 l 1 nf 2} xpx $pfet {w 2 l 1 nf 2}
    set prow [place_row [expr {$centre - 7 * $step}] $y $entries]
    foreach bit {5 4 3 2 1 0} dev [lrange $prow 0 5] {
        hook hooks $dev b [list vdd codeb$bit] c code$bit
    }
    plate [lindex $prow 6]
    hook hooks [lindex $prow 7] b {vdd calb} c cal
    lassign [lrange $prow 8 end] xpa xpr xpx
    hook hooks $xpa b {vdd va vdd} c pr
    hook hooks $xpr b {vdd pr vdd} c pr
    hook hooks $xpx b {vdd nu vdd} c pr
    lappend hooks b vdd [lindex [dict get [lindex $prow 0] ring] 0]

    # pmos gates, then the inverter outputs crossing to the right half
    set y [lay_channel level c [row_top $prow] {{code5 code4 code3 code2 code1 code0 cal pr}
        calb codeb0 codeb1 codeb2 codeb3 codeb4 codeb5}]
    set y [expr {max($y, [lindex [dict get $res box] 3] + 300)}]

    # unit array, bottom row first
    set rows [lreverse $plan]
    set count {}
    for {set n 0} {$n < [llength $rows]} {incr n} {
        set symbols [lindex $rows $n]
        if {$n > 0} {
            set y [lay_channel level ch$n $y [array_levels [lindex $rows $n-1] $symbols]]
        }
        set entries {}
        foreach symbol $symbols {
            dict incr count $symbol
            set index [dict get $count $symbol]
            switch $symbol {
                d {lappend entries dummy_${n}_$index $nfet {w 1 l 4}}
                u {lappend entries [format xmu%02d [expr {$index - 1}]] $nfet [list w [expr {1.0 / $scale}] l 4]}
                default {lappend entries [format xs%s_%02d $symbol [expr {$index - 1}]] $nfet {w 1 l 4}}
            }
        }
        set devices [place_row 0 $y $entries]
        set above ch[expr {$n + 1}]
        foreach symbol $symbols dev $devices {
            switch $symbol {
                d {set middle [plate $dev]}
                u {tie_source $dev; tie_diode $dev; hook hooks $dev - {- -} $above nu}
                default {tie_source $dev; hook hooks $dev ch$n [list - s$symbol] $above nu}
            }
        }
        # both end dummies onto the outer vss spines
        foreach x [list [expr {$unit / 2}] [expr {$width - $unit / 2}]] {
            drop $x $middle
            dict lappend drops $x $middle
        }
        foreach bit {5 4 3 2 1 0} {
            if {$bit in $symbols} {lappend active($bit) ch$n}
        }
        set y [row_top $devices]
    }
    set top_dummies $middle

    # steering switches, the trimn half mirroring the trimp half, with the half units at the ends.
    # A half unit's error shifts the code that calibration settles on, so it needs no place in the
    # array, and its drain on trimn stays beside the switches
    # an empty level keeps the trim tracks off the s5 track below them
    set y [lay_channel level s $y {sh s0 s1 s2 s3 s4 s5 {} {trimp trimn}}]
    set half {w 0.5 l 4}
    set entries [list dummy_left $nfet $half xhc $nfet $half]
    foreach bit {5 4 3 2 1 0 h} {lappend entries xwp$bit $nfet $minimum}
    foreach bit {h 0 1 2 3 4 5} {lappend entries xwn$bit $nfet $minimum}
    lappend entries xhf $nfet $half dummy_right $nfet $half
    set srow [place_row [expr {$centre - 7 * $step - 2 * $unit}] $y $entries]
    lassign $srow dummy_left xhc
    lassign [lrange $srow end-1 end] xhf dummy_right
    tie_source $xhc
    hook hooks $xhc s {- sh} - -
    tie_source $xhf right
    hook hooks $xhf s {trimn -} - -
    foreach dev [list $xhc $xhf] {
        set pad [gate_bar $dev]
        set x [cx $pad]
        set y_pad [expr {([lindex $pad 1] + [lindex $pad 3]) / 2}]
        drop $x $y_pad
        lappend half_gates $x $y_pad
    }
    foreach bit {5 4 3 2 1 0} dev [lrange $srow 2 7] {
        hook hooks $dev s [list trimp s$bit] d code$bit
        set gate(code$bit) [cx [gate_bar $dev]]
    }
    hook hooks [lindex $srow 8] s {trimp sh} d calb
    hook hooks [lindex $srow 9] s {sh trimn} d cal
    set gate(calb) [cx [gate_bar [lindex $srow 8]]]
    set gate(cal) [cx [gate_bar [lindex $srow 9]]]
    foreach bit {0 1 2 3 4 5} dev [lrange $srow 10 15] {
        hook hooks $dev s [list s$bit trimn] d codeb$bit
        set gate(codeb$bit) [cx [gate_bar $dev]]
    }
    foreach dev [list $dummy_left $dummy_right] {
        set x [cx [dict get $dev box]]
        foreach y_drop [list [plate $dev] $top_dummies] {
            drop $x $y_drop
            dict lappend drops $x $y_drop
        }
    }
    set trim [cx [lindex [dict get $xhf sd] 0]]
    set y [lay_channel level d [row_top $srow] {{code5 code4 code3 code2 code1 code0 calb cal
        codeb0 codeb1 codeb2 codeb3 codeb4 codeb5}}]
    set y_top $y

    # stubs to their tracks
    set reach {}
    foreach {channel net terminal} $hooks {
        stub $terminal [dict get $level $channel $net]
        dict lappend reach [list $channel $net] [cx $terminal]
    }

    # spines: net, x, channels, edge reached, further via heights
    set spines {}
    foreach bit {5 4 3 2 1 0} {
        lappend spines code$bit $gate(code$bit) {b c d} bottom {}
        lappend spines codeb$bit $local(codeb$bit) {a0 b c} {} {}
        lappend spines codeb$bit $gate(codeb$bit) {c d} {} {}
    }
    lappend spines cal $gate(cal) {b c d} bottom {}
    lappend spines calb $local(calb) {a0 b c} {} {} calb $gate(calb) {c d} {} {}
    foreach bit {0 1 2 3 4 5} offset {-2 2 -3 3 -4 4} {
        lappend spines s$bit [expr {$centre + $offset * $step}] [concat $active($bit) s] {} {}
    }
    # trimp ends over the mirror of xhf's drain, so both tracks have the same length
    lappend spines trimp [expr {2 * $centre - $trim}] s top {}
    lappend spines trimn $trim s top {}
    # nu over each half unit's gate, down through the array
    set nu_channels {}
    for {set n 2} {$n < [llength $rows]} {incr n} {lappend nu_channels ch$n}
    lassign $half_gates x_left y_left x_right y_right
    lappend spines nu $x_left $nu_channels {} $y_left
    lappend spines nu $x_right [concat a0 b $nu_channels] {} $y_right
    lappend spines va [expr {$centre + 11 * $step}] {a0 b} {} {}
    lappend spines pr [expr {$centre + 4 * $step}] {a0 b c} {} {}
    lappend spines ib [expr {$centre + 10 * $step}] {a0 b} top {}
    lappend spines vdd [expr {$centre - 10 * $step}] {b} top {}
    dict for {x heights} $drops {
        lappend spines vss $x [expr {$x < $unit || $x > $width - $unit ? "a0" : ""}] top $heights
    }

    set ports {}
    foreach {net x channels edge extra} $spines {
        set vias $extra
        foreach channel $channels {
            lappend vias [dict get $level $channel $net]
            dict lappend reach [list $channel $net] $x
        }
        set y1 [tcl::mathfunc::min {*}$vias]
        set y2 [tcl::mathfunc::max {*}$vias]
        switch $edge {
            top {set y2 [expr {$y_top - 40}]}
            bottom {set y1 40}
        }
        spine $x $y1 $y2 $vias
        if {$edge ne ""} {
            dict lappend ports $net [list metal3 [expr {$x - 40}] [expr {$y1 - 40}] [expr {$x + 40}] [expr {$y2 + 40}]]
        }
    }

    # tracks
    dict for {key xs} $reach {
        lassign $key channel net
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $level $channel $net]
    }

    # port labels at the edge each spine reaches
    dict for {net boxes} $ports {
        foreach access $boxes {
            lassign $access - x1 y1 x2 y2
            set y [expr {$y1 == 0 ? 100 : $y2 - 100}]
            label_at $net metal3 [expr {($x1 + $x2) / 2}] $y
            if {$net ne "vss"} break
        }
    }

    select top cell
    set box [box values]
    select clear
    return [dict create box $box ports $ports]
}
