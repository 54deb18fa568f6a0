# ------------------------------------------------------------------
# ec_bias.tcl : Magic layout of the replica-loop bias
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
set sizes [layout::read_sizes [file join $here .. design echo_comparator sizes.toml] ec_bias]
namespace import layout::rect layout::hline layout::vline layout::via1 layout::via2 \
    layout::via3 layout::mcon layout::transistor layout::unit layout::field layout::dummy_cap

# ==================================================================
# Unit counts
# ==================================================================
# The floorplan fixes how many devices and units each group has; a
# change in sizes.toml that it can't hold stops the script.

foreach {group key value} {
    replica_tail units 1   replica_tail devices 1
    replica_pair units 1   replica_pair devices 1
    replica_load units 12  replica_load devices 1
    divider      units 48  divider      devices 1
    arm          units 16  arm          devices 2
    zero         units 2   zero         devices 1
    input        devices 2
    load         devices 2
    load_diode   units 1   load_diode   devices 1
    sink         units 1   sink         devices 2
    pull         units 1   pull         devices 2
    decap        units 1   decap        devices 1
} {
    if {[layout::size $sizes $group $key] != $value} {
        error "the floorplan holds $value for $group $key, sizes.toml asks for [layout::size $sizes $group $key]"
    }
}

# All strips are one resistor unit and all NMOS one transistor unit.
foreach {group reference} {
    divider     replica_load
    arm         replica_load
    zero        replica_load
    load_diode  load
    sink        load
} {
    foreach key {model w l} {
        if {[layout::size $sizes $group $key] ne [layout::size $sizes $reference $key]} {
            error "the floorplan draws $group as a unit of $reference, sizes.toml gives it another $key"
        }
    }
}

set input_row {D A B B A D}
set input_units [layout::size $sizes input units]
foreach kind {A B} {
    set count [regexp -all $kind $input_row]
    if {$count != $input_units} {
        error "the input row holds $count units of $kind, sizes.toml asks for $input_units"
    }
}

# Rows from the bottom. A is MLU, B is MLD, C is MLC, K is MSK, R is
# MSR, D a dummy and - an empty slot.
set nmos_rows {
    {- D K R C D}
    {D A B B A D}
    {D B A A B D}
    {D A B B A D}
    {D B A A B D}
    {D A B B A D}
    {D B A A B D}
    {D A B B A D}
}
foreach {kind group} {A load B load C load_diode K sink R sink} {
    set count [regexp -all $kind [join $nmos_rows]]
    set units [layout::size $sizes $group units]
    if {$count != $units} {
        error "the NMOS rows hold $count units of $kind, sizes.toml asks for $units of $group"
    }
}

# ==================================================================
# Cells
# ==================================================================

