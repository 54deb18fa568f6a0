# ------------------------------------------------------------------
# ec_preamp.tcl : Magic layout of the stage 1 preamp
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set sizes [layout::read_sizes [file join $here .. design echo_comparator sizes.toml] ec_preamp]
namespace import layout::rect layout::hline layout::vline layout::via1 layout::via2 \
    layout::via3 layout::mcon layout::transistor layout::unit layout::field layout::dummy_cap

set pair_upper [transistor [layout::device $sizes pair nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set pair_lower [transistor [layout::device $sizes pair nf 1 m 1 guard 0 topc 1 botc 0] pfetlvt pdc]
set tail       [transistor [layout::device $sizes tail nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set switch     [transistor [layout::device $sizes switch nf 1 m 1 guard 0 topc 0 botc 1] nfet ndc]

set load_strips  [expr {[layout::size $sizes load units] + 2}]
set load_cell    [layout::device $sizes load nx $load_strips guard 1]
set load_body    [layout::extent $load_cell ppolyres]
set load_contact [layout::extent $load_cell xpolycontact]
set load_ring    [layout::extent $load_cell psubdiff]

set cin_cell  [layout::device $sizes cin nx 1 ny 1]
set cin_capm  [layout::extent $cin_cell mimcap]
set cin_plate [layout::extent $cin_cell m3]
set cin_top   [layout::extent $cin_cell mimcc]

# ==================================================================
# Unit counts
# ==================================================================
# The floorplan fixes how many devices and units each group has; a
# change in sizes.toml that it can't hold stops the script.

foreach {group key value} {
    pair devices 2  tail devices 1  load devices 2
    switch units 1  switch devices 2  cin devices 2
} {
    if {[layout::size $sizes $group $key] != $value} {
        error "the floorplan holds $value for $group $key, sizes.toml asks for [layout::size $sizes $group $key]"
    }
}

set pair_rows {
    {D D A B D D}
    {D D B A D D}
}
set pair_units [layout::size $sizes pair units]
foreach kind {A B} {
    set count [regexp -all $kind [join $pair_rows]]
    if {$count != $pair_units} {
        error "pair rows hold $count units of $kind, sizes.toml asks for $pair_units"
    }
}
set tail_row [concat D [lrepeat [layout::size $sizes tail units] T] D]

set cin_rows {
    {A B A B}
    {B A B A}
}
set cin_units [layout::size $sizes cin units]
foreach kind {A B} {
    set count [regexp -all $kind [join $cin_rows]]
    if {$count != $cin_units} {
        error "Cin array holds $count squares of $kind, sizes.toml asks for $cin_units"
    }
}

cellname create ec_preamp
load ec_preamp

# ==================================================================
# Floorplan
# ==================================================================
# The MiM array sets the outline: two rows of four squares with the
# inn and gn lines in the row gap, inp and gp around the outside. All
# transistors and the loads sit under it and route on li, met1, met2.

# capm to unrelated met3 (capm.11), wide met3 and met4 (met3.3d, met4.5b)
set capm_to_metal3  1.34
set wide_space      0.4
set rail_width      0.6

lassign $cin_capm  capm_left capm_bottom capm_right capm_top
lassign $cin_plate plate_left plate_bottom plate_right plate_top
set top_top [expr {[lindex $cin_top 3] + 0.005}]

set cin_pitch_x [layout::snap [expr {$plate_right - $capm_left + $capm_to_metal3 + 0.05}]]
set cin_pitch_y [layout::snap [expr {$capm_top - $capm_bottom + 2 * $capm_to_metal3 + $rail_width + 0.02}]]
set rail_inner  [expr {$capm_top + $capm_to_metal3}]
set rail_outer  [expr {$rail_inner + $rail_width}]
set side_inner  [layout::snap [expr {max($plate_right + $wide_space, $capm_right + $capm_to_metal3) + 0.045}]]
set side_outer  [expr {$side_inner + $rail_width}]
set stack_left  0.5
set origin_x    [layout::snap [expr {$stack_left + 0.19 + $capm_to_metal3 - $capm_left + 0.065}]]

set cin_x {}
for {set column 0} {$column < 4} {incr column} {
    lappend cin_x [expr {$origin_x + $column * $cin_pitch_x}]
}
set cin_y [list [expr {$rail_outer + $cin_pitch_y}] $rail_outer]
set last_x [lindex $cin_x end]
set gap_y  [expr {([lindex $cin_y 0] + [lindex $cin_y 1]) / 2.0}]
set cell_top   [expr {[lindex $cin_y 0] + $rail_outer}]
set center [layout::snap [expr {([lindex $cin_x 0] + $last_x) / 2.0}]]

# ==================================================================
# Loads
# ==================================================================
# Two rings of strips turned to run along x, the outp load on the left
# and the outn load on the right, mirror images about the centre. In
# each ring the strips are numbered from the top, with a dummy at each
# side. The load is folded with jumpers at alternate ends and starts
# at the inner end of strip 1, so each output leaves its load close to
# the pair.

lassign $load_ring    ring_x1 ring_y1 ring_x2 ring_y2
lassign $load_contact contact_x1 contact_y1 contact_x2 contact_y2
lassign $load_body    body_x1 body_y1 body_x2 body_y2
set load_width  [layout::size $sizes load w]
set load_units  [layout::size $sizes load units]
set load_pitch  [expr {($body_x2 - $body_x1 - $load_width) / ($load_strips - 1)}]
set load_y      [expr {0.85 + $ring_x2}]
set load_end    [expr {$ring_y2 - 0.085}]
set load_gap    3.2
set term_inner  [expr {$body_y2 + 0.025}]
set term_outer  [expr {$contact_y2 - 0.03}]
set term_center [expr {($term_inner + $term_outer) / 2.0}]

proc strip_y {index} {
    global load_y load_pitch load_strips
    return [expr {$load_y - ($index - ($load_strips - 1) / 2.0) * $load_pitch}]
}

# x of a strip end in the ring on side -1 (left) or 1 (right); end -1
# is the inner end, toward the centre, and 1 the outer end
proc ring_x {side} {
    global center load_gap ring_y2
    return [expr {$center + $side * ($load_gap + $ring_y2)}]
}

proc strip_end {side end {offset 0.0}} {
    global term_center
    return [expr {[ring_x $side] + $side * $end * ($term_center + $offset)}]
}

set last [expr {$load_strips - 1}]
foreach side {-1 1} {
    layout::place $load_cell 0 0 [ring_x $side] $load_y 90

    # strip ends to vss: both ends of the dummies, the free end of the load
    set free [expr {$load_units % 2 == 0 ? -1 : 1}]
    foreach end [list [list 0 -1] [list 0 1] [list $last -1] [list $last 1] [list $load_units $free]] {
        lassign $end index toward
        set y [strip_y $index]
        set bar [expr {[ring_x $side] + $side * $toward * $load_end}]
        hline m1 [strip_end $side $toward [expr {$term_outer - 0.1 - $term_center}]] \
            [expr {$bar + $side * $toward * 0.145}] $y 0.25
        mcon $bar $y
    }

    # folds, the first at the outer end
    for {set index 1} {$index < $load_units} {incr index} {
        set toward [expr {$index % 2 == 1 ? 1 : -1}]
        set x1 [expr {[ring_x $side] + $side * $toward * $term_inner}]
        set x2 [expr {[ring_x $side] + $side * $toward * $term_outer}]
        set y1 [strip_y $index]
        set y2 [strip_y [expr {$index + 1}]]
        rect m1 $x1 [expr {min($y1, $y2) - 0.125}] $x2 [expr {max($y1, $y2) + 0.125}]
    }
}

# vss strap between the inner ring bars
set vss_strap [list [expr {[ring_x -1] + $load_end}] [expr {[ring_x 1] - $load_end}]]
hline m1 [expr {[lindex $vss_strap 0] - 0.145}] [expr {[lindex $vss_strap 1] + 0.145}] $load_y 0.3
foreach x $vss_strap {
    mcon $x $load_y vertical
}

# ==================================================================
# Switches
# ==================================================================

set ring_width   0.41
set ring_below   [expr {[field $switch pad] - [field $switch pad_half_y] - 0.4 - $ring_width}]
set switch_y     [expr {$load_y + $ring_x2 + 0.4 - $ring_below}]
set switch_strip [field $switch strip]
set switch_pad   [expr {$switch_y + [field $switch pad]}]

# nwell block columns, left side; the right side mirrors them
set pair_count     [llength [lindex $pair_rows 0]]
set tail_count     [llength $tail_row]
set pair_diffusion [field $pair_upper diffusion]
set tail_diffusion [field $tail diffusion]
set pair_pitch     [expr {2 * $pair_diffusion + 0.67}]
set pair_half      [expr {($pair_count - 1) / 2.0 * $pair_pitch + $pair_diffusion}]
set tail_pitch     [expr {max(2 * $tail_diffusion + 0.37, 2 * ($pair_half - $tail_diffusion) / ($tail_count - 1))}]
set tail_half      [expr {($tail_count - 1) / 2.0 * $tail_pitch + $tail_diffusion}]
set row_half       [expr {max($pair_half, $tail_half)}]
set well_inner     [expr {$row_half + 0.45}]
set well_outer     [expr {$well_inner + $ring_width}]
set well_bar       [expr {$well_inner + $ring_width / 2.0}]
set src_x          [expr {$well_outer + 0.675}]
set out_x          [expr {$src_x + 0.61}]
set switch_x       [expr {$out_x + $switch_strip}]
set gate_x         [expr {$switch_x + $switch_strip}]

foreach side {-1 1} {
    unit $switch [expr {$center + $side * $switch_x}] $switch_y
}

# az across both gate pads
hline m1 [expr {$center - $switch_x - [field $switch pad_half_x]}] \
    [expr {$center + $switch_x + [field $switch pad_half_x]}] $switch_pad [expr {2 * [field $switch pad_half_y]}]

set switch_ring_half   [expr {$switch_x + [field $switch diffusion] + 0.45 + $ring_width}]
set switch_ring_bottom [expr {$switch_y + $ring_below}]
set switch_ring_top    [expr {$switch_y + [field $switch half_width] + 0.485 + $ring_width}]
layout::tap_ring [expr {$center - $switch_ring_half}] $switch_ring_bottom \
    [expr {$center + $switch_ring_half}] $switch_ring_top $ring_width psd psc

# vss link from the load ring up to the switch ring
# vdd and vss drop to their pins this close to the centre line so that
# no out branch crosses them, however wide the rows grow.
set supply_x 2.4
set vss_x [expr {$center + $supply_x}]
set switch_ring_tap [expr {$switch_ring_bottom + $ring_width / 2.0}]
vline m1 $vss_x [expr {$load_y - 0.15}] [expr {$switch_ring_tap + 0.145}] 0.3
mcon $vss_x $switch_ring_tap vertical

# ==================================================================
# N-well block
# ==================================================================
# Rows from the bottom: tail, pair row 2 (gate pads on top), the gp and
# gn gate tracks, pair row 1 (gate pads below). Metal 2 runs along x,
# metal 1 along y; the jumpers sit outside the ring.

set well_bottom [expr {$switch_ring_top + 0.6}]
set ring_bottom [expr {$well_bottom + 0.18}]

proc gate_reach {info} {
    return [expr {abs([field $info pad]) + [field $info pad_half_y] + 0.05 - [field $info half_width]}]
}

set tail_y        [expr {$ring_bottom + $ring_width + 0.4 + [field $tail half_width] + [gate_reach $tail]}]
set lower_y       [expr {$tail_y + [field $tail half_width] + 0.6 + [field $pair_lower half_width]}]
set lower_pad_top [expr {$lower_y + [field $pair_lower pad] + [field $pair_lower pad_half_y]}]
set gn_y          [expr {$lower_pad_top + 0.415}]
set gp_y          [expr {$gn_y + 0.7}]
set upper_y       [expr {$gp_y + 0.16 + 0.255 + [gate_reach $pair_upper] + [field $pair_upper half_width]}]
set ring_top      [expr {$upper_y + [field $pair_upper half_width] + 0.13 + 0.45 + $ring_width}]
set well_top      [expr {$ring_top + 0.18}]

rect nwell [expr {$center - $well_outer - 0.18}] $well_bottom [expr {$center + $well_outer + 0.18}] $well_top
layout::tap_ring [expr {$center - $well_outer}] $ring_bottom [expr {$center + $well_outer}] $ring_top \
    $ring_width nsd nsc
foreach side {-1 1} {
    layout::tap_strap [expr {$center + $side * $well_bar}] $ring_bottom $ring_top
}

set track_width 0.4
set pair_step   [expr {min(1.4, [field $pair_upper half_width] - 0.4)}]
set tail_step   [expr {min(0.9, [field $tail half_width] - 0.4)}]

# Joins the dummies at each end of a row to the ring straps.
proc dummy_joins {info y xs kinds} {
    global center well_bar
    set reach [expr {[field $info strip] + 0.115}]
    set pad_y [expr {$y + [field $info pad]}]
    set half [field $info pad_half_y]
    set first [lsearch -not $kinds D]
    set last  [lsearch -not -all $kinds D]
    set last  [lindex $last end]
    hline m1 [expr {$center - $well_bar}] [expr {[lindex $xs [expr {$first - 1}]] + $reach}] $pad_y [expr {2 * $half}]
    hline m1 [expr {[lindex $xs [expr {$last + 1}]] - $reach}] [expr {$center + $well_bar}] $pad_y [expr {2 * $half}]
}

# pair rows: row 1 above the gate tracks, row 2 below
# Rows 1 and 2 hold different nets in every active column, so the gate
# stubs of row 1 sit right of the unit centre and those of row 2 left.
set pair_sets [list \
    [list $pair_upper $upper_y [lindex $pair_rows 0] 0.25] \
    [list $pair_lower $lower_y [lindex $pair_rows 1] -0.25]]
set gate_ends [dict create A {} B {}]

foreach pair_set $pair_sets {
    lassign $pair_set info y kinds offset
    set out_ends [dict create A {} B {}]
    set count [llength $kinds]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$center + ($i - ($count - 1) / 2.0) * $pair_pitch}]
    }
    set strip [field $info strip]
    set pad_y [expr {$y + [field $info pad]}]
    set src_y [expr {$y + $pair_step}]
    set out_y [dict create A $y B [expr {$y - $pair_step}]]
    set gate_y [dict create A $gp_y B $gn_y]

    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $xs $i]
        set kind [lindex $kinds $i]
        unit $info $x $y
        if {$kind eq "D"} {
            dummy_cap $info $x $y
            continue
        }
        set source_side [expr {$i < $count / 2 ? -1 : 1}]
        set source_x [expr {$x + $source_side * $strip}]
        set drain_x  [expr {$x - $source_side * $strip}]
        via1 $source_x $src_y
        via1 $drain_x [dict get $out_y $kind]
        dict lappend out_ends $kind $drain_x

        set stub_x [expr {$x + $offset}]
        set track_y [dict get $gate_y $kind]
        vline m1 $stub_x $pad_y $track_y 0.2
        via1 $stub_x $track_y
        dict lappend gate_ends $kind $stub_x
    }
    dummy_joins $info $y $xs $kinds

    hline m2 [expr {$center - $src_x}] [expr {$center + $src_x}] $src_y $track_width
    set outp_y [dict get $out_y B]
    set outn_y [dict get $out_y A]
    hline m2 [expr {$center - $out_x - 0.16}] [expr {[tcl::mathfunc::max {*}[dict get $out_ends B]] + 0.16}] \
        $outp_y $track_width
    hline m2 [expr {[tcl::mathfunc::min {*}[dict get $out_ends A]] - 0.16}] [expr {$center + $out_x + 0.16}] \
        $outn_y $track_width
    foreach side {-1 1} {
        via1 [expr {$center + $side * $src_x}] $src_y
    }
    via1 [expr {$center - $out_x}] $outp_y
    via1 [expr {$center + $out_x}] $outn_y
}

