# SIZES
set npn npn13g2_nx10          ;# make draws each npn cell that this script names
set nx [regsub {.*_nx} $npn {}]
set per_side 8               ;# devices a side in each row, even for A B B A
set pitch 24.0               ;# column pitch
set upper_y 10.7             ;# upper row origin, over the band of upper base resistors
set base_cap_w 21.0          ;# one piece at the upper bases over each column
set base_cap_l 4.5
set bypass_cap_w 20.0        ;# one bypass piece under each column
set bypass_cap_l 20.0
set rcb_w 4.0
set rcb_l 1.5
set rcbd_w 100.0
set rcbd_l 0.5
set rbu_w 20.0               ;# one upper base resistor under each upper device
set rbu_l 0.5
set re_w 87.0                ;# two emitter resistors
set re_l 0.5
set cm_w 8                ;# turn-off snubber at each mid node
set cm_l 8

# STRAPS
# Every column carries its current vertically over its full 18.5 um, because the thin metals
# take 2 mA/um and a device up to 30 mA. Only the top metals run currents along the row:
# the emitter strap on TopMetal1 to the emitter resistors, and the collector tracks on
# TopMetal2, sized for 100 mA a side.
set ve_strap {-6.0 0.4}
set bp_track {-5.4 -4.5}
set bn_track {-8.1 -7.2}
set mp_track {1.7 2.5}
set mn_track {3.3 4.1}
set rbu_y 5.6
set cb_line [list [expr {$rbu_y - $rbu_l / 2.0 - 0.425}] [expr {$rbu_y - $rbu_l / 2.0 - 0.055}]]
set cb_strap {5.6 11.3}
set cp_track [list [expr {$upper_y + 5.8}] [expr {$upper_y + 13.8}]]
# 5 um above cp: TopMetal2 lines over 5 um wide, side by side for more than 50 um (TM2.bR)
set cn_track [list [expr {$upper_y + 18.8}] [expr {$upper_y + 26.8}]]
set shield_bottom -10.0
set resistor_y -12.0
set bypass_top -18.0

set columns [expr {2 * $per_side}]

