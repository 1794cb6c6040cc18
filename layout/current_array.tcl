# ============================================================================
# current_array.tcl     Magic script that draws the current-cell array
# ============================================================================
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/current_array.tcl
# Unit positions, cells and switch kinds are read from spice/current_array.spice
# (the LVS reference) and device sizes from the leaf netlists in build/xschem/,
# so a floor-plan or size change only needs this script rerun. The script
# writes the GDS and the LEF view, and exits with an error when the worst AVSS
# drop at full current exceeds the limit at the kit's high resistances.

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
set strap_x    [expr {$cas_row0 + 0.52}]
set strap_w    0.5
set gate_li_x  [expr {$src_x + $w_src + 0.85}]

# Metal3 lines at a 1.5 um pitch: AVSS shields over the strap (B) and halfway
# between (D), and common-source tracks between them (A and C), so that every
# track has a shield on either side. An LSB track that finds no metal3 slot
# runs in metal2 under a D shield.
set line_pitch 1.5
set strap_mid  [expr {$strap_x + $strap_w / 2.0}]
set shield_w   0.4
set track_w    0.4
set lsb_m2_w   0.3
set offset_a   [expr {$strap_mid - $line_pitch}]
set offset_c   [expr {$strap_mid + $line_pitch}]
set offset_d   [expr {$strap_mid + 2 * $line_pitch}]
set shield_offsets [list $strap_mid $offset_d]
if {$offset_a - $track_w / 2.0 < 0.25 || $offset_d + $shield_w / 2.0 > $pitch_x - 0.25
    || abs($offset_d + $line_pitch - $pitch_x - $offset_a) > 1e-6} {
    error "track slots do not fit the unit pitch"
}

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

set trunk_w     8.0
set ring_w      0.6
set bar_pitch   1.4
set bar_w       0.4
set bar_shield  0.3
set m4_w        2.0
set array_x0    [expr {$trunk_w + 3.0}]
set array_x1    [expr {$array_x0 + 18 * $pitch_x}]
set array_y1    [expr {18 * $pitch_y}]
set top_y       [expr {$array_y1 + 1.2}]
set vbn_bar_x   [expr {$trunk_w + 1.0}]
set vbc_bar_x   [expr {$array_x1 + 1.0}]
set trunk_r_x   [expr {$array_x1 + 3.0}]
set width       [expr {$trunk_r_x + $trunk_w}]
set bars_bottom [expr {-1.2 - 18.5 * $bar_pitch - $bar_shield / 2.0}]
set trunk_n_y   [expr {$bars_bottom - 0.6 - 1.2}]
set trunk_p_y   [expr {$trunk_n_y - 0.6 - 1.2}]
set gate_top    [expr {$trunk_p_y - 1.3}]
set bottom_y    [expr {$gate_top - $switch_w_max - 4.8}]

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
# Substrate tap ring
# ----------------------------------------------------------------------------
# The bottom side carries li alone, because the switch gate pins cross it in
# metal1.
proc tap_strip {x1 y1 x2 y2 metal} {
    rect psd $x1 $y1 $x2 $y2
    rect li  [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        if {$metal} { rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}] }
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        if {$metal} { rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}] }
    }
    if {$metal} { rect m1 $x1 $y1 $x2 $y2 }
}
set ring_in 0.3
set ring_out [expr {$ring_in + $ring_w}]
tap_strip $ring_in [expr {$bottom_y + $ring_in}] $ring_out [expr {$top_y - $ring_in}] 1
tap_strip [expr {$width - $ring_out}] [expr {$bottom_y + $ring_in}] [expr {$width - $ring_in}] [expr {$top_y - $ring_in}] 1
tap_strip $ring_in [expr {$top_y - $ring_out}] [expr {$width - $ring_in}] [expr {$top_y - $ring_in}] 1
tap_strip $ring_in [expr {$bottom_y + $ring_in}] [expr {$width - $ring_in}] [expr {$bottom_y + $ring_out}] 0