# tail row
set count $tail_count
set tail_xs {}
for {set i 0} {$i < $count} {incr i} {
    lappend tail_xs [expr {$center + ($i - ($count - 1) / 2.0) * $tail_pitch}]
}
set tail_src_y [expr {$tail_y + $tail_step}]
set tail_vdd_y [expr {$tail_y - $tail_step}]
set tail_pad_y [expr {$tail_y + [field $tail pad]}]
set tail_strip [field $tail strip]
set bias_ends {}
for {set i 0} {$i < $count} {incr i} {
    set x [lindex $tail_xs $i]
    unit $tail $x $tail_y
    if {[lindex $tail_row $i] eq "D"} {
        dummy_cap $tail $x $tail_y
        continue
    }
    set source_side [expr {$i < $count / 2 ? -1 : 1}]
    via1 [expr {$x + $source_side * $tail_strip}] $tail_vdd_y
    via1 [expr {$x - $source_side * $tail_strip}] $tail_src_y
    lappend bias_ends $x
}
dummy_joins $tail $tail_y $tail_xs $tail_row

# vbp across the tail gate pads
set pad_half_x [field $tail pad_half_x]
hline m1 [expr {[lindex $bias_ends 0] - $pad_half_x}] [expr {[lindex $bias_ends end] + $pad_half_x}] \
    $tail_pad_y [expr {2 * [field $tail pad_half_y]}]

