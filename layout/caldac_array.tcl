units microns
set out build/layout/caldac_array.gds

# GRID
# Site (row, column) of the 18 x 10 grid holds one unit, row 0 at the bottom.
# The core is rows 1 to 16 and columns 1 to 8, and the rest is the dummy ring.
set rows 18
set columns 10
set pitch_x 13.5
set track_pitch 0.6

proc site_name {row column} { return "$row,$column" }

# One quadrant, outer row first and outer column first. Mirroring it about
# both axes puts every bit from 2 to 6 at the centre of the grid. The order
# was searched so that a bowl gradient moves each of those bits by less than
# it moves one unit at the mean distance from the centre, with at most two
# bits in a row to keep the rows short.
set quadrant_rows {
    {tc6 tc4 tc6 tc4}
    {tc6 tc5 tc6 tc5}
    {tc5 tc6 tc5 tc5}
    {tc6 tc6 tc6 tc5}
    {tc3 tc3 tc6 tc6}
    {tc2 tc6 tc6 tc6}
    {tc6 tc6 tc4 tc6}
    {tc5 tc4 tc5 -}
}

for {set qr 0} {$qr < 8} {incr qr} {
    for {set qc 0} {$qc < 4} {incr qc} {
        set bit [lindex $quadrant_rows $qr $qc]
        if {$bit eq "-"} continue
        foreach row [list [expr {16 - $qr}] [expr {1 + $qr}]] {
            foreach column [list [expr {1 + $qc}] [expr {8 - $qc}]] {
                set owner([site_name $row $column]) $bit
            }
        }
    }
}

# Centre: bit 1 on one diagonal, bit 0 and the dummy unit on the other. A
# single unit cannot sit on the centre, so bit 0 is half a pitch off in x and y.
set owner([site_name 9 4]) tc1
set owner([site_name 8 5]) tc1
set owner([site_name 9 5]) tc0

set bits {tc0 tc1 tc2 tc3 tc4 tc5 tc6}
foreach bit $bits { set units($bit) 0 }
foreach site [array names owner] { incr units($owner($site)) }
foreach bit $bits {
    set expected [expr {1 << [string index $bit end]}]
    if {$units($bit) != $expected} {
        puts stderr "caldac_array: $bit has $units($bit) units, expected $expected"
        exit 1
    }
}

# Every bit but bit 0 must have its centroid on the centre of the grid.
foreach bit $bits {
    set row_sum($bit) 0
    set column_sum($bit) 0
}
foreach site [array names owner] {
    lassign [split $site ,] row column
    incr row_sum($owner($site)) $row
    incr column_sum($owner($site)) $column
}
foreach bit [lrange $bits 1 end] {
    if {2 * $row_sum($bit) != ($rows - 1) * $units($bit) ||
        2 * $column_sum($bit) != ($columns - 1) * $units($bit)} {
        puts stderr "caldac_array: the centroid of $bit is off the centre"
        exit 1
    }
}

proc inner_net {bit} { return "inner[string index $bit end]" }

# TRACKS
# Each row has its gate lines (vbn, vbc) below the devices and, above them, a
# vss band two tracks wide followed by the tail and inner straps of its bits.
# The gate lines are 0.9 um apart. Capacitance on vbc, and most of all from
# vbc to vbn, slows the settling of vbc after power-up, and vbn follows it.
for {set row 0} {$row < $rows} {incr row} {
    set present {}
    for {set column 0} {$column < $columns} {incr column} {
        set site [site_name $row $column]
        if {[info exists owner($site)] && [lsearch $present $owner($site)] < 0} {
            lappend present $owner($site)
        }
    }
    set tracks($row) [list vss vss]
    foreach bit [lsort -decreasing $present] {
        lappend tracks($row) $bit [inner_net $bit]
    }
}

# Site geometry, relative to the lower left corner of a site whose diffusion
# starts at diff_y. Device terminals come from the kit's generator.
set diff_y 2.3
set source_x 5.40
set cascode_x 11.58
set vss_stub {1.08 1.34}
set inner_stub {10.26 10.52}
set tail_stub {12.64 12.90}
set source_gate_stub {2.52 2.78}
set cascode_gate_stub {11.45 11.71}
set gate_pad_y {-0.30 -0.14}

# Devices sit at the bottom of their row, so the rows below the centre and
# their mirrors above it get the same heights in reverse order (row r and row
# 16 - r). The devices then lie symmetric about the centre in y.
set row_y(0) 0.0
for {set row 0} {$row < $rows} {incr row} {
    set mirror [expr {$row < $rows - 1 ? $rows - 2 - $row : $row}]
    set slots [expr {max([llength $tracks($row)], [llength $tracks($mirror)])}]
    set height [expr {3.6 + $track_pitch * $slots}]
    set row_y([expr {$row + 1}]) [expr {$row_y($row) + $height}]
}
set top_y $row_y($rows)
set right_x [expr {$columns * $pitch_x}]

proc track_y {row index} {
    global row_y diff_y track_pitch
    return [expr {$row_y($row) + $diff_y + 1.45 + $track_pitch * $index}]
}

proc vss_y {row} {
    return [expr {([track_y $row 0] + [track_y $row 1]) / 2.0}]
}

proc net_y {row net} {
    global tracks
    if {$net eq "vss"} { return [vss_y $row] }
    return [track_y $row [lsearch $tracks($row) $net]]
}

