# ============================================================================
# current_array.tcl     Magic script that draws the current-cell array
# ============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/current_array.tcl
# Unit positions, cells and switch kinds are read from spice/current_array.spice
# (the LVS reference) and device sizes from the leaf netlists in build/xschem/,
# so a floor-plan or size change only needs this script rerun.

set out_dir  build/layout
set top      current_array
file mkdir $out_dir

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via1 and via2 stacked through a met2 pad, centred on x, bottom at y
proc via12 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.05}] [expr {$x + 0.14}] [expr {$y + 0.83}]
    box values [grid [expr {$x - 0.13}]]um [grid $y]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.26}]]um
    sky130::via1_draw
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y + 0.5}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.78}]]um
    sky130::via2_draw
}

proc via1 {x y} {
    box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
    sky130::via2_draw
}

# contact area of type $cut, inset from the metal that encloses it
proc cut_area {cut x1 y1 x2 y2 inset} {
    rect $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# getcell puts the lower left corner of the cell's bounding box at the box
proc place {cell x y {orient 0}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient == 0} { return [getcell $cell] }
    return [getcell $cell $orient]
}

proc lower_left {} {
    select top cell
    set bbox [box values]
    return [list [expr {[lindex $bbox 0] / 200.0}] [expr {[lindex $bbox 1] / 200.0}]]
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Sizes from the leaf netlists
# ----------------------------------------------------------------------------
proc leaf_size {leaf device} {
    set file [open build/xschem/$leaf.spice]
    set text [read $file]
    close $file
    if {![regexp -line "^$device .* L=(\[0-9.]+) W=(\[0-9.]+) " $text -> l w]} {
        error "no $device with L and W in build/xschem/$leaf.spice"
    }
    return [list $w $l]
}

lassign [leaf_size unit_source  XM1] w_src l_src
lassign [leaf_size unit_cascode XM1] w_cas l_cas
set switch_w_max 0.0
set pair_w_max   0.0
foreach kind {switch_pair switch_pair_lsb1 switch_pair_lsb2 switch_pair_lsb4 switch_pair_lsb8} {
    set switch_size($kind) [leaf_size $kind XMSWP]
    lassign $switch_size($kind) w l
    set switch_w_max [expr {max($switch_w_max, $w)}]
    set pair_w_max   [expr {max($pair_w_max, 2 * ($l + 0.58) + 0.4)}]
}

# ----------------------------------------------------------------------------
# Floor plan from the LVS reference
# ----------------------------------------------------------------------------
# cell_at(R,C) is the cell index of the unit at grid position R, C (1..16),
# or "dummy"; the ring at 0 and 17 is dummy throughout.
set file [open spice/current_array.spice]
foreach line [split [read $file] \n] {
    if {[regexp {^xcas_r([0-9]+)c([0-9]+)\s+(\S+)} $line -> r c net]} {
        if {[regexp {^CS([0-9]+)$} $net -> cell]} {
            set cell_at($r,$c) $cell
        } else {
            set cell_at($r,$c) dummy
        }
    } elseif {[regexp {^xsw([0-9]+)\s+.*\s(switch_pair\S*)\s*$} $line -> cell kind]} {
        set switch_kind($cell) $kind
    }
}
close $file
for {set r 0} {$r <= 17} {incr r} {
    for {set c 0} {$c <= 17} {incr c} {
        if {![info exists cell_at($r,$c)]} { error "no unit r${r}c${c} in spice/current_array.spice" }
    }
}
if {[array size switch_kind] != 19} { error "expected 19 switch pairs in spice/current_array.spice" }

# ----------------------------------------------------------------------------
# Unit geometry
# ----------------------------------------------------------------------------
# Both devices are placed turned by 90 degrees, so the channel width runs
# along the row, the gate contact sits at the right end and the diffusion
# contacts form a bottom and a top row. The turned device with its lower left
# corner at (x, y) has its gate at x + 0.13 .. x + 0.13 + W, y + 0.29 .. y +
# 0.29 + L, and its contact rows in metal1 at y + 0.03 and y + L + 0.32.
set rail_w     2.5
set src_x      0.4
set src_y      [expr {$rail_w + 0.2}]
set cas_y      [expr {$src_y + $l_src + 0.88}]
set src_row0   [expr {$src_x + 0.13}]
set src_row1   [expr {$src_row0 + $w_src}]
set cas_x      [expr {($src_row0 + $src_row1) / 2.0 - $w_cas / 2.0 - 0.13}]
set cas_row0   [expr {$cas_x + 0.13}]
set cas_row1   [expr {$cas_row0 + $w_cas}]
set vbn_y      [expr {$src_y + 0.29 + $l_src / 2.0}]
set vbn_w      [expr {min(1.0, $l_src - 0.3)}]
set vbc_y      [expr {$cas_y + 0.29 + $l_cas / 2.0}]
set vbc_w      0.5
set pad_y0     [expr {$cas_y + $l_cas + 0.43}]
set pad_y1     [expr {$pad_y0 + 1.0}]
set pitch_x    [expr {$w_src + 2.0}]
set pitch_y    [grid [expr {$pad_y1 + 0.35}]]
set strap_x    [expr {$cas_row1 - 0.73}]
set strap_w    0.5
set gate_li_x  [expr {$src_x + $w_src + 0.85}]

# Met3 track slots for common-source nets, clear of the AVSS strap
set slots {}
foreach offset {0.45 1.2 1.95} { lappend slots $offset }
foreach offset {1.1 1.85 2.6} { lappend slots [expr {$strap_x + $offset}] }
if {[lindex $slots end] + 0.35 > $pitch_x} { error "track slots do not fit the unit pitch" }

# ----------------------------------------------------------------------------
# Devices from the kit's generator
# ----------------------------------------------------------------------------
proc device {kind w l gate_vias args} {
    return [magic::gencell_makecell sky130::$kind w $w l $l nf 1 guard 0 \
        viagate $gate_vias {*}$args]
}

# active units: gate contacts in metal1 meet the rails; dummies: li only
set source_cell       [device sky130_fd_pr__nfet_01v8 $w_src $l_src 100 topc 1 botc 0]
set cascode_cell      [device sky130_fd_pr__nfet_01v8 $w_cas $l_cas 100 topc 1 botc 0]
set dummy_source_cell [device sky130_fd_pr__nfet_01v8 $w_src $l_src 0   topc 1 botc 0]
set dummy_cascode     [device sky130_fd_pr__nfet_01v8 $w_cas $l_cas 0   topc 1 botc 0]

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
proc unit_cell {name source cascode dummy} {
    global src_x src_y cas_x cas_y src_row0 src_row1 cas_row0 cas_row1 l_src l_cas
    global rail_w pad_y0 pad_y1 pitch_x strap_x strap_w vbn_y vbc_y gate_li_x corner
    cellname create $name
    load $name
    place $source  $src_x $src_y 90
    place $cascode $cas_x $cas_y 90

    # source contact row into the AVSS rail
    rect m1 $src_row0 [expr {$rail_w - 0.1}] $src_row1 [expr {$src_y + 0.26}]

    # middle node between source and cascode
    rect m1 $cas_row0 [expr {$src_y + $l_src + 0.32}] $cas_row1 [expr {$cas_y + 0.26}]

    # cascode drain pad
    rect m1 0.25 $pad_y0 [expr {$pitch_x - 0.25}] $pad_y1

    if {$dummy} {
        # gates, middle node and drain to AVSS
        set strip_x0 $gate_li_x
        set strip_x1 [expr {$gate_li_x + 0.3}]
        rect li $strip_x0 [expr {$rail_w / 2.0}] $strip_x1 [expr {$vbc_y + 0.2}]
        rect li [expr {$strip_x0 - 0.5}] [expr {$vbn_y - 0.2}] $strip_x1 [expr {$vbn_y + 0.2}]
        rect li [expr {$cas_row1 + 0.3}] [expr {$vbc_y - 0.2}] $strip_x1 [expr {$vbc_y + 0.2}]
        set middle_y [expr {($src_y + $l_src + 0.32 + $cas_y + 0.26) / 2.0}]
        via1 [expr {$strap_x + $strap_w / 2.0}] $middle_y
        via1 [expr {$strap_x + $strap_w / 2.0}] [expr {$pad_y1 - 0.3}]
    }
    set corner($name) [lower_left]
    return $name
}

set unit_cell_name  [unit_cell unit  $source_cell $cascode_cell 0]
set dummy_cell_name [unit_cell dummy $dummy_source_cell $dummy_cascode 1]

# ----------------------------------------------------------------------------
# Switch pairs
# ----------------------------------------------------------------------------
# Each pair is two devices side by side with their common-source columns
# facing; gate contacts at the bottom, drains up to the output trunks.
foreach kind [array names switch_size] {
    lassign $switch_size($kind) w l
    set switch_cell($kind) [device sky130_fd_pr__nfet_01v8_lvt $w $l 100 topc 0 botc 1]
}

# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
cellname create $top
load $top

set trunk_w    8.0
set bar_pitch  0.8
set bars_bottom [expr {-1.2 - 18 * $bar_pitch - 0.2}]
set trunk_n_y  [expr {$bars_bottom - 0.6 - 1.2}]
set trunk_p_y  [expr {$trunk_n_y - 0.6 - 1.2}]
set gate_top   [expr {$trunk_p_y - 1.3}]
set bottom_y   [expr {$gate_top - $switch_w_max - 4.8}]
set pin_bottom [expr {$bottom_y + 1.5}]
set array_x0   [expr {$trunk_w + 3.0}]
set array_x1   [expr {$array_x0 + 18 * $pitch_x}]
set array_y1   [expr {18 * $pitch_y}]
set vbn_bar_x  [expr {$trunk_w + 1.0}]
set vbc_bar_x  [expr {$array_x1 + 1.0}]
set trunk_r_x  [expr {$array_x1 + 3.0}]
set width      [expr {$trunk_r_x + $trunk_w}]

# grid position R, C (0..17) to unit origin; row 1 is at the top
proc unit_x {c} { global array_x0 pitch_x; return [expr {$array_x0 + $c * $pitch_x}] }
proc unit_y {r} { global pitch_y; return [expr {(17 - $r) * $pitch_y}] }

# ----------------------------------------------------------------------------
# Units in the 16 x 16 grid and the dummy ring
# ----------------------------------------------------------------------------
for {set r 0} {$r <= 17} {incr r} {
    for {set c 0} {$c <= 17} {incr c} {
        set name [expr {$cell_at($r,$c) eq "dummy" ? $dummy_cell_name : $unit_cell_name}]
        lassign $corner($name) dx dy
        place $name [expr {[unit_x $c] + $dx}] [expr {[unit_y $r] + $dy}]
    }
}

# Middle nets carry their schematic names, so that benches can probe them
# on the extracted array.
set middle_y [expr {($src_y + $l_src + 0.32 + $cas_y + 0.26) / 2.0}]
set middle_x [expr {($cas_row0 + $cas_row1) / 2.0}]
for {set r 1} {$r <= 16} {incr r} {
    for {set c 1} {$c <= 16} {incr c} {
        if {$cell_at($r,$c) eq "dummy"} continue
        set x [expr {[unit_x $c] + $middle_x}]
        set y [expr {[unit_y $r] + $middle_y}]
        box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
        label m_r${r}c${c} c metal1
    }
}

# ----------------------------------------------------------------------------
# AVSS rails with substrate taps, straps and trunks
# ----------------------------------------------------------------------------
for {set r 0} {$r <= 17} {incr r} {
    set y [unit_y $r]
    rect m1 0 $y $width [expr {$y + $rail_w}]
    set yc [expr {$y + $rail_w / 2.0}]
    rect psd [expr {$array_x0 + 0.2}] [expr {$yc - 0.3}] [expr {$array_x1 - 0.2}] [expr {$yc + 0.3}]
    rect li  [expr {$array_x0 + 0.3}] [expr {$yc - 0.085}] [expr {$array_x1 - 0.3}] [expr {$yc + 0.085}]
    rect psc [expr {$array_x0 + 0.4}] [expr {$yc - 0.085}] [expr {$array_x1 - 0.4}] [expr {$yc + 0.085}]
    rect mcon [expr {$array_x0 + 0.4}] [expr {$yc - 0.085}] [expr {$array_x1 - 0.4}] [expr {$yc + 0.085}]
    foreach x0 [list 0 $trunk_r_x] {
        cut_area via1 $x0 $y [expr {$x0 + $trunk_w}] [expr {$y + $rail_w}] 0.1
    }
}
for {set c 0} {$c <= 17} {incr c} {
    set x [expr {[unit_x $c] + $strap_x}]
    rect m2 $x [unit_y 17] [expr {$x + $strap_w}] [expr {[unit_y 0] + $pad_y1}]
    for {set r 0} {$r <= 17} {incr r} {
        via1 [expr {$x + $strap_w / 2.0}] [expr {[unit_y $r] + $rail_w / 2.0}]
    }
}
foreach x0 [list 0 $trunk_r_x] {
    rect m2 $x0 $bottom_y [expr {$x0 + $trunk_w}] $array_y1
    rect m3 $x0 $bottom_y [expr {$x0 + $trunk_w}] $array_y1
    rect m4 $x0 $bottom_y [expr {$x0 + $trunk_w}] $array_y1
    cut_area via2 $x0 $bottom_y [expr {$x0 + $trunk_w}] $array_y1 0.2
    cut_area via3 $x0 $bottom_y [expr {$x0 + $trunk_w}] $array_y1 0.2
}

# ----------------------------------------------------------------------------
# VBN and VBC rails along the rows
# ----------------------------------------------------------------------------
for {set r 1} {$r <= 16} {incr r} {
    set y [unit_y $r]
    set yn [expr {$y + $vbn_y}]
    set yb [expr {$y + $vbc_y}]
    rect m1 $vbn_bar_x [expr {$yn - $vbn_w / 2.0}] [unit_x 17] [expr {$yn + $vbn_w / 2.0}]
    rect m1 [unit_x 1] [expr {$yb - $vbc_w / 2.0}] [expr {$vbc_bar_x + 1.0}] [expr {$yb + $vbc_w / 2.0}]
    cut_area via1 $vbn_bar_x [expr {$yn - $vbn_w / 2.0}] [expr {$vbn_bar_x + 1.0}] [expr {$yn + $vbn_w / 2.0}] 0.06
    cut_area via1 $vbc_bar_x [expr {$yb - $vbc_w / 2.0}] [expr {$vbc_bar_x + 1.0}] [expr {$yb + $vbc_w / 2.0}] 0.06
}
set bar_y0 [expr {[unit_y 16] + $vbn_y - 1.0}]
set bar_y1 [expr {[unit_y 1] + $vbc_y + 1.0}]
rect m2 $vbn_bar_x $bar_y0 [expr {$vbn_bar_x + 1.0}] $bar_y1
rect m2 $vbc_bar_x $bar_y0 [expr {$vbc_bar_x + 1.0}] $bar_y1

# ----------------------------------------------------------------------------
# Common-source tracks
# ----------------------------------------------------------------------------
# Every cell gets one met3 track in each column where it has units; each
# unit meets its track through via1 and via2 on its drain pad.
for {set c 0} {$c <= 17} {incr c} {
    set used {}
    for {set r 1} {$r <= 16} {incr r} {
        set cell $cell_at($r,$c)
        if {$cell eq "dummy"} continue
        if {![info exists slot_of($c,$cell)]} {
            set slot_of($c,$cell) [llength $used]
            lappend used $cell
            set track_top($c,$cell) $r
        }
        set x [expr {[unit_x $c] + [lindex $slots $slot_of($c,$cell)]}]
        via12 $x [expr {[unit_y $r] + $pad_y0 + 0.1}]
        lappend tracks($cell) $c
    }
    if {[llength $used] > [llength $slots]} { error "column $c needs [llength $used] tracks" }
    set free_slots($c) [lrange $slots [llength $used] end]
}

# Drop positions below the array: the strap slot of each column, then free
# track slots. Each switch pair sits under its drop, nearest to an even
# spread along the edge.
set candidates {}
for {set c 0} {$c <= 17} {incr c} {
    lappend candidates [expr {[unit_x $c] + $strap_x + $strap_w / 2.0}]
    foreach offset $free_slots($c) { lappend candidates [expr {[unit_x $c] + $offset}] }
}
set candidates [lsort -real $candidates]
set spread [expr {($array_x1 - $array_x0) / 19.0}]
set drops {}
set last -1e9
for {set i 0} {$i < 19} {incr i} {
    set ideal [expr {$array_x0 + ($i + 0.5) * $spread}]
    set best {}
    foreach x $candidates {
        if {$x - $last < $pair_w_max + 0.7} continue
        if {$best eq "" || abs($x - $ideal) < abs($best - $ideal)} { set best $x }
    }
    if {$best eq ""} { error "no drop position for switch $i" }
    lappend drops $best
    set last $best
}

# switch pairs ordered as their cells' tracks, left to right
foreach cell [lsort -integer [array names tracks]] {
    set sum 0.0
    foreach c $tracks($cell) { set sum [expr {$sum + [unit_x $c]}] }
    lappend order [list $cell [expr {$sum / [llength $tracks($cell)]}]]
}
set order [lsort -real -index 1 $order]

for {set i 0} {$i < 19} {incr i} {
    set cell [lindex $order $i 0]
    set xs [lindex $drops $i]
    set drop_of($cell) $xs
    set yb [expr {-1.2 - $i * $bar_pitch}]
    set bar_of($cell) $yb
    set xmin $xs
    set xmax $xs
    foreach c [lsort -unique $tracks($cell)] {
        set x [expr {[unit_x $c] + [lindex $slots $slot_of($c,$cell)]}]
        set ytop [expr {[unit_y $track_top($c,$cell)] + $pad_y0 + 0.1 + 0.83}]
        rect m3 [expr {$x - 0.2}] [expr {$yb - 0.2}] [expr {$x + 0.2}] $ytop
        via2 $x $yb
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    rect m2 [expr {$xmin - 0.2}] [expr {$yb - 0.2}] [expr {$xmax + 0.2}] [expr {$yb + 0.2}]
    via2 $xs $yb
    box values [grid [expr {$xs - 0.05}]]um [grid [expr {$yb - 0.05}]]um [grid [expr {$xs + 0.05}]]um [grid [expr {$yb + 0.05}]]um
    label CS$cell c metal2
}

# ----------------------------------------------------------------------------
# Switch row, output trunks and gate pins
# ----------------------------------------------------------------------------
set half_gap   0.2
set out_x0     [expr {[lindex $drops 0] - 2.5}]
set out_x1     [expr {[lindex $drops end] + 2.5}]
rect m2 $out_x0 $trunk_p_y $out_x1 [expr {$trunk_p_y + 1.2}]
rect m2 $out_x0 $trunk_n_y $out_x1 [expr {$trunk_n_y + 1.2}]

for {set cell 0} {$cell < 19} {incr cell} {
    set xs $drop_of($cell)
    set kind $switch_kind($cell)
    lassign $switch_size($kind) w l
    set dev_w [expr {$l + 0.58}]

    # Device bounding box: columns span the gate width, the bottom contact
    # is 0.275 below the gate, the poly ends 0.13 above it.
    set dev_y [expr {$gate_top + 0.13 - ($w + 0.13 + 0.275 + 0.165)}]
    set gate_bottom [expr {$gate_top - $w}]
    set xp [expr {$xs - $half_gap - $dev_w}]
    set xn [expr {$xs + $half_gap}]
    place $switch_cell($kind) $xp $dev_y
    place $switch_cell($kind) $xn $dev_y

    # common source: facing columns joined, up to the drop
    rect m1 [expr {$xs - $half_gap - 0.26}] [expr {$gate_top - 0.3}] \
            [expr {$xs + $half_gap + 0.26}] [expr {$gate_top + 0.5}]
    via12 $xs [expr {$gate_top + 0.1}]
    rect m3 [expr {$xs - 0.2}] [expr {$gate_top + 0.5}] [expr {$xs + 0.2}] $bar_of($cell)

    # drains to IOUTP and IOUTN
    set dp [expr {$xp + 0.145}]
    set dn [expr {$xn + $dev_w - 0.145}]
    rect m1 [expr {$dp - 0.115}] $gate_bottom [expr {$dp + 0.115}] [expr {$trunk_p_y + 1.0}]
    via1 $dp [expr {$trunk_p_y + 0.6}]
    rect m1 [expr {$dn - 0.115}] $gate_bottom [expr {$dn + 0.115}] [expr {$trunk_n_y + 1.0}]
    via1 $dn [expr {$trunk_n_y + 0.6}]

    # gate pins
    set contact_y [expr {$gate_bottom - 0.275}]
    set gp [expr {$xp + $dev_w / 2.0}]
    set gn [expr {$xn + $dev_w / 2.0}]
    rect m1 [expr {$gp - 0.145}] $pin_bottom [expr {$gp + 0.145}] [expr {$contact_y + 0.1}]
    rect m1 [expr {$gn - 0.145}] $pin_bottom [expr {$gn + 0.145}] [expr {$contact_y + 0.1}]
    set gate_pin($cell) [list $gp $gn]
}

# substrate taps under the switch row, tied to both trunks
set tap_y [expr {$bottom_y + 0.5}]
rect m1 0 $bottom_y $width [expr {$bottom_y + 1.0}]
rect psd [expr {$array_x0 + 0.2}] [expr {$tap_y - 0.3}] [expr {$array_x1 - 0.2}] [expr {$tap_y + 0.3}]
rect li  [expr {$array_x0 + 0.3}] [expr {$tap_y - 0.085}] [expr {$array_x1 - 0.3}] [expr {$tap_y + 0.085}]
rect psc [expr {$array_x0 + 0.4}] [expr {$tap_y - 0.085}] [expr {$array_x1 - 0.4}] [expr {$tap_y + 0.085}]
rect mcon [expr {$array_x0 + 0.4}] [expr {$tap_y - 0.085}] [expr {$array_x1 - 0.4}] [expr {$tap_y + 0.085}]
foreach x0 [list 0 $trunk_r_x] {
    cut_area via1 $x0 $bottom_y [expr {$x0 + $trunk_w}] [expr {$bottom_y + 1.0}] 0.1
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set index 1
pin AVSS  metal2 0 [expr {$array_y1 / 2.0 - 1}] $trunk_w [expr {$array_y1 / 2.0 + 1}] $index
box values [grid $trunk_r_x]um [grid [expr {$array_y1 / 2.0 - 1}]]um [grid $width]um [grid [expr {$array_y1 / 2.0 + 1}]]um
label AVSS c metal2
incr index
pin VBN   metal2 $vbn_bar_x [expr {$bar_y1 - 1.0}] [expr {$vbn_bar_x + 1.0}] $bar_y1 $index
incr index
pin VBC   metal2 $vbc_bar_x [expr {$bar_y1 - 1.0}] [expr {$vbc_bar_x + 1.0}] $bar_y1 $index
incr index
pin IOUTP metal2 $out_x0 $trunk_p_y [expr {$out_x0 + 1.2}] [expr {$trunk_p_y + 1.2}] $index
incr index
pin IOUTN metal2 $out_x0 $trunk_n_y [expr {$out_x0 + 1.2}] [expr {$trunk_n_y + 1.2}] $index
incr index
for {set cell 0} {$cell < 19} {incr cell} {
    lassign $gate_pin($cell) gp gn
    pin SWP$cell metal1 [expr {$gp - 0.145}] $pin_bottom [expr {$gp + 0.145}] [expr {$pin_bottom + 0.5}] $index
    incr index
    pin SWN$cell metal1 [expr {$gn - 0.145}] $pin_bottom [expr {$gn + 0.145}] [expr {$pin_bottom + 0.5}] $index
    incr index
}

# ----------------------------------------------------------------------------
# Worst AVSS drop at full current
# ----------------------------------------------------------------------------
# Nodal solution of the drawn mesh: rails between straps, straps through
# single via1 cuts, rail ends into the trunks, trunks in metal2 to metal4,
# each fed at its middle. Sheet and via resistances come from the kit's
# extraction rules.
proc kit_resistance {pattern} {
    global env
    set file [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $file]
    close $file
    if {![regexp -line "^\\s*$pattern\\s+(\[0-9.]+)" $text -> milliohm]} {
        error "no '$pattern' in the kit's tech file"
    }
    return [expr {$milliohm / 1000.0}]
}
set sheet_m1 [kit_resistance {resist \(allm1\)/metal1}]
set sheet_m2 [kit_resistance {resist \(allm2\)/metal2}]
set sheet_m3 [kit_resistance {resist \(allm3\)/metal3}]
set sheet_m4 [kit_resistance {resist \(allm4\)/metal4}]
set via1_cut [kit_resistance {contact m2c}]

set full_scale 2.0e-3
set unit_current [expr {$full_scale / 255.0}]
set rail_seg   [expr {$sheet_m1 * $pitch_x / $rail_w}]
set strap_seg  [expr {$sheet_m2 * $pitch_y / $strap_w}]
set end_left   [expr {[unit_x 0] + $strap_x + $strap_w / 2.0 - $trunk_w / 2.0}]
set end_right  [expr {$trunk_r_x + $trunk_w / 2.0 - [unit_x 17] - $strap_x - $strap_w / 2.0}]
set trunk_sheet [expr {1.0 / (1.0 / $sheet_m2 + 1.0 / $sheet_m3 + 1.0 / $sheet_m4)}]
set trunk_seg  [expr {$trunk_sheet * $pitch_y / $trunk_w}]
set feed_row   8

# nodes: rail (r,c), strap (r,c), trunk left (r,L) and right (r,R)
proc add_edge {a b resistance} {
    global neighbours
    lappend neighbours($a) [list $b [expr {1.0 / $resistance}]]
    lappend neighbours($b) [list $a [expr {1.0 / $resistance}]]
}
for {set r 0} {$r <= 17} {incr r} {
    for {set c 0} {$c <= 17} {incr c} {
        set v(rail,$r,$c) 0.0
        set v(strap,$r,$c) 0.0
        set inject(rail,$r,$c) [expr {$cell_at($r,$c) eq "dummy" ? 0.0 : $unit_current}]
        set inject(strap,$r,$c) 0.0
        if {$c < 17} { add_edge rail,$r,$c rail,$r,[expr {$c + 1}] $rail_seg }
        add_edge rail,$r,$c strap,$r,$c $via1_cut
        if {$r < 17} { add_edge strap,$r,$c strap,[expr {$r + 1}],$c $strap_seg }
    }
    foreach side {L R} c {0 17} length [list $end_left $end_right] {
        set v(trunk,$r,$side) 0.0
        set inject(trunk,$r,$side) 0.0
        add_edge rail,$r,$c trunk,$r,$side [expr {$sheet_m1 * $length / $rail_w}]
        if {$r < 17} { add_edge trunk,$r,$side trunk,[expr {$r + 1}],$side $trunk_seg }
    }
}
set fixed [list trunk,$feed_row,L trunk,$feed_row,R]
set nodes [array names v]
for {set sweep 0} {$sweep < 3000} {incr sweep} {
    set change 0.0
    foreach n $nodes {
        if {$n in $fixed} continue
        set sum $inject($n)
        set conductance 0.0
        foreach edge $neighbours($n) {
            lassign $edge m g
            set sum [expr {$sum + $g * $v($m)}]
            set conductance [expr {$conductance + $g}]
        }
        set new [expr {$v($n) + 1.8 * ($sum / $conductance - $v($n))}]
        set change [expr {max($change, abs($new - $v($n)))}]
        set v($n) $new
    }
    if {$change < 1e-10} break
}
set worst 0.0
for {set r 0} {$r <= 17} {incr r} {
    for {set c 0} {$c <= 17} {incr c} {
        if {$cell_at($r,$c) ne "dummy"} { set worst [expr {max($worst, $v(rail,$r,$c))}] }
    }
}
puts [format "avss_drop_mv = %.4f" [expr {$worst * 1e3}]]
puts [format "mesh sweeps = %d, last change %.1e V" $sweep $change]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts [format "size_um = %.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
      [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
gds write $out_dir/$top.gds
quit -noprompt