# ----------------------------------------------------------------------------
# AVSS rails with substrate taps, straps and trunks
# ----------------------------------------------------------------------------
# Each strap meets each rail through a column of via1 cuts.
set rail_via_h [expr {$rail_w - 0.2}]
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
        set y [expr {[unit_y $r] + 0.1}]
        box values [grid [expr {$x + 0.12}]]um [grid $y]um [grid [expr {$x + 0.38}]]um [grid [expr {$y + $rail_via_h}]]um
        paint via1
    }
}
foreach x0 [list 0 $trunk_r_x] {
    rect m2 $x0 $bars_bottom [expr {$x0 + $trunk_w}] $top_y
    rect m3 $x0 $bars_bottom [expr {$x0 + $trunk_w}] $top_y
    rect m4 $x0 $bars_bottom [expr {$x0 + $trunk_w}] $top_y
    cut_area via2 $x0 $bars_bottom [expr {$x0 + $trunk_w}] $top_y 0.2
    cut_area via3 $x0 $bars_bottom [expr {$x0 + $trunk_w}] $top_y 0.2
}

# ----------------------------------------------------------------------------
# Metal3 shields and metal4 straps
# ----------------------------------------------------------------------------
# The B shield over each AVSS strap meets it at every row, and both shields
# meet the metal4 strap of every row, which runs the full width into both
# trunks. The shields start at the top of the bottom dummy row, where the
# metal2 LSB tracks turn into metal3.
set shield_y0 [unit_y 16]
set shield_y1 [expr {[unit_y 0] + $pad_y1}]
set via2_h 2.0
set via3_h 1.4
set m4_y0 0.1
for {set c 0} {$c <= 17} {incr c} {
    foreach offset $shield_offsets over_strap {1 0} {
        set x [expr {[unit_x $c] + $offset}]
        rect m3 [expr {$x - $shield_w / 2.0}] $shield_y0 [expr {$x + $shield_w / 2.0}] $shield_y1
        for {set r 0} {$r <= 16} {incr r} {
            set y [unit_y $r]
            if {$over_strap} {
                box values [grid [expr {$x - 0.14}]]um [grid [expr {$y + 0.25}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.25 + $via2_h}]]um
                paint via2
            }
            box values [grid [expr {$x - 0.16}]]um [grid [expr {$y + $m4_y0 + 0.5}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + $m4_y0 + 0.5 + $via3_h}]]um
            sky130::via3_draw
        }
    }
}
for {set r 0} {$r <= 17} {incr r} {
    set y [expr {[unit_y $r] + $m4_y0}]
    rect m4 0 $y $width [expr {$y + $m4_w}]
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
rect m2 $vbn_bar_x $bar_y0 [expr {$vbn_bar_x + 1.0}] $top_y
rect m2 $vbc_bar_x $bar_y0 [expr {$vbc_bar_x + 1.0}] $top_y

# ----------------------------------------------------------------------------
# Common-source tracks
# ----------------------------------------------------------------------------
# Group column G holds grid columns 2G + 1 and 2G + 2, and four metal3 slots
# (A and C of each). An MSB cell has one track in each of its two group
# columns, and every MSB track runs from its bar to the top row, so that the
# fifteen MSB nets carry equal wiring. The two drain pads of each group row
# are joined in metal1 and meet the track through one via stack. An LSB unit
# meets a track above its own pad: the first LSB cell of a unit column runs
# in metal2 under its D shield, a second one takes a metal3 slot. LSB tracks
# end at their highest unit.
set track_top [expr {[unit_y 1] + $pad_y0 + 0.1 + 0.83}]
set turn_y    [expr {[unit_y 17] + $pitch_y / 2.0}]
for {set g 0} {$g < 8} {incr g} {
    set left [expr {2 * $g + 1}]
    set msb {}
    set lsb(0) {}
    set lsb(1) {}
    for {set r 1} {$r <= 16} {incr r} {
        foreach c [list $left [expr {$left + 1}]] half {0 1} {
            set cell $cell_at($r,$c)
            if {$cell eq "dummy"} continue
            if {$cell < 15} {
                if {$cell ni $msb} { lappend msb $cell }
            } elseif {$cell ni $lsb($half)} {
                lappend lsb($half) $cell
            }
        }
    }
    set free {0 1 2 3}
    foreach half {0 1} {
        if {[llength $lsb($half)] > 2} { error "unit column [expr {$left + $half}] has more than two LSB cells" }
        set unit_col [expr {$left + $half}]
        set index 0
        foreach cell $lsb($half) {
            if {[incr index] == 1} {
                set track_layer($g,$cell) m2
                set track_x($g,$cell) [expr {[unit_x $unit_col] + $offset_d}]
                continue
            }
            set slot {}
            foreach candidate [list [expr {2 * $half}] [expr {2 * $half + 1}]] {
                if {$candidate in $free} { set slot $candidate; break }
            }
            if {$slot eq ""} { error "group column $g has no slot for cell $cell" }
            set slot_of($g,$cell) $slot
            set free [lsearch -all -inline -not -exact $free $slot]
        }
    }
    foreach cell $msb {
        if {![llength $free]} { error "group column $g has no slot for cell $cell" }
        set slot_of($g,$cell) [lindex $free 0]
        set free [lrange $free 1 end]
    }
    foreach cell [concat $msb $lsb(0) $lsb(1)] {
        lappend track_columns($cell) $g
        if {[info exists track_layer($g,$cell)]} continue
        set slot $slot_of($g,$cell)
        set offset [expr {$slot % 2 ? $offset_c : $offset_a}]
        set track_x($g,$cell) [expr {[unit_x [expr {$left + $slot / 2}]] + $offset}]
        set track_layer($g,$cell) m3
        if {$cell < 15} { set track_end($g,$cell) $track_top }
    }

    # drain pads and via stacks
    for {set r 1} {$r <= 16} {incr r} {
        set cell0 $cell_at($r,$left)
        set cell1 $cell_at($r,[expr {$left + 1}])
        set y [expr {[unit_y $r] + $pad_y0 + 0.1}]
        if {$cell0 eq $cell1 && $cell0 ne "dummy" && $cell0 < 15} {
            set xj [unit_x [expr {$left + 1}]]
            rect m1 [expr {$xj - 0.3}] [expr {[unit_y $r] + $pad_y0}] [expr {$xj + 0.3}] [expr {[unit_y $r] + $pad_y1}]
            via12 $track_x($g,$cell0) $y
            continue
        }
        foreach cell [list $cell0 $cell1] {
            if {$cell eq "dummy"} continue
            if {$track_layer($g,$cell) eq "m2"} {
                set yv [expr {[unit_y $r] + ($pad_y0 + $pad_y1) / 2.0}]
                via1 $track_x($g,$cell) $yv
                set reach [expr {$yv + 0.18}]
            } else {
                via12 $track_x($g,$cell) $y
                set reach [expr {$y + 0.83}]
            }
            if {![info exists track_end($g,$cell)]} { set track_end($g,$cell) $reach }
        }
    }
}

# Bars below the array: the LSB cells' bars first, then the MSB cells', with
# an AVSS shield in metal2 between every two bars. Every MSB bar spans all
# MSB tracks.
set bar_order [concat {15 16 17 18} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}]
for {set i 0} {$i < 19} {incr i} {
    set bar_of([lindex $bar_order $i]) [expr {-1.2 - $i * $bar_pitch}]
}
for {set i 0} {$i <= 19} {incr i} {
    set y [expr {-1.2 + $bar_pitch / 2.0 - $i * $bar_pitch}]
    rect m2 $trunk_w [expr {$y - $bar_shield / 2.0}] $trunk_r_x [expr {$y + $bar_shield / 2.0}]
}

