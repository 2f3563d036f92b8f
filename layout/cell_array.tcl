units microns
set out build/layout/cell_array.gds

# GRID
# Site (row, column) of the 18 x 18 grid holds one unit, row 0 at the bottom.
# The core is rows and columns 1 to 16, and the rest is the dummy ring.
set size 18
set pitch_x 8.0
set track_pitch 0.6
set trunk_pitch 1.0

proc site_name {row column} { return "$row,$column" }

# Quadrant rows 0 to 6 hold two unary cells each, interleaved by column, and
# quadrant row 7 holds one beside the centre. Mirroring about both axes gives
# each unary cell four units a quadrant and its centroid at the centre of the
# grid, and keeps every cell in two rows. Linear gradients cancel in every
# cell; the rows of the cells are mixed so that the errors of a bowl do not
# add up over the thermometer order (make gradient prints the figures).
set quadrant_rows {
    {tu7 tu10 tu7 tu10 tu7 tu10 tu7 tu10}
    {tu14 tu2 tu14 tu2 tu14 tu2 tu14 tu2}
    {tu0 tu12 tu0 tu12 tu0 tu12 tu0 tu12}
    {tu4 tu6 tu4 tu6 tu4 tu6 tu4 tu6}
    {tu3 tu5 tu3 tu5 tu3 tu5 tu3 tu5}
    {tu1 tu11 tu1 tu11 tu1 tu11 tu1 tu11}
    {tu8 tu9 tu8 tu9 tu8 tu9 tu8 tu9}
    {tu13 tu13 tu13 tu13 - - - -}
}

# Binary cells and the spare fill the 2 x 8 centre, top row first.
set centre_rows {
    {tb3 tb2 tb3 tb1 tsp tb3 tb2 tb3}
    {tb3 tb2 tb3 tb0 tb1 tb3 tb2 tb3}
}

for {set qr 0} {$qr < 8} {incr qr} {
    for {set qc 0} {$qc < 8} {incr qc} {
        set cell [lindex $quadrant_rows $qr $qc]
        if {$cell eq "-"} continue
        foreach row [list [expr {16 - $qr}] [expr {1 + $qr}]] {
            foreach column [list [expr {1 + $qc}] [expr {16 - $qc}]] {
                set owner([site_name $row $column]) $cell
            }
        }
    }
}
for {set cr 0} {$cr < 2} {incr cr} {
    for {set cc 0} {$cc < 8} {incr cc} {
        set owner([site_name [expr {9 - $cr}] [expr {5 + $cc}]]) [lindex $centre_rows $cr $cc]
    }
}

set cells {tu0 tu1 tu2 tu3 tu4 tu5 tu6 tu7 tu8 tu9 tu10 tu11 tu12 tu13 tu14 tb0 tb1 tb2 tb3 tsp}
foreach cell $cells { set units($cell) 0 }
foreach site [array names owner] { incr units($owner($site)) }
foreach cell $cells {
    set expected [expr {[string match tu* $cell] ? 16 : ($cell eq "tsp" ? 1 : 1 << [string range $cell 2 end])}]
    if {$units($cell) != $expected} {
        puts stderr "cell_array: $cell has $units($cell) units, expected $expected"
        exit 1
    }
}

# TRACKS
# Each row has its gate lines (vbn, vbc) below the devices and, above them,
# vss followed by the tail and inner straps of every cell in that row.
for {set row 0} {$row < $size} {incr row} {
    set present {}
    for {set column 0} {$column < $size} {incr column} {
        if {[info exists owner([site_name $row $column])]} {
            set cell $owner([site_name $row $column])
            if {[lsearch $present $cell] < 0} { lappend present $cell }
        }
    }
    set tracks($row) [list vss]
    foreach cell [lsort -command {apply {{a b} {
        expr {[lsearch $::cells $a] - [lsearch $::cells $b]}}}} $present] {
        lappend tracks($row) $cell inner_$cell
    }
}

# Site geometry, relative to the lower left corner of a site whose diffusion
# starts at diff_y. Device terminals come from the kit's generator.
set diff_y 1.7
set source_x 2.65
set cascode_x 6.08
set vss_stub {1.08 1.34}
set inner_stub {4.76 5.02}
set tail_stub {7.14 7.40}
set source_gate_stub {2.52 2.78}
set cascode_gate_stub {5.95 6.21}
set gate_pad_y {-0.30 -0.14}