# DEVICE OUTLINE
# Offsets from the npn13G2 PCell origin (first emitter) for Nx emitters at 1.85 um.
set span [expr {($nx - 1) * 1.85}]
set strip_left -0.925
set strip_right [expr {$span + 0.925}]
set ring_left -3.15
set ring_right [expr {$span + 3.15}]
set centre [expr {$span / 2.0}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Metals low to high over one area, with the vias between them inset so that every cut
# keeps its end enclosure. TopVia1 needs 0.42 um of TopMetal1 around it (TV1.d).
proc stack {low high x1 y1 x2 y2} {
    for {set metal $low} {$metal <= $high} {incr metal} {
        rect metal$metal $x1 $y1 $x2 $y2
    }
    for {set metal $low} {$metal < $high} {incr metal} {
        set inset [expr {$metal == 5 ? 0.45 : ($metal == 6 ? 0.1 : 0.06)}]
        rect via$metal [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc device {name x y} {
    box values 0 0 0 0
    getcell $::npn child 0 0 parent $x $y
    identify $name
}

# Magic's generators draw about the cell origin, so each is moved to put its centre at x y.
proc generated {name generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

proc column_x {column} {
    return [expr {$column * $::pitch}]
}

drc off
gds readonly true
gds read build/npn/$npn.gds
load keepa_core
units microns

set last [expr {$columns - 1}]
set row_left [expr {[column_x 0] + $ring_left}]
set row_right [expr {[column_x $last] + $ring_right}]

# ROWS
# A B B A along both rows, each upper device over the lower one of the same side.
set count(p) 0
set count(n) 0
for {set column 0} {$column < $columns} {incr column} {
    set phase [expr {$column % 4}]
    set side [expr {($phase == 0 || $phase == 3) ? "p" : "n"}]
    set side_of($column) $side
    incr count($side)
    set number($column) $count($side)
    device xql$side$count($side) [column_x $column] 0
    device xqu$side$count($side) [column_x $column] $upper_y
}

# M2 terminal of a generated rppd centred at x y: top or bottom
proc terminal {w l x y end} {
    set half [expr {$w / 2.0 - 0.07}]
    set near [expr {$l / 2.0 + 0.055}]
    set far [expr {$l / 2.0 + 0.425}]
    if {$end eq "top"} {
        return [list [expr {$x - $half}] [expr {$y + $near}] [expr {$x + $half}] [expr {$y + $far}]]
    }
    return [list [expr {$x - $half}] [expr {$y - $far}] [expr {$x + $half}] [expr {$y - $near}]]
}

# COLUMNS
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set left [expr {$x + $strip_left}]
    set right [expr {$x + $strip_right}]
    set middle [expr {$x + $centre}]
    set side $side_of($column)

    # lower base from the middle of its strip down a neck to its track, under the other
    # track for n. The neck is the only base metal outside the device, because every fF on
    # the bases detunes the input match.
    lassign $bp_track bp_bottom bp_top
    lassign $bn_track bn_bottom bn_top
    if {$side eq "p"} {
        rect metal1 [expr {$middle - 1.5}] $bp_top [expr {$middle + 1.5}] -1.02
        stack 1 3 [expr {$middle - 1.5}] $bp_bottom [expr {$middle + 1.5}] $bp_top
    } else {
        rect metal1 [expr {$middle - 1.5}] $bn_top [expr {$middle + 1.5}] -1.02
        stack 1 3 [expr {$middle - 1.5}] $bn_bottom [expr {$middle + 1.5}] $bn_top
    }

    # lower collector to upper emitter on Metal3, tied to its side's mid track
    stack 1 2 $left 1.02 $right 3.0
    stack 2 3 $left 1.6 $right 3.0
    rect metal3 $left 1.6 $right [expr {$upper_y + 0.77}]
    stack 2 3 $left [expr {$upper_y - 0.785}] $right [expr {$upper_y + 0.77}]
    lassign [expr {$side eq "p" ? $mp_track : $mn_track}] bottom top
    stack 3 4 $left $bottom $right $top

    # upper base resistor: bottom terminal on the cb line, top terminal up to the base strip
    generated xrbu$side$number($column) sg13g2::rppd $middle $rbu_y w $rbu_w l $rbu_l bar 0
    lassign [terminal $rbu_w $rbu_l $middle $rbu_y top] x1 y1 x2 y2
    # The Metal2 ends 0.24 um below the upper emitter's, the spacing of lines wider than
    # 0.39 um (M2.e); the Metal1 goes on to the base bar.
    rect metal2 $x1 $y1 $x2 [expr {$upper_y - 1.025}]
    set x1 [expr {max($x1, $left)}]
    set x2 [expr {min($x2, $right)}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$upper_y - 1.9}] [expr {$x2 + 0.05}] [expr {$upper_y - 1.02}]
    rect via1 [expr {$x1 + 0.06}] [expr {$upper_y - 1.84}] [expr {$x2 - 0.06}] [expr {$upper_y - 1.085}]

    # upper collector up to its track; an n collector passes under the cp track in a neck
    set bottom [expr {$upper_y + 1.02}]
    set top [expr {$upper_y + 4.3}]
    rect metal1 $left $bottom $right $top
    stack 1 5 $left [expr {$bottom + 0.47}] $right $top
    set pad [expr {[lindex $cb_strap 1] - 0.8 + 1.7}]
    rect metal6 $left $pad $right [expr {[lindex $cp_track 0] - 1.0}]
    rect via5 [expr {$left + 0.45}] [expr {$pad + 0.45}] [expr {$right - 0.45}] [expr {$top - 0.1}]
    lassign $cp_track cp_bottom cp_top
    lassign $cn_track cn_bottom cn_top
    if {$side eq "p"} {
        stack 6 7 $left [expr {$cp_bottom - 1.0}] $right $cp_top
    } else {
        rect metal6 [expr {$middle - 3.0}] [expr {$cp_bottom - 1.0}] [expr {$middle + 3.0}] $cn_bottom
        stack 6 7 $left $cn_bottom $right $cn_top
    }

    # local cascode-base capacitor, bottom plate on the base strap, top plate to the shield
    set cap_y [expr {([lindex $cb_strap 0] + [lindex $cb_strap 1]) / 2.0}]
    generated xccbl[expr {$column + 1}] sg13g2::cap_cmim $middle $cap_y w $base_cap_w l $base_cap_l
    set half [expr {$base_cap_w / 2.0 - 0.3}]
    rect via6 [expr {$middle - $half}] [expr {$cap_y - $base_cap_l / 2.0 + 0.3}] \
        [expr {$middle + $half}] [expr {$cap_y + $base_cap_l / 2.0 - 0.3}]

    # bypass piece, bottom plate on cbd, top plate to the shield
    set cap_y [expr {$bypass_top - ($bypass_cap_l + 1.2) / 2.0}]
    generated xccb[expr {$column + 1}] sg13g2::cap_cmim $middle $cap_y w $bypass_cap_w l $bypass_cap_l
    set half [expr {$bypass_cap_w / 2.0 - 0.3}]
    set plate_top [expr {$cap_y + $bypass_cap_l / 2.0 - 0.3}]
    rect via6 [expr {$middle - $half}] [expr {$cap_y - $bypass_cap_l / 2.0 + 0.3}] \
        [expr {$middle + $half}] $plate_top
    rect metal7 [expr {$middle - 9.0}] $plate_top [expr {$middle + 9.0}] $shield_bottom
}

# GAPS
# The rings of the lower devices are substrate ties, contacted at their sides and run down
# the gaps on Metal1 to a rail over the resistor guard rings. Between upper devices the cb
# line rises to the base strap.
proc tie {x y1 y2} {
    rect psc [expr {$x + 0.07}] $y1 [expr {$x + 0.43}] $y2
}
set rail {-10.85 -9.8}
for {set gap 0} {$gap <= $columns} {incr gap} {
    set left [expr {$gap == 0 ? [column_x 0] + $ring_left : [column_x [expr {$gap - 1}]] + $ring_right - 0.5}]
    set right [expr {$gap == $columns ? [column_x $last] + $ring_right : [column_x $gap] + $ring_left + 0.5}]
    if {$gap > 0} {
        tie $left -2.4 -1.4
    }
    if {$gap < $columns} {
        tie [expr {$right - 0.5}] -2.4 -1.4
    }
    rect metal1 $left [lindex $rail 1] $right -1.4
}
set reach [expr {max($strip_right + 0.35, $centre + $rbu_w / 2.0 + 0.23)}]
for {set gap 1} {$gap < $columns} {incr gap} {
    set left [expr {[column_x [expr {$gap - 1}]] + $reach}]
    set right [expr {[column_x $gap] + $span - $reach}]
    stack 2 5 $left [expr {[lindex $cb_line 0] - 0.2}] $right [expr {[lindex $cb_strap 0] + 0.6}]
}

# ALONG THE ROWS
set strip_end [expr {[column_x $last] + $strip_right}]
rect metal3 $strip_left [lindex $bp_track 0] $strip_end [lindex $bp_track 1]
rect metal3 $strip_left [lindex $bn_track 0] $strip_end [lindex $bn_track 1]
rect metal4 $strip_left [lindex $mp_track 0] $strip_end [lindex $mp_track 1]
rect metal4 $strip_left [lindex $mn_track 0] $strip_end [lindex $mn_track 1]
rect metal2 $strip_left [lindex $cb_line 0] $strip_end [lindex $cb_line 1]
rect metal5 $strip_left [lindex $cb_strap 0] [expr {$row_right + 6.2}] [lindex $cb_strap 1]
rect metal7 $row_left [lindex $cp_track 0] $row_right [lindex $cp_track 1]
rect metal7 $row_left [lindex $cn_track 0] $row_right [lindex $cn_track 1]

# emitter strap, stacked from the emitters to TopMetal1
# It stops 0.6 um short of the mid straps, the spacing of metal over 10 um wide (M3.f).
lassign $ve_strap ve_bottom ve_top
rect metal2 $row_left -0.785 $row_right 0.77
stack 2 3 $strip_left -0.785 $strip_end $ve_top
stack 3 5 $strip_left -0.785 $strip_end $ve_top
stack 4 5 $row_left -1.4 $row_right $ve_top
rect metal6 $row_left $ve_bottom $row_right $ve_top
rect via5 [expr {$row_left + 0.45}] -1.3 [expr {$row_right - 0.45}] -0.02

# ground shield on TopMetal2 over the base capacitors, joined to the bypass by necks
rect metal7 $row_left $shield_bottom $row_right [expr {[lindex $cb_strap 1] - 0.8}]

# TURN-OFF SNUBBERS
# Both at the left end, mp nearer the row; the mn track runs on under the mp capacitor.
set snubber_right [expr {$row_left - 1.0}]
set snubber_y [expr {([lindex $mp_track 0] + [lindex $mn_track 1]) / 2.0}]
foreach name {xcmp xcmn} track [list $mp_track $mn_track] {
    set snubber_x [expr {$snubber_right - ($cm_w + 1.2) / 2.0}]
    generated $name sg13g2::cap_cmim $snubber_x $snubber_y w $cm_w l $cm_l
    set half [expr {$cm_w / 2.0 - 0.3}]
    rect via6 [expr {$snubber_x - $half}] [expr {$snubber_y - $cm_l / 2.0 + 0.3}] \
        [expr {$snubber_x + $half}] [expr {$snubber_y + $cm_l / 2.0 - 0.3}]
    rect metal7 [expr {$snubber_x - $half}] [expr {$snubber_y - $cm_l / 2.0 + 0.3}] $row_left \
        [expr {$snubber_y + $cm_l / 2.0 - 0.3}]
    rect metal4 [expr {$snubber_x - 2.0}] [lindex $track 0] $strip_left [lindex $track 1]
    rect via4 [expr {$snubber_x - 1.94}] [expr {[lindex $track 0] + 0.06}] \
        [expr {$snubber_x + 1.94}] [expr {[lindex $track 1] - 0.06}]
    set snubber_right [expr {$snubber_right - $cm_w - 1.2 - 0.8}]
}
set core_left [expr {$snubber_right + 0.8}]

# BYPASS
set bypass_left [expr {[column_x 0] + $centre - $bypass_cap_w / 2.0 - 0.6}]
set bypass_right [expr {[column_x $last] + $centre + $bypass_cap_w / 2.0 + 0.6}]
set cap_bottom [expr {$bypass_top - $bypass_cap_l - 1.2}]
rect metal5 $bypass_left $cap_bottom $bypass_right $bypass_top
set half [expr {$bypass_cap_w / 2.0 - 0.3}]
rect metal7 [expr {[column_x 0] + $centre - $half}] [expr {$cap_bottom + 0.9}] \
    [expr {[column_x $last] + $centre + $half}] [expr {$bypass_top - 0.9}]

# EMITTER RESISTORS
# Top terminal up to the emitter strap on TopMetal1, bottom terminal down to the shield.
set re_x(1) [expr {$strip_left + $re_w / 2.0 + 0.74}]
set re_x(2) [expr {$re_x(1) + $re_w + 20.0}]
foreach index {1 2} {
    set x $re_x($index)
    generated xre$index sg13g2::rppd $x $resistor_y w $re_w l $re_l bar 0
    lassign [terminal $re_w $re_l $x $resistor_y top] x1 y1 x2 y2
    set low $y1
    set high [expr {$resistor_y + 2.4}]
    rect metal2 $x1 $y1 $x2 $high
    stack 2 5 $x1 $low $x2 $high
    rect metal6 $x1 $low $x2 $ve_bottom
    rect via5 [expr {$x1 + 0.45}] [expr {$low + 0.42}] [expr {$x2 - 0.45}] [expr {$high - 0.1}]
    lassign [terminal $re_w $re_l $x $resistor_y bottom] x1 y1 x2 y2
    set low [expr {$resistor_y - 3.5}]
    set high $y2
    rect metal2 $x1 $low $x2 $y2
    stack 2 5 $x1 $low $x2 $high
    set tm_bottom [expr {$low - 0.8}]
    set tm_top [expr {$resistor_y - 1.4}]
    stack 6 7 $x1 $tm_bottom $x2 $tm_top
    rect via5 [expr {$x1 + 0.45}] [expr {$low + 0.1}] [expr {$x2 - 0.45}] [expr {$tm_top - 0.42}]
}

# DAMPING RESISTOR
# Top terminal cbyp, bottom terminal cbd down to the bypass plates.
set rcbd_x [expr {$strip_end - $rcbd_w / 2.0 - 0.74}]
generated xrcbd sg13g2::rppd $rcbd_x $resistor_y w $rcbd_w l $rcbd_l bar 0
lassign [terminal $rcbd_w $rcbd_l $rcbd_x $resistor_y bottom] rcbd_left y1 rcbd_right y2
stack 2 3 $rcbd_left [expr {$y2 - 1.245}] $rcbd_right $y2
rect metal3 $rcbd_left [expr {$bypass_top - 1.5}] $rcbd_right $y2
stack 3 5 $rcbd_left [expr {$bypass_top - 1.5}] $rcbd_right [expr {$bypass_top + 0.6}]

# FEED RESISTOR
# Top terminal cbyp, bottom terminal vdd.
set rcb_x [expr {$row_right + 0.6 + $rcb_w / 2.0 + 1.0}]
generated xrcb sg13g2::rppd $rcb_x $resistor_y w $rcb_w l $rcb_l bar 0
lassign [terminal $rcb_w $rcb_l $rcb_x $resistor_y top] x1 y1 rcb_right cbyp_top
set cbyp_bottom [lindex [terminal $rcbd_w $rcbd_l $rcbd_x $resistor_y top] 1]
rect metal2 [expr {$rcbd_right - 1.0}] $cbyp_bottom $rcb_right $cbyp_top
set cbyp_end [expr {$shield_bottom + 0.4}]
rect metal2 [expr {$rcb_x - 1.5}] $cbyp_top [expr {$rcb_x + 1.5}] $cbyp_end
lassign [terminal $rcb_w $rcb_l $rcb_x $resistor_y bottom] x1 y1 x2 vdd_top
rect metal2 $rcb_right [expr {$vdd_top - 0.37}] [expr {$rcb_right + 3.0}] $vdd_top

# SUBSTRATE TIE
# The rail joins the ties of the lower rings and the guard rings of the resistors below, and
# meets the shield over the damping resistor.
set tie_top [expr {$shield_bottom + 0.3}]
rect metal1 $row_left [lindex $rail 0] $rcbd_right [lindex $rail 1]
rect metal1 $rcbd_left [expr {$resistor_y + $rcbd_l / 2.0 + 0.9}] $rcbd_right $tie_top
rect metal1 $rcbd_right [expr {$resistor_y + $rcb_l / 2.0 + 0.9}] [expr {$rcb_x - 2.0}] $tie_top
stack 1 5 $rcbd_left [expr {$shield_bottom - 0.5}] $rcbd_right $tie_top
rect metal5 $rcbd_left [expr {$shield_bottom - 0.5}] $rcbd_right [expr {$shield_bottom + 2.3}]
stack 6 7 $rcbd_left $shield_bottom $rcbd_right [expr {$shield_bottom + 2.3}]
rect via5 [expr {$rcbd_left + 0.45}] [expr {$shield_bottom + 0.45}] [expr {$rcbd_right - 0.45}] \
    [expr {$shield_bottom + 1.85}]

# PORTS
pin bp metal3 [expr {$strip_left + 0.5}] [expr {[lindex $bp_track 0] + 0.6}]
pin bn metal3 [expr {$strip_left + 0.5}] [expr {[lindex $bn_track 0] + 0.6}]
pin cp metal7 [expr {$row_left + 2.0}] [expr {[lindex $cp_track 0] + 4.0}]
pin cn metal7 [expr {$row_right - 2.0}] [expr {[lindex $cn_track 0] + 4.0}]
pin cb metal5 $rcb_x [expr {[lindex $cb_strap 0] + 0.2}]
pin cbyp metal2 $rcb_x [expr {$cbyp_end - 0.2}]
pin mp metal4 [expr {[column_x 0] + $centre + 0.1}] [expr {[lindex $mp_track 0] + 0.4}]
pin mn metal4 [expr {[column_x 1] + $centre + 0.1}] [expr {[lindex $mn_track 0] + 0.4}]
pin vdd metal2 [expr {$rcb_right + 2.5}] [expr {$vdd_top - 0.185}]
pin vss metal7 [expr {$row_left + 2.0}] [expr {$shield_bottom + 2.0}]

# inner node, for the probes of the benches
proc mark {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
mark ve metal6 [expr {[column_x 0] + $centre}] [lindex $ve_strap 0] [expr {[column_x 0] + $centre + 0.2}] [expr {[lindex $ve_strap 0] + 0.2}]

select top cell
gds write build/magic/keepa_core
quit -noprompt