# Switch pairs spread evenly along the edge, each under a drop that rises
# at a B or D position, clear of every track; the LSB pairs take the middle.
set candidates {}
for {set c 0} {$c <= 17} {incr c} {
    lappend candidates [expr {[unit_x $c] + $strap_mid}]
    set x [expr {[unit_x $c] + $offset_d}]
    set taken 0
    foreach key [array names track_x] {
        if {$track_layer($key) eq "m2" && abs($track_x($key) - $x) < 0.01} { set taken 1 }
    }
    if {!$taken} { lappend candidates $x }
}
# the gaps beside the grid, below the end of the VBN and VBC bars
lappend candidates [expr {[unit_x 0] - $pitch_x + $offset_d}] [expr {[unit_x 18] + $strap_mid}]
set candidates [lsort -real $candidates]
set lowest [lindex $candidates 0]
set spread [expr {([lindex $candidates end] - $lowest) / 18.0}]
set drops {}
set last -1e9
for {set i 0} {$i < 19} {incr i} {
    set ideal [expr {$lowest + $i * $spread}]
    set best {}
    foreach x $candidates {
        if {$x - $last < $pair_w_max + 0.7} continue
        if {$best eq "" || abs($x - $ideal) < abs($best - $ideal)} { set best $x }
    }
    if {$best eq ""} { error "no drop position for switch $i" }
    lappend drops $best
    set last $best
}
set switch_order {0 1 2 3 4 5 6 7 15 16 17 18 8 9 10 11 12 13 14}
for {set i 0} {$i < 19} {incr i} {
    set drop_of([lindex $switch_order $i]) [lindex $drops $i]
}