set row_y(0) 0.0
for {set row 0} {$row < $size} {incr row} {
    set height [expr {5.0 + $track_pitch * [llength $tracks($row)]}]
    set row_y([expr {$row + 1}]) [expr {$row_y($row) + $height}]
}
set top_y $row_y($size)
set right_x [expr {$size * $pitch_x}]

proc track_y {row index} {
    global row_y diff_y track_pitch
    return [expr {$row_y($row) + $diff_y + 3.45 + $track_pitch * $index}]
}

proc gate_y {row net} {
    global row_y
    return [expr {$row_y($row) + ($net eq "vbn" ? 0.35 : 0.95)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# A via between two metals, with landing pads on both.
proc via {via lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# DEVICES
set source [magic::gencell_makecell sg13g2::sg13_hv_nmos w 2.5 l 2.5 guard 0 \
    topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 3 l 2 guard 0 \
    topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0]

# UNIT CELLS
# The unit holds the substrate tie, both devices, and the metal that joins the
# tie to the source and the source drain to the cascode source.
proc draw_unit {name dummy} {
    global source cascode diff_y source_x cascode_x
    cellname create $name
    load $name
    set y $diff_y

    box values $source_x [expr {$y + 1.155}] $source_x [expr {$y + 1.155}]
    getcell $source child 0 0 parent $source_x [expr {$y + 1.155}]
    box values $cascode_x [expr {$y + 1.405}] $cascode_x [expr {$y + 1.405}]
    getcell $cascode child 0 0 parent $cascode_x [expr {$y + 1.405}]

    rect hvpsd 0.20 $y 0.56 [expr {$y + 2.5}]
    rect hvpsc 0.30 [expr {$y + 0.10}] 0.46 [expr {$y + 2.40}]
    rect metal1 0.25 [expr {$y + 0.05}] 0.51 [expr {$y + 2.45}]
    rect metal1 0.25 [expr {$y + 1.00}] 1.34 [expr {$y + 1.30}]
    rect metal1 3.96 [expr {$y + 1.00}] 5.02 [expr {$y + 1.30}]

    # Dummies: source gate to the source, cascode gate to the cascode source
    if {$dummy} {
        rect metal1 1.08 [expr {$y - 0.30}] 1.50 [expr {$y - 0.14}]
        rect metal1 1.08 [expr {$y - 0.30}] 1.34 [expr {$y + 0.10}]
        rect metal1 4.76 [expr {$y - 0.30}] 5.20 [expr {$y - 0.14}]
        rect metal1 4.76 [expr {$y - 0.30}] 5.02 [expr {$y + 0.10}]
    }
    select top cell
}

draw_unit unit 0
draw_unit unit_dummy 1

# TOP CELL
cellname create cell_array
load cell_array

# Metal1 from a device terminal up (or down) to the track of its net, and a
# via there. The via positions set how far each track runs.
proc strap {net stub from_y to_y} {
    global stops
    set x [expr {([lindex $stub 0] + [lindex $stub 1]) / 2.0}]
    if {$from_y < $to_y} {
        rect metal1 [lindex $stub 0] $from_y [lindex $stub 1] $to_y
    } else {
        rect metal1 [lindex $stub 0] $to_y [lindex $stub 1] $from_y
    }
    via via1 metal1 metal2 $x $to_y
    lappend stops($net) [list $to_y $x]
}

proc shifted {stub x0} {
    return [list [expr {[lindex $stub 0] + $x0}] [expr {[lindex $stub 1] + $x0}]]
}

for {set row 0} {$row < $size} {incr row} {
    set base $row_y($row)
    if {$row > 0 && $row < $size - 1} {
        foreach net {vbn vbc} {
            lappend stops($net) [list [gate_y $row $net] [expr {($size - 1) * $pitch_x}]]
        }
    }
    set device_top [expr {$base + $diff_y + 2.43}]
    set gate_bottom [expr {$base + $diff_y + [lindex $gate_pad_y 0]}]
    for {set column 0} {$column < $size} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set site [site_name $row $column]
        set dummy [expr {![info exists owner($site)]}]
        box values $x0 $base $x0 $base
        getcell [expr {$dummy ? "unit_dummy" : "unit"}] child 0 0 parent $x0 $base

        if {$dummy} {
            set tail vss
            set inner vss
        } else {
            set tail $owner($site)
            set inner inner_$owner($site)
        }

        strap vss [shifted $vss_stub $x0] $device_top [track_y $row 0]
        strap $inner [shifted $inner_stub $x0] $device_top \
            [track_y $row [lsearch $tracks($row) $inner]]
        # drain strap
        strap $tail [shifted $tail_stub $x0] $device_top \
            [track_y $row [lsearch $tracks($row) $tail]]

        if {!$dummy} {
            strap vbn [shifted $source_gate_stub $x0] $gate_bottom [gate_y $row vbn]
            strap vbc [shifted $cascode_gate_stub $x0] $gate_bottom [gate_y $row vbc]
        }
    }
}

# VSS MESH
# The vss track of every row runs the full width of the grid. A Metal3 strap
# over every column joins the rows, with two vias at each crossing, and bars
# of Metal3 over the dummy rows at the bottom and top join the straps at both
# ends. The port is a stub in the middle of the top bar, so that the 1 mA of
# the array spreads both ways from it.
set strap_width 2.0
set stub_width 4.0
for {set row 0} {$row < $size} {incr row} {
    set y [track_y $row 0]
    rect metal2 0 [expr {$y - 0.15}] $right_x [expr {$y + 0.15}]
    for {set column 0} {$column < $size} {incr column} {
        foreach dx {-0.3 0.3} {
            via via2 metal2 metal3 [expr {($column + 0.5) * $pitch_x + $dx}] $y
        }
    }
}
for {set column 0} {$column < $size} {incr column} {
    set x [expr {($column + 0.5) * $pitch_x}]
    rect metal3 [expr {$x - $strap_width / 2}] 0 [expr {$x + $strap_width / 2}] $top_y
}
rect metal3 0 0 $right_x $row_y(1)
rect metal3 0 $row_y([expr {$size - 1}]) $right_x $top_y
set trunk_x(vss) [expr {$right_x / 2}]
rect metal3 [expr {$trunk_x(vss) - $stub_width / 2}] $top_y \
    [expr {$trunk_x(vss) + $stub_width / 2}] [expr {$top_y + 1.3}]

# TRUNKS
# Metal3 trunks outside the grid join each net's tracks over the rows: gate
# lines and inner straps on the left, tails on the right. A track runs from
# its trunk to the farthest via on it.
set left_nets [concat {vbn vbc} [lmap cell $cells {string cat inner_ $cell}]]
set right_nets $cells
set index 0
foreach net $left_nets {
    set trunk_x($net) [expr {-1.0 - $trunk_pitch * $index}]
    incr index
}
set index 0
foreach net $right_nets {
    set trunk_x($net) [expr {$right_x + 1.0 + $trunk_pitch * $index}]
    incr index
}

foreach net [concat $left_nets $right_nets] {
    set x $trunk_x($net)
    array unset far
    foreach stop $stops($net) {
        lassign $stop y stop_x
        if {![info exists far($y)] || abs($stop_x - $x) > abs($far($y) - $x)} {
            set far($y) $stop_x
        }
    }
    foreach y [array names far] {
        set ends [lsort -real [list $x $far($y)]]
        rect metal2 [expr {[lindex $ends 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $ends 1] + 0.15}] [expr {$y + 0.15}]
        via via2 metal2 metal3 $x $y
    }
    set low [tcl::mathfunc::min {*}[array names far]]
    if {[string match inner_* $net]} {
        set high [tcl::mathfunc::max {*}[array names far]]
    } else {
        set high [expr {$top_y + 1.0}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.3}] [expr {$x + 0.15}] [expr {$high + 0.3}]
}

# PORTS
set order [concat {vss vbn vbc} $cells]
set index 1
foreach net $order {
    set x $trunk_x($net)
    box values [expr {$x - 0.15}] [expr {$top_y + 0.7}] [expr {$x + 0.15}] [expr {$top_y + 1.3}]
    label $net c metal3
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir [file dirname $out]
gds write $out
puts "cell_array: wrote $out"
quit -noprompt
