# series and shunt gates in front of one comparator; the same cell serves both comparators,
# and the top cell ties the gate nets: to cal and calb for comparator a, to the rails for b
proc draw_input_gates {cell} {
    global landings
    set landings [dict create]
    load $cell -silent
    snap internal
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set pitch 112

    # nfet row
    set nrow [row [list \
        [list xhnp $n {w 0.42 l 0.15} {outp vcm} gh_n] \
        [list xsnp $n {w 4 l 0.15} {inp outp} gs_n] \
        [list xsnn $n {w 4 l 0.15} {outn inn} gs_n] \
        [list xhnn $n {w 0.42 l 0.15} {vcm outn} gh_n]] 0 0]
    set y0 [lindex [dict get [lindex $nrow 0] box] 1]
    set ytop 0
    foreach dev $nrow {set ytop [expr {max($ytop, [lindex [dict get $dev box] 3])}]}
    set below [dict create]
    foreach net {outp outn inp inn vcm vss} k {1 1 2 2 3 4} {
        dict set below $net [expr {$y0 - 60 - $k*$pitch}]
    }
    set above [dict create gs_n [expr {$ytop + 60 + $pitch}] gh_n [expr {$ytop + 60 + 2*$pitch}]]
    wire_row $nrow $below $above vss

    # pfet row
    set yp [expr {$ytop + 60 + 3*$pitch + 60 + 5*$pitch + 60}]
    # the pfet row is centred over the nfet row, by its width from a first placement
    set ncentre [expr {([lindex [dict get [lindex $nrow 0] box] 0] + [lindex [dict get [lindex $nrow end] box] 2]) / 2}]
    # two tall fingers a side, because a wider cell brings its vss via too close to the dac's in the channel
    set pentries [list \
        [list xhpp $p {w 0.84 l 0.15} {outp vcm} gh_p] \
        [list xspp1 $p {w 24 l 0.15} {inp outp} gs_p] \
        [list xspp2 $p {w 24 l 0.15} {outp inp} gs_p] \
        [list xspn2 $p {w 24 l 0.15} {inn outn} gs_p] \
        [list xspn1 $p {w 24 l 0.15} {outn inn} gs_p] \
        [list xhpn $p {w 0.84 l 0.15} {vcm outn} gh_p]]
    set prow [row $pentries 0 $yp]
    set pwidth [expr {[lindex [dict get [lindex $prow end] box] 2] - [lindex [dict get [lindex $prow 0] box] 0]}]
    foreach dev $prow {
        select cell [dict get $dev name]
        delete
    }
    set prow [row $pentries [expr {$ncentre - $pwidth/2}] $yp]
    set ptop 0
    foreach dev $prow {set ptop [expr {max($ptop, [lindex [dict get $dev box] 3])}]}
    set pbelow [dict create]
    foreach net {outp outn inp inn vcm vdd} k {1 1 2 2 3 4} {
        dict set pbelow $net [expr {$yp - 60 - $k*$pitch}]
    }
    set pabove [dict create gs_p [expr {$ptop + 60 + $pitch}] gh_p [expr {$ptop + 60 + 2*$pitch}]]
    wire_row $prow $pbelow $pabove vdd

    # spines, mirrored about the cell's centre
    set spine_x [dict create]
    foreach net {vss inp outp gs_n gh_n vcm gh_p gs_p outn inn vdd} k {0 1 2 3 4 5 6 7 8 9 10} {
        dict set spine_x $net [expr {$ncentre + ($k-5)*160}]
    }
    set bottom [expr {$y0 - 60 - 5*$pitch}]
    set ports [spines_and_tracks $spine_x $bottom]
    select top cell
    return [dict create box [box values] ports $ports]
}