proc gate_y {row net} {
    global row_y
    return [expr {$row_y($row) + ($net eq "vbn" ? 0.35 : 1.55)}]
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
# The generator centres the diffusion on a 10 nm grid, so the cascode is
# drawn 0.38 um wide, and the schematic gives the same width.
set source [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.04 l 8 guard 0 \
    topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.38 l 2 guard 0 \
    topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0]

# UNIT CELLS
# The unit holds the substrate tie, both devices, and the metal that joins the
# tie to the source and the source drain to the cascode source.
proc draw_unit {name dummy} {
    global source cascode diff_y source_x cascode_x
    cellname create $name
    load $name
    set y $diff_y

    box values $source_x [expr {$y + 0.425}] $source_x [expr {$y + 0.425}]
    getcell $source child 0 0 parent $source_x [expr {$y + 0.425}]
    box values $cascode_x [expr {$y + 0.095}] $cascode_x [expr {$y + 0.095}]
    getcell $cascode child 0 0 parent $cascode_x [expr {$y + 0.095}]

    rect hvpsd 0.20 $y 0.56 [expr {$y + 1.04}]
    rect hvpsc 0.30 [expr {$y + 0.10}] 0.46 [expr {$y + 0.94}]
    rect metal1 0.25 [expr {$y + 0.05}] 0.51 [expr {$y + 0.99}]
    rect metal1 0.25 [expr {$y + 0.40}] 1.34 [expr {$y + 0.70}]
    rect metal1 9.46 [expr {$y + 0.07}] 10.52 [expr {$y + 0.31}]

    # Dummies: source gate to the source, cascode gate to the cascode source
    if {$dummy} {
        rect metal1 1.08 [expr {$y - 0.30}] 1.50 [expr {$y - 0.14}]
        rect metal1 1.08 [expr {$y - 0.30}] 1.34 [expr {$y + 0.10}]
        rect metal1 10.26 [expr {$y - 0.30}] 10.70 [expr {$y - 0.14}]
        rect metal1 10.26 [expr {$y - 0.30}] 10.52 [expr {$y + 0.10}]
    }
    select top cell
}

draw_unit caldac_unit 0
draw_unit caldac_unit_dummy 1

# TOP CELL
cellname create caldac_array
load caldac_array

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

for {set row 0} {$row < $rows} {incr row} {
    set base $row_y($row)
    if {$row > 0 && $row < $rows - 1} {
        foreach net {vbn vbc} {
            lappend stops($net) [list [gate_y $row $net] [expr {($columns - 1) * $pitch_x}]]
        }
    }
    set terminal [expr {$base + $diff_y + 0.20}]
    set gate_top [expr {$base + $diff_y + [lindex $gate_pad_y 1]}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [expr {$column * $pitch_x}]
        set site [site_name $row $column]
        set dummy [expr {![info exists owner($site)]}]
        box values $x0 $base $x0 $base
        getcell [expr {$dummy ? "caldac_unit_dummy" : "caldac_unit"}] child 0 0 parent $x0 $base

        if {$dummy} {
            set tail vss
            set inner vss
        } else {
            set tail $owner($site)
            set inner [inner_net $tail]
        }

        strap vss [shifted $vss_stub $x0] $terminal [net_y $row vss]
        strap $inner [shifted $inner_stub $x0] $terminal [net_y $row $inner]
        # drain strap
        strap $tail [shifted $tail_stub $x0] $terminal [net_y $row $tail]

        if {!$dummy} {
            strap vbn [shifted $source_gate_stub $x0] $gate_top [gate_y $row vbn]
            strap vbc [shifted $cascode_gate_stub $x0] $gate_top [gate_y $row vbc]
        }
    }
}

# TRUNKS
# Metal3 trunks outside the grid join each net's tracks over the rows: vss on
# both sides next to the grid, then gate lines and inner straps on the left
# and tails on the right. A track runs from its trunk to the farthest via on it.
set vss_width 1.2
set trunk_width 0.3
set trunk_space 0.5
set left_nets [concat {vbn vbc} [lmap bit $bits {inner_net $bit}]]
set right_nets [lreverse $bits]

set vss_left [expr {-$trunk_space - $vss_width / 2.0}]
set vss_right [expr {$right_x + $trunk_space + $vss_width / 2.0}]
set x [expr {$vss_left - $vss_width / 2.0 - $trunk_space - $trunk_width / 2.0}]
foreach net $left_nets {
    set trunk_x($net) $x
    set x [expr {$x - $trunk_width - $trunk_space}]
}
set x [expr {$vss_right + $vss_width / 2.0 + $trunk_space + $trunk_width / 2.0}]
foreach net $right_nets {
    set trunk_x($net) $x
    set x [expr {$x + $trunk_width + $trunk_space}]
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
    if {[string match inner* $net]} {
        set high [tcl::mathfunc::max {*}[array names far]]
    } else {
        set high [expr {$top_y + 1.0}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.3}] [expr {$x + 0.15}] [expr {$high + 0.3}]
}

# VSS RETURN
# Every row's band runs between the two vss trunks, so no unit is more than
# half a row from a trunk.
set vss_rows {}
foreach stop $stops(vss) { lappend vss_rows [lindex $stop 0] }
foreach y [lsort -unique -real $vss_rows] {
    rect metal2 [expr {$vss_left - $vss_width / 2.0}] [expr {$y - 0.45}] \
        [expr {$vss_right + $vss_width / 2.0}] [expr {$y + 0.45}]
    foreach x [list $vss_left $vss_right] {
        foreach dx {-0.3 0.3} { via via2 metal2 metal3 [expr {$x + $dx}] $y }
    }
}
foreach x [list $vss_left $vss_right] {
    rect metal3 [expr {$x - $vss_width / 2.0}] [expr {[vss_y 0] - 0.75}] \
        [expr {$x + $vss_width / 2.0}] [expr {$top_y + 1.3}]
}

# PORTS
set trunk_x(vss) $vss_left
set order [concat {vss vbn vbc} $bits]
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
puts "caldac_array: wrote $out"
quit -noprompt