set msb_x0 1e9
set msb_x1 -1e9
foreach key [array names track_x] {
    lassign [split $key ,] g cell
    if {$cell < 15} {
        set msb_x0 [expr {min($msb_x0, $track_x($key), $drop_of($cell))}]
        set msb_x1 [expr {max($msb_x1, $track_x($key), $drop_of($cell))}]
    }
}
for {set cell 0} {$cell < 19} {incr cell} {
    set yb $bar_of($cell)
    set xs $drop_of($cell)
    if {$cell < 15} {
        set xmin $msb_x0
        set xmax $msb_x1
    } else {
        set xmin $xs
        set xmax $xs
    }
    foreach g $track_columns($cell) {
        set x $track_x($g,$cell)
        set end $track_end($g,$cell)
        if {$track_layer($g,$cell) eq "m2"} {
            rect m2 [expr {$x - $lsb_m2_w / 2.0}] [expr {$turn_y - 0.2}] [expr {$x + $lsb_m2_w / 2.0}] $end
            via2 $x $turn_y
            set end $turn_y
        }
        rect m3 [expr {$x - $track_w / 2.0}] [expr {$yb - 0.2}] [expr {$x + $track_w / 2.0}] $end
        via2 $x $yb
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    rect m2 [expr {$xmin - 0.2}] [expr {$yb - $bar_w / 2.0}] [expr {$xmax + 0.2}] [expr {$yb + $bar_w / 2.0}]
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
rect m2 0 $trunk_p_y $out_x1 [expr {$trunk_p_y + 1.2}]
rect m2 $out_x0 $trunk_n_y $width [expr {$trunk_n_y + 1.2}]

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

    # gate wires to the bottom edge
    set contact_y [expr {$gate_bottom - 0.275}]
    set gp [expr {$xp + $dev_w / 2.0}]
    set gn [expr {$xn + $dev_w / 2.0}]
    rect m1 [expr {$gp - 0.145}] $bottom_y [expr {$gp + 0.145}] [expr {$contact_y + 0.1}]
    rect m1 [expr {$gn - 0.145}] $bottom_y [expr {$gn + 0.145}] [expr {$contact_y + 0.1}]
    set gate_pin($cell) [list $gp $gn]
}

# ----------------------------------------------------------------------------
# Ports on the block edge
# ----------------------------------------------------------------------------
set index 1
pin AVSS  metal4 0 $bars_bottom $trunk_w $top_y $index
pin AVSS  metal4 $trunk_r_x $bars_bottom $width $top_y $index
incr index
pin VBN   metal2 $vbn_bar_x [expr {$top_y - 1.0}] [expr {$vbn_bar_x + 1.0}] $top_y $index
incr index
pin VBC   metal2 $vbc_bar_x [expr {$top_y - 1.0}] [expr {$vbc_bar_x + 1.0}] $top_y $index
incr index
pin IOUTP metal2 0 $trunk_p_y 1.2 [expr {$trunk_p_y + 1.2}] $index
incr index
pin IOUTN metal2 [expr {$width - 1.2}] $trunk_n_y $width [expr {$trunk_n_y + 1.2}] $index
incr index
for {set cell 0} {$cell < 19} {incr cell} {
    lassign $gate_pin($cell) gp gn
    pin SWP$cell metal1 [expr {$gp - 0.145}] $bottom_y [expr {$gp + 0.145}] [expr {$bottom_y + 0.5}] $index
    incr index
    pin SWN$cell metal1 [expr {$gn - 0.145}] $bottom_y [expr {$gn + 0.145}] [expr {$bottom_y + 0.5}] $index
    incr index
}

# ----------------------------------------------------------------------------
# AVSS drop at full current
# ----------------------------------------------------------------------------
# Nodal solution of the drawn mesh: rails between straps, straps, the B
# shields over the straps and the metal4 straps, joined by their drawn via
# arrays, with both edge trunks held at AVSS along the pins. Every unit sinks
# 2 mA / 255 into its rail. Sheet and via resistances come from the kit's
# Magic technology file, typical and high-end, and the build fails when the
# worst drop at the high-end values exceeds the limit.
set drop_limit_mv 0.2

proc tech_text {} {
    global env
    set file [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $file]
    close $file
    return $text
}
set tech [tech_text]

# resistance section: typical before the first variants line, high after
# "variants (hrhc),(hrlc)"
proc kit_resistance {text pattern} {
    if {![regexp -line "^\\s*$pattern\\s+(\[0-9.]+)" $text -> milliohm]} {
        error "no '$pattern' in the kit's tech file"
    }
    return [expr {$milliohm / 1000.0}]
}
set high_at [string first "variants (hrhc),(hrlc)" $tech]
if {$high_at < 0} { error "no high-end resistance section in the kit's tech file" }
set corner_text(typical) $tech
set corner_text(high) [string range $tech $high_at end]
foreach set_name {typical high} {
    set text $corner_text($set_name)
    set sheet($set_name,m1) [kit_resistance $text {resist \(allm1\)/metal1}]
    set sheet($set_name,m2) [kit_resistance $text {resist \(allm2\)/metal2}]
    set sheet($set_name,m3) [kit_resistance $text {resist \(allm3\)/metal3}]
    set sheet($set_name,m4) [kit_resistance $text {resist \(allm4\)/metal4}]
    set cut($set_name,via1) [kit_resistance $text {contact m2c}]
    set cut($set_name,via2) [kit_resistance $text {contact m3c}]
    set cut($set_name,via3) [kit_resistance $text {contact via3}]
}

# cuts that Magic's squares-grid rule puts in a contact area
proc cuts {layer w h} {
    global tech
    if {![regexp "layer $layer\\s+\[a-z0-9]+\\s*\n(\\s*or \[^\n]*\n)?\\s*squares-grid (\[0-9]+) (\[0-9]+) (\[0-9]+)" $tech -> - border size space]} {
        error "no squares-grid rule for $layer in the kit's tech file"
    }
    set border [expr {$border / 1000.0}]
    set size [expr {$size / 1000.0}]
    set space [expr {$space / 1000.0}]
    set nx [expr {int(floor(($w - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    set ny [expr {int(floor(($h - 2 * $border + $space) / ($size + $space) + 1e-9))}]
    if {$nx < 1 || $ny < 1} { error "no $layer cut fits $w x $h" }
    return [expr {$nx * $ny}]
}
set cuts_via1 [cuts VIA1 0.26 $rail_via_h]
set cuts_via2 [cuts VIA2 0.28 $via2_h]
set cuts_via3 [cuts VIA3 0.32 $via3_h]

proc solve_drop {set_name} {
    global sheet cut cuts_via1 cuts_via2 cuts_via3 cell_at pitch_x pitch_y rail_w strap_w
    global shield_w m4_w trunk_w trunk_r_x strap_x strap_mid voltage
    set unit_current [expr {2.0e-3 / 255.0}]
    set end_left  [expr {[unit_x 0] + $strap_mid - $trunk_w}]
    set end_right [expr {$trunk_r_x - [unit_x 17] - $strap_mid}]
    set rail_seg  [expr {$sheet($set_name,m1) * $pitch_x / $rail_w}]
    set m4_seg    [expr {$sheet($set_name,m4) * $pitch_x / $m4_w}]
    set strap_seg [expr {$sheet($set_name,m2) * $pitch_y / $strap_w}]
    set shield_seg [expr {$sheet($set_name,m3) * $pitch_y / $shield_w}]
    set via1_r [expr {$cut($set_name,via1) / $cuts_via1}]
    set via2_r [expr {$cut($set_name,via2) / $cuts_via2}]
    set via3_r [expr {$cut($set_name,via3) / $cuts_via3}]
    array unset voltage
    for {set r 0} {$r <= 17} {incr r} {
        for {set c 0} {$c <= 17} {incr c} {
            foreach layer {rail strap m4} { set voltage($layer,$r,$c) 0.0; set inject($layer,$r,$c) 0.0 }
            if {$cell_at($r,$c) ne "dummy"} { set inject(rail,$r,$c) $unit_current }
            set pairs [list rail,$r,$c strap,$r,$c $via1_r]
            if {$r < 17} {
                set voltage(shield,$r,$c) 0.0
                set inject(shield,$r,$c) 0.0
                lappend pairs strap,$r,$c shield,$r,$c $via2_r  shield,$r,$c m4,$r,$c $via3_r
                lappend pairs strap,$r,$c strap,[expr {$r + 1}],$c $strap_seg
            }
            if {$r < 16} { lappend pairs shield,$r,$c shield,[expr {$r + 1}],$c $shield_seg }
            if {$c < 17} {
                lappend pairs rail,$r,$c rail,$r,[expr {$c + 1}] $rail_seg  m4,$r,$c m4,$r,[expr {$c + 1}] $m4_seg
            }
            foreach {a b resistance} $pairs {
                lappend neighbours($a) $b [expr {1.0 / $resistance}]
                lappend neighbours($b) $a [expr {1.0 / $resistance}]
            }
        }
        # rail and metal4 ends into the trunks, which the pins hold at AVSS
        foreach c {0 17} length [list $end_left $end_right] {
            foreach layer {rail m4} sheet_name {m1 m4} w [list $rail_w $m4_w] {
                lappend neighbours($layer,$r,$c) ground [expr {$w / ($sheet($set_name,$sheet_name) * $length)}]
            }
        }
    }
    set voltage(ground) 0.0
    set nodes [array names inject]
    for {set sweep 0} {$sweep < 5000} {incr sweep} {
        set change 0.0
        foreach n $nodes {
            set sum $inject($n)
            set conductance 0.0
            foreach {m g} $neighbours($n) {
                set sum [expr {$sum + $g * $voltage($m)}]
                set conductance [expr {$conductance + $g}]
            }
            set new [expr {$voltage($n) + 1.9 * ($sum / $conductance - $voltage($n))}]
            set change [expr {max($change, abs($new - $voltage($n)))}]
            set voltage($n) $new
        }
        if {$change < 1e-11} break
    }
    if {$change >= 1e-11} { error "AVSS mesh did not converge at $set_name resistances" }
    set worst 0.0
    for {set r 0} {$r <= 17} {incr r} {
        for {set c 0} {$c <= 17} {incr c} {
            if {$cell_at($r,$c) ne "dummy"} { set worst [expr {max($worst, $voltage(rail,$r,$c))}] }
        }
    }
    return [list [expr {$worst * 1e3}] $sweep]
}

foreach set_name {typical high} {
    puts [format "avss resistances %s: met1 %.3f, met2 %.3f, met3 %.3f, met4 %.3f ohm/sq; via1 %.2f, via2 %.2f, via3 %.2f ohm a cut" \
        $set_name $sheet($set_name,m1) $sheet($set_name,m2) $sheet($set_name,m3) $sheet($set_name,m4) \
        $cut($set_name,via1) $cut($set_name,via2) $cut($set_name,via3)]
}
puts "avss via cuts: $cuts_via1 via1 a rail crossing, $cuts_via2 via2 a shield crossing, $cuts_via3 via3 a metal4 crossing"
lassign [solve_drop high] drop_high sweeps_high
lassign [solve_drop typical] drop_typical sweeps_typical
puts [format "avss_drop_mv = %.4f" $drop_typical]
puts [format "avss_drop_high_mv = %.4f" $drop_high]
puts "avss mesh sweeps = $sweeps_typical typical, $sweeps_high high"

# mean drop under each cell at typical resistances, for the model
for {set cell 0} {$cell < 19} {incr cell} { set sum($cell) 0.0; set count($cell) 0 }
for {set r 1} {$r <= 16} {incr r} {
    for {set c 1} {$c <= 16} {incr c} {
        set cell $cell_at($r,$c)
        if {$cell eq "dummy"} continue
        set sum($cell) [expr {$sum($cell) + $voltage(rail,$r,$c)}]
        incr count($cell)
    }
}
for {set cell 0} {$cell < 19} {incr cell} {
    puts [format "avss_cell_drop_mv %d = %.5f" $cell [expr {1e3 * $sum($cell) / $count($cell)}]]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts [format "size_um = %.2f x %.2f" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] \
      [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]

# No GDS is written when the drop misses, so that the build stops.
if {$drop_high > $drop_limit_mv} {
    puts [format "avss drop %.4f mV at the high-end resistances exceeds %.2f mV" $drop_high $drop_limit_mv]
    quit -noprompt
}
puts [format "avss drop within %.2f mV" $drop_limit_mv]
gds write $out_dir/$top.gds
lef write $out_dir/$top.lef -hide
quit -noprompt