hline m2 [expr {$center - $src_x}] [expr {$center + $src_x}] $tail_src_y $track_width
hline m2 [expr {$center - $well_bar - 0.2}] [expr {$center + $well_bar + 0.2}] $tail_vdd_y $track_width
foreach side {-1 1} {
    via1 [expr {$center + $side * $src_x}] $tail_src_y
    via1 [expr {$center + $side * $well_bar}] $tail_vdd_y
}
layout::tag src m2 [expr {$center - 0.2}] [expr {$tail_src_y - 0.2}] [expr {$center + 0.2}] [expr {$tail_src_y + 0.2}]

# ==================================================================
# Jumpers and switch lines
# ==================================================================

set branch_y [expr {($switch_ring_top + $well_bottom) / 2.0}]
set strip_bottom [expr {$switch_y - [field $switch half_width]}]

foreach side {-1 1} {
    vline m1 [expr {$center + $side * $src_x}] [expr {$tail_src_y - 0.16}] [expr {$upper_y + $pair_step + 0.16}] 0.3
    vline m1 [expr {$center + $side * $out_x}] $strip_bottom [expr {$upper_y + 0.16}] 0.3
    vline m1 [expr {$center + $side * $gate_x}] $strip_bottom [expr {($side < 0 ? $gn_y : $gp_y) + 0.16}] 0.3
    via1 [expr {$center + $side * $gate_x}] [expr {$side < 0 ? $gn_y : $gp_y}]
}