set input_unit [transistor [layout::device $sizes input nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set tail_unit  [transistor [layout::device $sizes replica_tail nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set pair_unit  [transistor [layout::device $sizes replica_pair nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set pull_unit  [transistor [layout::device $sizes pull nf 1 m 1 guard 0 topc 0 botc 1] pfetlvt pdc]
set nmos_unit  [transistor [layout::device $sizes load nf 1 m 1 guard 0 topc 1 botc 0] nfetlvt ndc]

# Both arrays hold a dummy at each side. The left one holds the
# replica, the vdd side of the divider and the zero strips, the right
# one both arms and the vss side of the divider, which ends at vref.
set vref_strips  14
set replica      [layout::size $sizes replica_load units]
set divider_top  [expr {[layout::size $sizes divider units] - $vref_strips}]
set arm          [layout::size $sizes arm units]
set zero         [layout::size $sizes zero units]
set left_strips  [expr {$replica + $divider_top + $zero + 2}]
set right_strips [expr {2 * $arm + $vref_strips + 2}]
foreach count [list $replica $divider_top $vref_strips $arm $zero] {
    if {$count % 2 != 0} {
        error "every chain must hold an even count of strips to end at the column, one holds $count"
    }
}

set left_cell  [layout::device $sizes replica_load nx $left_strips guard 1]
set right_cell [layout::device $sizes replica_load nx $right_strips guard 1]
lassign [layout::extent $left_cell ppolyres]     body_x1 body_y1 body_x2 body_y2
lassign [layout::extent $left_cell xpolycontact] contact_x1 contact_y1 contact_x2 contact_y2
lassign [layout::extent $left_cell psubdiff]     ring_x1 ring_y1 ring_x2 ring_y2

set decap_cell  [layout::device $sizes decap nx 1 ny 1]
set decap_plate [layout::extent $decap_cell m3]
set decap_capm  [layout::extent $decap_cell mimcap]
set decap_top   [layout::extent $decap_cell mimcc]

cellname create ec_bias
load ec_bias

# ==================================================================
# Floorplan
# ==================================================================
# Two strip arrays with the strips along x, as the stage 1 loads run,
# stand left and right of a column of transistors. Every chain ends on
# the column side. In the column the PMOS block sits at the bottom and
# the NMOS block above it. m1 jumpers run along y beside the blocks,
# and m2 along x. The MiM lies over the top of the left array, beside
# the zero strips.

set strip_width [layout::size $sizes replica_load w]
set pitch_strip [expr {($body_x2 - $body_x1 - $strip_width) / ($left_strips - 1)}]
set ring_end    [expr {$ring_y2 - 0.085}]
set term_inner  [expr {$body_y2 + 0.025}]
set term_outer  [expr {$contact_y2 - 0.03}]
set term_center [expr {($term_inner + $term_outer) / 2.0}]

# height of an array of count strips
proc array_span {count} {
    global pitch_strip strip_width ring_x2 body_x2
    return [expr {($count - 1) * $pitch_strip + $strip_width + 2 * ($ring_x2 - $body_x2)}]
}

set array_length [expr {2 * $ring_y2}]
set cell_top     [expr {max([array_span $left_strips], [array_span $right_strips])}]

# column, from the left array's edge
set ring_width  0.41
set pitch_unit  1.85
set slots       6
set slot_span   [expr {($slots - 1) / 2.0 * $pitch_unit + [field $nmos_unit diffusion]}]
set block_half  [expr {$slot_span + 0.45 + $ring_width}]
set strap       [expr {$block_half - $ring_width / 2.0}]

# The up, common and down jumpers share the room between the NMOS ring
# strap and the right array's strap evenly, common in the middle.
set signal_width 0.14
set jumper_width 0.14
set jumper_gap   0.35
set jumper_step  [expr {$jumper_width + $jumper_gap}]

set vbp_x    [expr {$array_length + 0.44}]
set center   [layout::snap [expr {$vbp_x + 0.16 + 0.14 + 0.16 + $strap}]]
set up_x     [expr {$center + $strap + 0.15 + $jumper_gap + $jumper_width / 2.0}]
set common_x [expr {$up_x + $jumper_step}]
set down_x   [expr {$common_x + $jumper_step}]
set right_x  [layout::snap [expr {$down_x + $jumper_width / 2.0 + $jumper_gap + 0.15 - 0.085}]]

proc slot_x {index} {
    global center pitch_unit slots
    return [expr {$center + ($index - ($slots - 1) / 2.0) * $pitch_unit}]
}

# ==================================================================
# Strip arrays
# ==================================================================
# Strip k counts from the bottom dummy. Each chain starts at the column
# end of its first strip and folds with m1 jumpers at alternate ends,
# the first at the far end. Both arrays stand on the bottom edge, so the
# shorter one leaves a gap along the top.

set arrays [dict create \
    left  [dict create cell $left_cell x $ring_y2 y [expr {[array_span $left_strips] / 2.0}] \
        count $left_strips toward 1] \
    right [dict create cell $right_cell x [expr {$right_x + $ring_y2}] y [expr {[array_span $right_strips] / 2.0}] \
        count $right_strips toward -1]]

proc strip_y {array k} {
    global arrays pitch_strip
    set count [dict get $arrays $array count]
    return [expr {[dict get $arrays $array y] + ($k - ($count - 1) / 2.0) * $pitch_strip}]
}

# x of the near (column side) or far end of a strip, offset outward
proc strip_x {array end {offset 0.0}} {
    global arrays term_center
    set side [expr {[dict get $arrays $array toward] * ($end eq "near" ? 1 : -1)}]
    return [expr {[dict get $arrays $array x] + $side * ($term_center + $offset)}]
}

# strip end to vss on the ring bar
proc tie {array k end} {
    global arrays ring_end term_outer term_center
    set side [expr {[dict get $arrays $array toward] * ($end eq "near" ? 1 : -1)}]
    set bar [expr {[dict get $arrays $array x] + $side * $ring_end}]
    set y [strip_y $array $k]
    hline m1 [strip_x $array $end [expr {$term_outer - 0.1 - $term_center}]] [expr {$bar + $side * 0.145}] $y 0.25
    mcon $bar $y
}

proc chain {array first count} {
    global arrays term_inner term_outer
    set x [dict get $arrays $array x]
    for {set j 0} {$j < $count - 1} {incr j} {
        set end [expr {$j % 2 == 0 ? "far" : "near"}]
        set side [expr {[dict get $arrays $array toward] * ($end eq "near" ? 1 : -1)}]
        set y1 [strip_y $array [expr {$first + $j}]]
        set y2 [strip_y $array [expr {$first + $j + 1}]]
        rect m1 [expr {$x + $side * $term_inner}] [expr {$y1 - 0.125}] \
            [expr {$x + $side * $term_outer}] [expr {$y2 + 0.125}]
    }
}

foreach array {left right} {
    set count [dict get $arrays $array count]
    layout::place [dict get $arrays $array cell] 0 0 [dict get $arrays $array x] [dict get $arrays $array y] 90

    # dummies, and the vss end of the first chain
    foreach k [list 0 [expr {$count - 1}]] {
        tie $array $k near
        tie $array $k far
    }
    tie $array 1 near
}

# replica from vss up to rep, the divider from vref up to vdd, then the
# zero strips from vbp to vz
set rep_k  $replica
set vref_k [expr {$replica + 1}]
set vdd_k  [expr {$replica + $divider_top}]
set vbp_k  [expr {$vdd_k + 1}]
set vz_k   [expr {$vdd_k + $zero}]
chain left 1 $replica
chain left $vref_k $divider_top
chain left $vbp_k $zero

# divider from vss up to vref, then the down arm, common and the up arm
set vref_right_k $vref_strips
set down_k       [expr {$vref_strips + 1}]
set common_k     [expr {$vref_strips + $arm}]
set up_k         [expr {$vref_strips + 2 * $arm}]
chain right 1 $vref_strips
chain right $down_k [expr {2 * $arm}]

set rep_y        [strip_y left $rep_k]
set vref_y       [strip_y left $vref_k]
set vdd_y        [strip_y left $vdd_k]
set vbp_y        [strip_y left $vbp_k]
set vz_y         [strip_y left $vz_k]
set vref_right_y [strip_y right $vref_right_k]
set down_right_y [strip_y right $down_k]
set up_right_y   [strip_y right $up_k]

# ==================================================================
# PMOS block
# ==================================================================
# Rows from the bottom are the replica pair with a dummy at each side,
# the input row and the pull-up pair. The input row's gate tracks lie
# level with the rep and vref strips, which reach them straight along
# x. The pull-up pair sits right under the sinks, so that pullup and
# vbp climb to them on short m1 lines.

# Joins a dummy's gate pad to the ring strap on its side.
proc dummy_join {info x y side} {
    global center strap
    set reach [expr {[field $info strip] + 0.115}]
    set pad_y [expr {$y + [field $info pad]}]
    hline m1 [expr {$center + $side * $strap}] [expr {$x - $side * $reach}] $pad_y \
        [expr {2 * [field $info pad_half_y]}]
}

# replica row, the top of its pair just under the rep track, and vbp
# below its gate pads
set replica_y    [layout::snap [expr {$rep_y - 0.5 - [field $pair_unit half_width]}]]
set tail_x       [expr {$center - 0.04}]
set tail_dummy_x [expr {$tail_x - 2 * [field $tail_unit diffusion] - 0.5}]
set pair_x       [expr {$tail_x + [field $tail_unit diffusion] + 0.5 + [field $pair_unit diffusion]}]
set pair_dummy_x [expr {$pair_x + 2 * [field $pair_unit diffusion] + 0.5}]
set vbp_track    [expr {$replica_y + [field $pair_unit pad] - [field $pair_unit pad_half_y] - 0.46}]
set pmos_ring_y2 [expr {$vbp_track - 0.45}]
set pmos_ring_y1 [expr {$pmos_ring_y2 - $ring_width}]

# input row height
set input_y   [layout::snap [expr {$vref_y + 0.35 - [field $input_unit pad] + [field $input_unit pad_half_y]}]]
set input_top [expr {$input_y + [field $input_unit half_width] + 0.13}]

# pull-up row height, its gate pads clear of the input gates
set pull_y        [layout::snap [expr {$input_top + 0.3 - [field $pull_unit pad] + [field $pull_unit pad_half_y]}]]
set pull_pad_y    [expr {$pull_y + [field $pull_unit pad]}]
set pull_strip    [field $pull_unit strip]
set pull_half     [expr {[field $pull_unit diffusion] + 0.3}]
set pull_top      [expr {$pull_y + [field $pull_unit half_width] + 0.13}]
set pmos_ring_top [expr {$pull_top + 0.3 + $ring_width}]
set well_top      [expr {$pmos_ring_top + 0.18}]

rect nwell [expr {$center - $block_half - 0.18}] [expr {$pmos_ring_y1 - 0.18}] \
    [expr {$center + $block_half + 0.18}] $well_top
layout::tap_ring [expr {$center - $block_half}] $pmos_ring_y1 [expr {$center + $block_half}] $pmos_ring_top \
    $ring_width nsd nsc
foreach side {-1 1} {
    layout::tap_strap [expr {$center + $side * $strap}] $pmos_ring_y1 $pmos_ring_top
}

# replica row, tail and diode-wired pair between dummies
unit $tail_unit $tail_dummy_x $replica_y
unit $tail_unit $tail_x $replica_y
unit $pair_unit $pair_x $replica_y
unit $pair_unit $pair_dummy_x $replica_y
dummy_cap $tail_unit $tail_dummy_x $replica_y
dummy_cap $pair_unit $pair_dummy_x $replica_y
dummy_join $tail_unit $tail_dummy_x $replica_y -1
dummy_join $pair_unit $pair_dummy_x $replica_y 1

set tail_strip [field $tail_unit strip]
set pair_strip [field $pair_unit strip]

# vdd to the tail source through the dummy, repsrc from tail to pair
hline m1 [expr {$tail_dummy_x + $tail_strip}] [expr {$tail_x - $tail_strip}] [expr {$replica_y + 1.0}] 0.3
hline m1 [expr {$tail_x + $tail_strip}] [expr {$pair_x - $pair_strip}] [expr {$replica_y + 0.5}] 0.3

# tail gate down to vbp
set tail_pad_y [expr {$replica_y + [field $tail_unit pad]}]
set tail_gate_x [expr {$center - 0.5}]
vline m1 $tail_gate_x $vbp_track $tail_pad_y 0.2
via1 $tail_gate_x $vbp_track
hline m2 $vbp_x $tail_gate_x $vbp_track $signal_width

# pair drain to its gate, and up to the rep track
set pair_drain_x [expr {$pair_x + $pair_strip}]
set pair_pad_y [expr {$replica_y + [field $pair_unit pad]}]
rect m1 [expr {$pair_x + 0.01}] [expr {$pair_pad_y - [field $pair_unit pad_half_y]}] \
    [expr {$pair_drain_x + 0.115}] [expr {$replica_y - [field $pair_unit half_width] + 0.1}]
vline m1 $pair_drain_x $replica_y [expr {$rep_y + 0.16}] 0.23
via1 $pair_drain_x $rep_y

# input row, sources on ibias and the MIF and MIR drains on up and down
set input_strip [field $input_unit strip]
set input_step  1.4
set ibias_y     [expr {$input_y + $input_step}]
set up_y        $input_y
set down_y      [expr {$input_y - $input_step}]
set input_pad_y [expr {$input_y + [field $input_unit pad]}]
set input_drain [dict create A $up_y B $down_y]
set input_gate  [dict create A $vref_y B $rep_y]
set count [llength $input_row]
set drain_ends [dict create A {} B {}]
set source_ends {}
for {set i 0} {$i < $count} {incr i} {
    set x [slot_x $i]
    set kind [lindex $input_row $i]
    unit $input_unit $x $input_y
    if {$kind eq "D"} {
        dummy_cap $input_unit $x $input_y
        dummy_join $input_unit $x $input_y [expr {$i < $count / 2 ? -1 : 1}]
        continue
    }
    set source_side [expr {$i < $count / 2 ? -1 : 1}]
    set source_x [expr {$x + $source_side * $input_strip}]
    set drain_x  [expr {$x - $source_side * $input_strip}]
    via1 $source_x $ibias_y
    via1 $drain_x [dict get $input_drain $kind]
    lappend source_ends $source_x
    dict lappend drain_ends $kind $drain_x
    set gate_y [dict get $input_gate $kind]
    vline m1 $x $gate_y $input_pad_y 0.32
    via1 $x $gate_y
}

hline m2 [tcl::mathfunc::min {*}$source_ends] $common_x $ibias_y $signal_width
hline m2 [tcl::mathfunc::min {*}[dict get $drain_ends A]] $up_x $up_y $signal_width
hline m2 [tcl::mathfunc::min {*}[dict get $drain_ends B]] $down_x $down_y $signal_width

# gate tracks, fed from the left array's column end
set rep_end [expr {max($pair_drain_x, [slot_x [lindex [lsearch -all $input_row B] end]])}]
hline m2 [strip_x left near] $rep_end $rep_y $signal_width
hline m2 [strip_x left near] $up_x $vref_y $signal_width
via1 [strip_x left near] $rep_y
via1 [strip_x left near] $vref_y
layout::tag rep  m2 [expr {$vbp_x - 0.5}] [expr {$rep_y - 0.07}] [expr {$vbp_x - 0.2}] [expr {$rep_y + 0.07}]
layout::tag vref m2 [expr {$vbp_x - 0.5}] [expr {$vref_y - 0.07}] [expr {$vbp_x - 0.2}] [expr {$vref_y + 0.07}]

# pull-up pair, MPU on the left and MPR on the right, drains inward,
# gates joined below, sources out to the ring straps
set pull_xs [list [expr {$center - $pull_half}] [expr {$center + $pull_half}]]
foreach x $pull_xs side {-1 1} {
    unit $pull_unit $x $pull_y
    hline m1 [expr {$center + $side * $strap}] [expr {$x + $side * $pull_strip}] $pull_y 0.23
}
hline m1 [expr {[lindex $pull_xs 0] - [field $pull_unit pad_half_x]}] \
    [expr {[lindex $pull_xs 1] + [field $pull_unit pad_half_x]}] $pull_pad_y [expr {2 * [field $pull_unit pad_half_y]}]
set mpu_drain_x [expr {[lindex $pull_xs 0] + $pull_strip}]
set mpr_drain_x [expr {[lindex $pull_xs 1] - $pull_strip}]
vline m1 $mpr_drain_x $pull_pad_y $pull_y 0.23

# ==================================================================
# NMOS block
# ==================================================================
# Gate pads on top. Each row has its down track over the units, its
# vss track just below that and its up track lower down, so that vss
# screens up from down. The bottom row holds the diode and the output
# sinks. The sink drains drop straight to the pull-up drains, and the
# sink gates reach the down and up tracks of the row above.

set nmos_ring_y1 [expr {$well_top + 0.2}]
set nmos_y0      [layout::snap [expr {$nmos_ring_y1 + $ring_width + 0.4 + [field $nmos_unit half_width]}]]
set nmos_strip   [field $nmos_unit strip]
set nmos_pad     [field $nmos_unit pad]
set nmos_half    [field $nmos_unit half_width]
set last_row     [expr {[llength $nmos_rows] - 1}]

# The rows spread over the height that the arrays leave.
set row_room  [expr {$cell_top - $ring_width - 0.4 - $nmos_pad - [field $nmos_unit pad_half_y] - $nmos_y0}]
set row_pitch [expr {floor($row_room / $last_row * 100.0) / 100.0}]
if {$row_pitch < 2.6} {
    error "the NMOS rows need a pitch of 2.6 um, the floorplan leaves $row_pitch"
}

# Track offsets from the gate centre of a row. up runs midway between
# the vss track and the common line of the row below.
set down_offset 0.25
set vss_offset  -0.3
set up_offset   [layout::snap [expr {($vss_offset - $signal_width / 2.0 + $nmos_pad + 0.16 - $row_pitch) / 2.0}]]

layout::tap_ring [expr {$center - $block_half}] $nmos_ring_y1 [expr {$center + $block_half}] $cell_top \
    $ring_width psd psc
foreach side {-1 1} {
    layout::tap_strap [expr {$center + $side * $strap}] $nmos_ring_y1 $cell_top
}

proc row_y {row} {
    global nmos_y0 row_pitch
    return [expr {$nmos_y0 + $row * $row_pitch}]
}

# drain strip of a unit in the row at y down to a track
proc drain {x y track} {
    global nmos_half
    vline m1 $x [expr {$track - 0.16}] [expr {$y - $nmos_half + 0.1}] 0.23
    via1 $x $track
}

set sink_drains [dict create]
set sink_gates  [dict create A {} B {}]
set common_ends {}
set up_tracks   {}
set down_tracks {}
for {set row 0} {$row <= $last_row} {incr row} {
    set kinds [lindex $nmos_rows $row]
    set y [row_y $row]
    set pad_y [expr {$y + $nmos_pad}]
    set actives {}
    set track_ends [dict create A {} B {}]
    if {$row == 1} {
        set track_ends $sink_gates
    }
    for {set i 0} {$i < $slots} {incr i} {
        set kind [lindex $kinds $i]
        set x [slot_x $i]
        if {$kind eq "-"} {
            continue
        }
        unit $nmos_unit $x $y
        if {$kind eq "D"} {
            dummy_cap $nmos_unit $x $y
            dummy_join $nmos_unit $x $y [expr {$i < $slots / 2 ? -1 : 1}]
            continue
        }
        lappend actives $x
        set source_side [expr {$i < $slots / 2 ? -1 : 1}]
        set source_x [expr {$x + $source_side * $nmos_strip}]
        set drain_x  [expr {$x - $source_side * $nmos_strip}]
        via1 $source_x [expr {$y + $vss_offset}]

        # drains to their tracks, and the sink gates up to the tracks of row 1
        switch $kind {
            A {
                drain $drain_x $y [expr {$y + $up_offset}]
                dict lappend track_ends A $drain_x
            }
            B {
                via1 $drain_x [expr {$y + $down_offset}]
                dict lappend track_ends B $drain_x
            }
            C {
                drain $drain_x $y [expr {$y + $up_offset}]
                rect m1 [expr {$drain_x - 0.115}] [expr {$y + $nmos_half - 0.1}] \
                    [expr {$x - 0.01}] [expr {$pad_y + [field $nmos_unit pad_half_y]}]
                set diode_x $drain_x
            }
            K {
                vline m1 $x $pad_y [expr {[row_y 1] + $down_offset}] 0.2
                via1 $x [expr {[row_y 1] + $down_offset}]
                dict set sink_drains K $drain_x
                dict lappend sink_gates B $x
            }
            R {
                vline m1 $x $pad_y [expr {[row_y 1] + $up_offset}] 0.2
                via1 $x [expr {[row_y 1] + $up_offset}]
                dict set sink_drains R $drain_x
                dict lappend sink_gates A $x
            }
        }
    }

    # vss track between the straps
    hline m2 [expr {$center - $strap - 0.16}] [expr {$center + $strap + 0.16}] [expr {$y + $vss_offset}] $signal_width
    foreach side {-1 1} {
        via1 [expr {$center + $side * $strap}] [expr {$y + $vss_offset}]
    }
    if {$row == 0} {
        continue
    }

    # common gate line, and the up and down tracks out to the jumpers
    set half_x [field $nmos_unit pad_half_x]
    hline m1 [expr {[lindex $actives 0] - $half_x}] [expr {[lindex $actives end] + $half_x}] $pad_y \
        [expr {2 * [field $nmos_unit pad_half_y]}]
    via1 [lindex $actives end] $pad_y
    hline m2 [lindex $actives end] $common_x $pad_y $signal_width
    via1 $common_x $pad_y
    lappend common_ends $pad_y
    foreach {kind x offset} [list A $up_x $up_offset B $down_x $down_offset] {
        hline m2 [tcl::mathfunc::min {*}[dict get $track_ends $kind]] $x [expr {$y + $offset}] $signal_width
        via1 $x [expr {$y + $offset}]
    }
    lappend up_tracks   [expr {$y + $up_offset}]
    lappend down_tracks [expr {$y + $down_offset}]
}

# diode drain out to the common jumper
set diode_y [expr {$nmos_y0 + $up_offset}]
hline m2 $diode_x $common_x $diode_y $signal_width

# Sink drains drop to the pull-up drains below them, vbp on the left
# and pullup on the right. vbp turns off to its jumper between the rings.
set vbp_drop_x    [layout::snap [expr {([dict get $sink_drains K] + $mpu_drain_x) / 2.0}]]
set pullup_drop_x [layout::snap [expr {([dict get $sink_drains R] + $mpr_drain_x) / 2.0}]]
foreach x [list $vbp_drop_x $pullup_drop_x] {
    vline m1 $x $pull_y [expr {$nmos_y0 - $nmos_half + 0.1}] 0.23
}
set vbp_link_y [expr {($pmos_ring_top + $nmos_ring_y1) / 2.0}]
via1 $vbp_drop_x $vbp_link_y
hline m2 $vbp_x $vbp_drop_x $vbp_link_y $signal_width

# ==================================================================
# Jumpers
# ==================================================================
# Nets that do not overlap along y share a jumper. ibias runs below
# common, and vref below up.

# common leaves its fold on whichever of the two strips lies farther
# from the down tracks that it crosses
set common_y ""
set common_room 0.0
foreach k [list $common_k [expr {$common_k + 1}]] {
    set y [strip_y right $k]
    set room [tcl::mathfunc::min {*}[lmap track $down_tracks {expr {abs($track - $y)}}]]
    if {$room > $common_room} {
        set common_y $y
        set common_room $room
    }
}
if {$common_room < 0.16 + $signal_width / 2.0 + 0.14} {
    error "the common exit comes within $common_room um of a down track"
}

set up_top     [tcl::mathfunc::max $up_right_y {*}$up_tracks]
set common_top [tcl::mathfunc::max $common_y {*}$common_ends]
set down_top   [tcl::mathfunc::max {*}$down_tracks]
vline m1 $vbp_x 0.14 $vbp_y $jumper_width
vline m1 $common_x 0.14 $ibias_y $jumper_width
vline m1 $common_x $diode_y $common_top $jumper_width
vline m1 $up_x $vref_y $vref_right_y $jumper_width
vline m1 $up_x $up_y $up_top $jumper_width
vline m1 $down_x $down_right_y $down_top $jumper_width

foreach {x y} [list \
    $vbp_x $vbp_track  $vbp_x $vbp_link_y  $vbp_x $vbp_y \
    $common_x $ibias_y  $common_x $common_y  $common_x $diode_y \
    $up_x $vref_y  $up_x $vref_right_y  $up_x $up_y  $down_x $down_right_y] {
    via1 $x $y
}

# right array ends across to the jumpers
foreach {y x} [list $vref_right_y $up_x $down_right_y $down_x $up_right_y $up_x $common_y $common_x] {
    via1 [strip_x right near] $y
    hline m2 $x [strip_x right near] $y $signal_width
}

# The input row's down track meets the down exit on m2, and the up exit
# the nearest up track, where the two lie too close for a via each.
vline m2 $down_x [expr {$down_y - $signal_width / 2.0}] $down_right_y 0.32
set nearest [lindex $up_tracks 0]
foreach y $up_tracks {
    if {abs($y - $up_right_y) < abs($nearest - $up_right_y)} {
        set nearest $y
    }
}
if {abs($nearest - $up_right_y) < 0.32 + 0.14} {
    vline m2 $up_x $up_right_y $nearest 0.32
} else {
    via1 $up_x $up_right_y
}

# vss straps
# The replica and divider currents return to vss through the array
# rings, so the ring bars on the column side and the NMOS ring's top
# bar carry m1 straps, joined along the top edge to the vss pin. li
# alone would drop millivolts under rep and vref.
set array_bars [list [expr {$array_length - 0.085}] [expr {$right_x + 0.085}]]
set nmos_bar_y [expr {$cell_top - $ring_width / 2.0}]
# The shorter array's strap rises to the top edge on m1.
foreach x $array_bars array {left right} {
    set top [array_span [dict get $arrays $array count]]
    layout::tap_strap $x 0 $top
    vline m1 $x [expr {$top - 0.2}] [expr {$nmos_bar_y + 0.15}] 0.3
}
hline mcon [expr {$center - $strap + 0.3}] [expr {$center + $strap - 0.3}] $nmos_bar_y 0.17
hline m1 [expr {[lindex $array_bars 0] - 0.15}] [expr {[lindex $array_bars 1] + 0.15}] $nmos_bar_y 0.3

# ==================================================================
# vdd, the decap and the zero strips
# ==================================================================
# vdd runs down the left array's column end on m3, from the top of the
# divider to the replica row, where an m2 link feeds the PMOS ring. The
# MiM's bottom plate joins it on the way. The zero strips leave on m2,
# vbp to its jumper and vz through a via stack to the top plate.
# The MiM is turned half round, which puts the m4 tap of its bottom
# plate on the far side, out of the way of the vz route.

set vdd_line_x [expr {[strip_x left near] + 0.07}]
set vdd_half   0.5
set vdd_link_y $replica_y
via1 [strip_x left near] $vdd_y
via2 [strip_x left near] $vdd_y
hline m2 [expr {$vdd_line_x - 0.19}] [expr {$center - $strap}] $vdd_link_y 0.32
via1 [expr {$center - $strap}] $vdd_link_y
via2 $vdd_line_x $vdd_link_y
rect m3 [expr {$vdd_line_x - $vdd_half}] [expr {$vdd_link_y - 0.19}] [expr {$vdd_line_x + $vdd_half}] $cell_top

# Turned round, the cell's x1 edges face the column. The capm keeps
# 0.2 um from the via2 at the strip ends, and the plate still overlaps
# the vdd line.
lassign $decap_plate plate_x1 plate_y1 plate_x2 plate_y2
lassign $decap_capm  capm_x1 capm_y1 capm_x2 capm_y2
lassign $decap_top   top_x1 top_y1 top_x2 top_y2
set stack_x  [expr {$vbp_x - 0.6}]
set vz_reach [expr {$vz_y + 0.69}]
set decap_x  [layout::snap [expr {[strip_x left near] - 0.14 - 0.2 + $capm_x1}]]
set decap_y  [layout::snap [expr {$cell_top - 0.3 - $plate_y2}]]
if {$decap_x - $plate_x2 < 0 || $decap_x - $plate_x1 < $vdd_line_x - $vdd_half + 0.2 ||
    $decap_y - $plate_y2 < 0 || $decap_y - $top_y1 < $vz_reach} {
    error "the decap of [layout::size $sizes decap w] by [layout::size $sizes decap l] um does not fit over the left array"
}
layout::place $decap_cell 0 0 $decap_x $decap_y 180

via1 [strip_x left near] $vbp_y
hline m2 [strip_x left near] $vbp_x $vbp_y $signal_width

via1 [strip_x left near] $vz_y
hline m2 [expr {[strip_x left near] - 0.16}] [expr {$stack_x + 0.19}] $vz_y 0.32
via2 $stack_x $vz_y
via3 $stack_x [expr {$vz_y + 0.5}]
rect m3 [expr {$stack_x - 0.19}] [expr {$vz_y - 0.19}] [expr {$stack_x + 0.19}] $vz_reach
rect m4 [expr {$decap_x - $top_x1 - 1.0}] [expr {$vz_y + 0.15}] [expr {$stack_x + 0.19}] $vz_reach

# ==================================================================
# Ports
# ==================================================================

set pin_height 0.6
set pin_half   0.2

via1 $vbp_x [expr {0.14 + 0.16}]
via1 $common_x [expr {0.14 + 0.16}]
via1 $center $nmos_bar_y

layout::pin vdd    m3  1  inout   power   [expr {$vdd_line_x - $vdd_half}] [expr {$cell_top - $pin_height}] \
    [expr {$vdd_line_x + $vdd_half}] $cell_top
layout::pin vss    m2  2  inout   ground  [expr {$center - $pin_half}] [expr {$cell_top - $pin_height}] \
    [expr {$center + $pin_half}] $cell_top
layout::pin ibias  m2  3  input   signal  [expr {$common_x - $pin_half}] 0 [expr {$common_x + $pin_half}] $pin_height
layout::pin vbp    m2  4  output  signal  [expr {$vbp_x - $pin_half}] 0 [expr {$vbp_x + $pin_half}] $pin_height

# ==================================================================
# Outputs
# ==================================================================

layout::finish ec_bias
quit -noprompt
