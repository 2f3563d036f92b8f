units microns
set out build/layout/rload.gds

# SEGMENTS
# Each load is two series segments of the schematic's w and l. The row is
# dummy, outp, outn, outn, outp, dummy, so both loads share one centroid.
set width 3.0
set length 5.52
set pitch 4.0
set row {dummy p n n p dummy}
set half [expr {$length / 2.0}]
set head_x 1.48                  ;# half width of the head's Metal1
set head_in [expr {$half + 0.095}]    ;# inner edge of the head's Metal1
set tab [expr {$half + 1.6}]
set link_low [expr {$half + 4.4}]
set tie_x -2.6
set bottom_y [expr {-$half - 5.2}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc column_x {index} {
    global pitch
    return [expr {$index * $pitch}]
}

# DEVICES
# Bar contacts are off because the kit's deck refuses them on rppd (CntB.h1).
set segment [magic::gencell_makecell sg13g2::rppd w $width l $length \
    guard 0 bar 0 vias 0 doports 0]

cellname create rload
load rload
for {set index 0} {$index < [llength $row]} {incr index} {
    set x [column_x $index]
    box values $x 0 $x 0
    getcell $segment child 0 0 parent $x 0
}

# TOP HEADS
# The first outp and outn segments take vdd. The second ones are the outputs.
rect metal1 [expr {[column_x 1] - $head_x}] $head_in [expr {[column_x 2] + $head_x}] $tab
foreach index {3 4} {
    rect metal1 [expr {[column_x $index] - $head_x}] $head_in \
        [expr {[column_x $index] + $head_x}] $tab
}

# BOTTOM LINKS
# Each load's two segments join on Metal2 through the same via arrays, so
# the links add the same resistance to both loads. The outn link is short
# and high, and the outp link passes below it.
proc link {columns metal1_low via_low metal2_low metal2_high} {
    global head_x head_in
    foreach index $columns {
        set x [column_x $index]
        rect metal1 [expr {$x - $head_x}] $metal1_low [expr {$x + $head_x}] [expr {-$head_in}]
        rect via1 [expr {$x - 1.3}] $via_low [expr {$x + 1.3}] [expr {$via_low + 0.9}]
    }
    rect metal2 [expr {[column_x [lindex $columns 0]] - $head_x}] $metal2_low \
        [expr {[column_x [lindex $columns 1]] + $head_x}] $metal2_high
}
link {2 3} [expr {-$tab}] [expr {-$tab + 0.1}] [expr {-$tab}] [expr {-$head_in}]
link {1 4} [expr {-$link_low}] [expr {-$link_low + 0.1}] [expr {-$link_low}] [expr {-$tab - 0.4}]

# SUBSTRATE TIES AND DUMMIES
# A tie runs down each side and a Metal1 line below the row joins them. Both
# heads of each dummy are tied to it.
set right_tie [expr {[column_x 5] - $tie_x}]
foreach x [list $tie_x $right_tie] {
    rect psd [expr {$x - 0.18}] [expr {-$tab}] [expr {$x + 0.18}] $tab
    rect psc [expr {$x - 0.08}] [expr {-$tab + 0.1}] [expr {$x + 0.08}] [expr {$tab - 0.1}]
    rect metal1 [expr {$x - 0.25}] $bottom_y [expr {$x + 0.25}] [expr {$tab + 0.05}]
}
rect metal1 [expr {$tie_x - 0.25}] $bottom_y [expr {$right_tie + 0.25}] [expr {$bottom_y + 0.5}]
foreach {index tie} [list 0 $tie_x 5 $right_tie] {
    set x [column_x $index]
    foreach sign {1 -1} {
        set ends [lsort -real [list [expr {$sign * $head_in}] [expr {$sign * ($half + 0.385)}]]]
        rect metal1 [expr {min($x - $head_x, $tie)}] [lindex $ends 0] \
            [expr {max($x + $head_x, $tie)}] [lindex $ends 1]
    }
}

# PORTS
set ports [list \
    vdd  [expr {([column_x 1] + [column_x 2]) / 2.0}] [expr {$tab - 0.4}] \
    vss  $tie_x 0 \
    outp [column_x 4] [expr {$tab - 0.4}] \
    outn [column_x 3] [expr {$tab - 0.4}]]
set index 1
foreach {net x y} $ports {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal1
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir [file dirname $out]
gds write $out
puts "rload: wrote $out"
quit -noprompt