# gate tracks out to the MiM stacks
set cin_right_stack [expr {$last_x + $side_outer + 0.5}]
hline m2 $stack_left [expr {[tcl::mathfunc::max {*}[dict get $gate_ends B]] + 0.16}] $gn_y 0.32
hline m2 [expr {[tcl::mathfunc::min {*}[dict get $gate_ends A]] - 0.16}] [expr {$cin_right_stack + 0.19}] $gp_y 0.32

# ==================================================================
# Bottom edge pins
# ==================================================================

set pin_width 0.4
set out_track 0.2
foreach side {-1 1} {
    set x [strip_end $side -1]
    set y [strip_y 1]
    via1 $x $y
    vline m2 $x [expr {$y - 0.16}] [expr {$branch_y + $out_track / 2.0}] $out_track
    hline m2 $x [expr {$center + $side * $out_x}] $branch_y $out_track
    via1 [expr {$center + $side * $out_x}] $branch_y
}

set vdd_x [expr {$center - $supply_x}]
vline m2 $vdd_x 0 $tail_vdd_y $pin_width

set bias_x [expr {$center - 0.8}]
via1 $bias_x $tail_pad_y
vline m2 $bias_x 0 $tail_pad_y $pin_width

set az_x [expr {$center + 0.8}]
via1 $az_x $switch_pad
vline m2 $az_x 0 $switch_pad $pin_width

