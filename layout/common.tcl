# ------------------------------------------------------------------
# common.tcl : shared procs of the Magic layout scripts
# ------------------------------------------------------------------

namespace eval layout {
    variable grid 0.005
    namespace export rect hline vline mcon via1 via2 via3 transistor unit field dummy_cap
}

# ==================================================================
# Sizes
# ==================================================================

# Reads the [CELL.GROUP] sections of sizes.toml into a dict of dicts.
proc layout::read_sizes {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set sizes [dict create]
    set group ""
    foreach line [split $text "\n"] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[([^\]]+)\]$} $line -> section]} {
            set group ""
            regexp "^${cell}\\.(\\w+)\$" $section -> group
            continue
        }
        if {$group ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set sizes $group $key $value
        }
    }
    return $sizes
}

proc layout::size {sizes group key} {
    if {![dict exists $sizes $group $key]} {
        error "sizes.toml has no $key in group $group"
    }
    return [dict get $sizes $group $key]
}

# ==================================================================
# Geometry
# ==================================================================

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Not named box: a Magic command fails when called as ::box, so the
# procs here must not shadow Magic's own commands.
proc layout::area {x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc layout::rect {type x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $type
}

# Rectangle of the given width along a horizontal or vertical line.
proc layout::hline {type x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $type $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc layout::vline {type x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Bounding box in um of one layer of a cell, in the cell's own coordinates.
proc layout::extent {cell type} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $type
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "cell $cell has no $type"
    }
    set values {}
    foreach value $found {
        lappend values [magic::i2u $value]
    }
    return $values
}

# Places a cell so that its point (x0, y0) lands on (x, y) of the edit cell.
proc layout::place {cell x0 y0 x y {orientation 0}} {
    box values 0 0 0 0
    set child_x [snap $x0]
    set child_y [snap $y0]
    set parent_x [snap $x]
    set parent_y [snap $y]
    getcell $cell $orientation child ${child_x}um ${child_y}um parent ${parent_x}um ${parent_y}um
}

# ==================================================================
# Contacts
# ==================================================================
# Each cut is centred on the grid first, so that snapping its edges
# can't leave it 5 nm under its minimum size.

proc layout::mcon {x y {direction horizontal}} {
    set x [snap $x]
    set y [snap $y]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$direction eq "horizontal"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

proc layout::via1 {x y} {
    set x [snap $x]
    set y [snap $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc layout::via2 {x y} {
    set x [snap $x]
    set y [snap $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc layout::via3 {x y} {
    set x [snap $x]
    set y [snap $y]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4   [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# ==================================================================
# Devices
# ==================================================================

# Generator cell of a sizes.toml group, with its own generator options.
proc layout::device {sizes group args} {
    set model [size $sizes $group model]
    set width [size $sizes $group w]
    set length [size $sizes $group l]
    return [magic::gencell_makecell sky130::$model w $width l $length {*}$args]
}

# Gate centre and half width, diffusion half length, source and drain
# strip offset, and gate pad offset and half sizes of a one finger
# transistor cell, measured on its layers.
proc layout::transistor {cell gate diffusion_contact} {
    lassign [extent $cell $gate] x1 y1 x2 y2
    lassign [extent $cell $diffusion_contact] cx1 cy1 cx2 cy2
    lassign [extent $cell pc] px1 py1 px2 py2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    return [dict create cell $cell x $x y $y \
        half_width  [expr {($y2 - $y1) / 2.0}] \
        diffusion   [expr {$cx2 - $x + 0.06}] \
        strip       [expr {$cx2 - $x - 0.085}] \
        pad         [expr {($py1 + $py2) / 2.0 - $y}] \
        pad_half_x  [expr {($px2 - $px1) / 2.0 + 0.06}] \
        pad_half_y  [expr {($py2 - $py1) / 2.0 + 0.03}]]
}

proc layout::unit {info x y} {
    place [dict get $info cell] [dict get $info x] [dict get $info y] $x $y
}

proc layout::field {info key} {
    return [dict get $info $key]
}

# Shorts the strips and gate of a dummy on its gate pad side.
proc layout::dummy_cap {info x y} {
    set reach [expr {[field $info strip] + 0.115}]
    set pad_y [expr {$y + [field $info pad]}]
    set pad_edge [expr {$pad_y + ($pad_y > $y ? 1 : -1) * [field $info pad_half_y]}]
    set strip_end [expr {$y + ($pad_y > $y ? 1 : -1) * ([field $info half_width] - 0.2)}]
    rect m1 [expr {$x - $reach}] $pad_edge [expr {$x + $reach}] $strip_end
}

# ==================================================================
# Taps
# ==================================================================

# Closed tap ring inside the outer rectangle, bars of the given width,
# with a local interconnect line over the contacts of every bar.
proc layout::tap_ring {x1 y1 x2 y2 width diffusion contact} {
    set inset [expr {$width / 2.0}]
    set left   [expr {$x1 + $inset}]
    set right  [expr {$x2 - $inset}]
    set bottom [expr {$y1 + $inset}]
    set top    [expr {$y2 - $inset}]

    foreach y [list $bottom $top] {
        hline li [expr {$left - 0.085}] [expr {$right + 0.085}] $y 0.17
        hline $contact [expr {$left + 0.3}] [expr {$right - 0.3}] $y 0.17
        hline $diffusion $x1 $x2 $y $width
    }
    foreach x [list $left $right] {
        vline li $x [expr {$bottom - 0.085}] [expr {$top + 0.085}] 0.17
        vline $contact $x [expr {$bottom + 0.3}] [expr {$top - 0.3}] 0.17
        vline $diffusion $x $y1 $y2 $width
    }
}

# Metal 1 strap over a vertical tap bar, tied down by one long mcon.
proc layout::tap_strap {x y1 y2} {
    vline mcon $x [expr {$y1 + 0.3}] [expr {$y2 - 0.3}] 0.17
    vline m1 $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}] 0.3
}

# ==================================================================
# Ports
# ==================================================================

proc layout::pin {name layer index class use x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc layout::tag {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

# ==================================================================
# Outputs
# ==================================================================

# Writes the cell's views and runs Magic's full DRC on it. Extraction
# comes before the GDS because after gds write or a change of DRC style
# Magic no longer extracts the poly resistors.
proc layout::finish {cell} {
    select top cell
    puts "$cell bounding box [box values]"
    writeall force $cell {*}[cellname list children $cell]
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh infinite
    ext2spice -o $cell.ext.spice
    gds write $cell
    lef write $cell

    drc style drc(full)
    drc check
    drc catchup
    puts "$cell Magic DRC errors: [drc list count total]"
    foreach {rule boxes} [drc listall why] {
        puts "  $rule"
        foreach found [lrange $boxes 0 4] {
            puts "    [lmap value $found {magic::i2u $value}]"
        }
    }
}