set vss_via $load_y
via1 $vss_x $vss_via
vline m2 $vss_x 0 $vss_via $pin_width

# ==================================================================
# MiM array
# ==================================================================
# Each met4 top plate route lies on the met3 bottom plate route of the
# same squares, so its wiring capacitance adds to Cin rather than to
# the load of the gate.

proc route {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
}

set stub_half 2.0
set capm_center [expr {($capm_left + $capm_right) / 2.0}]
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [lindex $cin_x $column]
        set y [lindex $cin_y $row]
        layout::place $cin_cell 0 0 $x $y
        set stub_x [expr {$x + $capm_center}]
        if {[lindex $cin_rows $row $column] eq "A"} {
            set toward [expr {$row == 0 ? 1 : -1}]
            set rail [expr {$y + $toward * $rail_inner}]
        } else {
            set toward [expr {$row == 0 ? -1 : 1}]
            set rail [expr {$gap_y - $toward * $rail_width / 2.0}]
        }
        rect m3 [expr {$stub_x - $stub_half}] [expr {$y + $toward * $plate_top}] \
            [expr {$stub_x + $stub_half}] $rail
        rect m4 [expr {$stub_x - $stub_half}] [expr {$y + $toward * $top_top}] \
            [expr {$stub_x + $stub_half}] $rail
    }
}

# inp and gp around the outside
set side_x1 [expr {$last_x + $side_inner}]
set side_x2 [expr {$last_x + $side_outer}]
set upper_row [lindex $cin_y 0]
route [expr {[lindex $cin_x 0] + $capm_center - $stub_half}] [expr {$upper_row + $rail_inner}] $side_x2 $cell_top
route [expr {[lindex $cin_x 1] + $capm_center - $stub_half}] 0 $side_x2 $rail_width
route $side_x1 0 $side_x2 [expr {max($cell_top, $gp_y + 0.7)}]

# inn and gn along the row gap
set gap_end [expr {$last_x + $capm_center + $stub_half}]
route 0 [expr {$gap_y - $rail_width / 2.0}] $gap_end [expr {$gap_y + $rail_width / 2.0}]

# stacks down to the gate tracks, via2 beside via3 rather than on it
set gn_stack [list 0 [expr {$gn_y - 0.3}] [expr {$stack_left + 0.5}] [expr {$gap_y + $rail_width / 2.0}]]
set gp_stack [list $side_x1 [expr {$gp_y - 0.3}] [expr {$cin_right_stack + 0.19}] [expr {$gp_y + 0.7}]]
rect m4 {*}$gn_stack
rect m4 {*}$gp_stack
foreach {x y} [list $stack_left $gn_y $cin_right_stack $gp_y] {
    via2 $x $y
    via3 $x [expr {$y + 0.5}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.69}]
}

# ==================================================================
# Ports
# ==================================================================

set pin_height 0.6

# The outputs are pinned on the via at the load's end rather than at
# the edge, because every fF on them costs delay.
proc out_pin {side} {
    set x [strip_end $side -1]
    set y [strip_y 1]
    return [list [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
}

proc bottom_pin {x} {
    global pin_width pin_height
    set half [expr {$pin_width / 2.0}]
    return [list [expr {$x - $half}] 0 [expr {$x + $half}] $pin_height]
}

set inp_pin [list $side_x1 [expr {$gap_y - 1.0}] $side_x2 [expr {$gap_y + 1.0}]]
set inn_pin [list 0 [expr {$gap_y - $rail_width / 2.0}] 1.0 [expr {$gap_y + $rail_width / 2.0}]]
set gn_pin  [list 0 [expr {$gn_y - 0.3}] [expr {$stack_left + 0.5}] [expr {$gn_y + 0.7}]]

layout::pin vdd   m2  1   inout   power   {*}[bottom_pin $vdd_x]
layout::pin vss   m2  2   inout   ground  {*}[bottom_pin $vss_x]
layout::pin inp   m3  3   input   signal  {*}$inp_pin
layout::pin inn   m3  4   input   signal  {*}$inn_pin
layout::pin az    m2  5   input   signal  {*}[bottom_pin $az_x]
layout::pin vbp   m2  6   input   signal  {*}[bottom_pin $bias_x]
layout::pin gp    m4  7   inout   signal  {*}$gp_stack
layout::pin gn    m4  8   inout   signal  {*}$gn_pin
layout::pin outp  m2  9   output  signal  {*}[out_pin -1]
layout::pin outn  m2  10  output  signal  {*}[out_pin 1]

# ==================================================================
# Outputs
# ==================================================================

layout::finish ec_preamp
quit -noprompt
