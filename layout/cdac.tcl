# unit array of the DAC, common centroid, in a ring of dummies
# run from the project root, writes build/layout/cdac.gds

drc off
snap internal
cellname rename (UNNAMED) cdac

set pitch_x 4.0
set pitch_y 4.3
set columns 33
set rows 32
set line_pitch 0.42

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# a rectangle given about a centre
proc around {layer x y left bottom right top} {
    rect $layer [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]
}

proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

proc put {column row group} {
    global place columns rows
    set place($column,$row) $group
    set place([expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}]) $group
}

# placement, each unit with its mirror through the centre (column 16, between rows 15 and 16)
set outer {9 8 9 9 8 9 6 9 8 9 9 8 9}
for {set column 0} {$column < 13} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        put $column $row vb[lindex $outer $column]
    }
}

# the edge column holds the large groups in proportion to their weights, as the rows next to
# the ring do, because a unit beside a dummy couples less to the top plate than one inside
set edge {9 8 9 5 9 8 9 7 9 8 9 6 9 8 9 4 9 8 9 6 9 8 9 7 9 8 9 5 9 8 9 9}
for {set row 0} {$row < $rows} {incr row} {
    put 0 $row vb[lindex $edge $row]
}
# bit 9 takes the places that the edge column took from the other groups
foreach {column row} {1 2 1 6 1 10 1 14 1 17 1 21 1 25 1 29 6 8 6 23} {
    put $column $row vb9
}
foreach column {13 14} {
    for {set row 1} {$row < $rows - 1} {incr row} {
        put $column $row vb7
    }
}
foreach row {8 23} {
    put 13 $row vb9
}

# column 16 and columns 15 and 17, filled from the centre rows outwards
set place(16,15) vb0
set place(16,16) vbt
set step 1
foreach group {vb1 vb2 vb2 vb3 vb3 vb5 vb5 vb5 vb5 vb5 vbo vbo vbo vbo} {
    put 16 [expr {15 - $step}] $group
    incr step
}
set from_centre {}
for {set step 0} {$step < 15} {incr step} {
    lappend from_centre [expr {15 - $step}] [expr {16 + $step}]
}
foreach row $from_centre group [concat {vb3 vb3} [lrepeat 7 vb4] vb9 [lrepeat 9 vb5] [lrepeat 5 vbs] {vb9 vb9} [lrepeat 4 vb7]] {
    put 15 $row $group
}

# group sizes of the schematic
foreach {group units} {vb9 512 vb8 256 vb7 128 vb6 64 vb5 32 vb4 16 vb3 8 vb2 4 vb1 2 vb0 1 vbt 1 vbo 8 vbs 10} {
    set placed [llength [lsearch -all [array get place] $group]]
    if {$placed != $units} {error "$group has $placed units, not $units"}
}

# dummies: every empty place beside a unit, and the outer corners
foreach corner [list {-1 -1} [list $columns -1] [list -1 $rows] [list $columns $rows]] {
    set dummy([join $corner ,]) [list [expr {[lindex $corner 0] < 0 ? -1 : 1}] [expr {[lindex $corner 1] < 0 ? -1 : 1}]]
}
foreach key [array names place] {
    lassign [split $key ,] column row
    foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
        set near [expr {$column + $dx}],[expr {$row + $dy}]
        if {[info exists place($near)]} continue
        lassign {0 0} outward_x outward_y
        if {[info exists dummy($near)]} {lassign $dummy($near) outward_x outward_y}
        if {$dx != 0} {set outward_x $dx}
        if {$dy != 0} {set outward_y $dy}
        set dummy($near) [list $outward_x $outward_y]
    }
}

# bottom-plate lines: one for each group in each column, heaviest group outermost, mirrored
# about the centre column. The shift net is at ground at every track, so its line keeps to the
# outer side with only bit 9's line beside it, whose trim takes up the coupling.
set groups {vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0 vbt vbo vbs}
set outward [concat vbs [lrange $groups 0 end-1]]
# in columns 15 and 17 the short lines of bits 4 and 3 run between the long ones
set beside_centre {vbs vb9 vb4 vb7 vb3 vb5}
for {set column 0} {$column < $columns} {incr column} {
    set order $groups
    if {$column < $columns / 2} {set order $outward}
    if {$column > $columns / 2} {set order [lreverse $outward]}
    if {$column == 15} {set order $beside_centre}
    if {$column == 17} {set order [lreverse $beside_centre]}
    set present {}
    foreach group $order {
        for {set row 0} {$row < $rows} {incr row} {
            if {[info exists place($column,$row)] && $place($column,$row) eq $group} {
                set top($column,$group) $row
            }
        }
        if {[info exists top($column,$group)]} {lappend present $group}
    }
    set index 0
    foreach group $present {
        set line_x($column,$group) [expr {$column * $pitch_x + ($index - ([llength $present] - 1) / 2.0) * $line_pitch}]
        incr index
    }
}

# vss frame on metal4 under the dummy ring only. The active units have no shield below
# them, because a plate's capacitance to a fixed node joins the ramp's charge at every
# track through the restored code, and only a small one stays near enough to proportional.
set left [expr {-$pitch_x - 3.5}]
set right [expr {$columns * $pitch_x + 3.5}]
set bus_top -8.5
set bottom [expr {-$pitch_y - 2.7}]
set ceiling [expr {$rows * $pitch_y + 3.5}]
set inner_left -2.0
set inner_right [expr {($columns - 1) * $pitch_x + 2.0}]
set inner_bottom -3.0
set inner_top [expr {($rows - 1) * $pitch_y + 0.2}]
rect m4 $left $bottom $inner_left $ceiling
rect m4 $inner_right $bottom $right $ceiling
rect m4 $left $bottom $right $inner_bottom
rect m4 $left $inner_top $right $ceiling

# unit: plate on metal5, extended below the MIM for its via to metal4 (0.81 um from the MIM)
proc unit {x y} {
    around mimcap $x $y -1 -1 1 1
    around m5 $x $y -1.6 -2.4 1.6 1.6
    around via4 $x $y -0.1 -2.02 0.1 -1.82
}

# active unit: its via stack through a hole in the shield, a stub to its group's line,
# and the top plate mesh out to mid-gap on every side
foreach key [array names place] {
    lassign [split $key ,] column row
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    box values [format %.3fum [expr {$x - 0.42}]] [format %.3fum [expr {$y - 2.34}]] \
        [format %.3fum [expr {$x + 0.42}]] [format %.3fum [expr {$y - 1.5}]]
    erase m4
    unit $x $y
    around mimcc $x $y -0.8 -0.8 0.8 0.8
    around m6 $x $y [expr {-$pitch_x / 2}] -0.82 [expr {$pitch_x / 2}] 0.82
    around m6 $x $y -0.82 [expr {-$pitch_y / 2}] 0.82 [expr {$pitch_y / 2}]

    around m4 $x $y -0.2 -2.12 0.2 -1.72
    around via3 $x $y -0.1 -2.02 0.1 -1.82

    set line $line_x($column,$place($key))
    rect m3 [expr {min($x, $line) - 0.35}] [expr {$y - 2.04}] [expr {max($x, $line) + 0.35}] [expr {$y - 1.8}]
    around via2 $line $y -0.1 -2.02 0.1 -1.82
}

# dummy, both plates on vss. Its top plate contact is pushed away from the units, and it is
# taken down to the dummy's own plate outside the MIM, 1.117 um from the contact (Magic's rule).
foreach key [array names dummy] {
    lassign [split $key ,] column row
    lassign $dummy($key) outward_x outward_y
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    unit $x $y

    # dummies in the notches of the first and last rows reach the frame on metal4
    if {$x > $inner_left && $x < $inner_right} {
        if {$row == 0} {
            rect m4 [expr {$x - 0.3}] $inner_bottom [expr {$x + 0.3}] [expr {$y - 1.62}]
        } elseif {$row == $rows - 1} {
            rect m4 [expr {$x - 0.3}] [expr {$y - 2.22}] [expr {$x + 0.3}] $inner_top
        }
    }

    set pad_x [expr {$x + 0.68 * $outward_x}]
    set pad_y [expr {$y + 0.68 * $outward_y}]
    set contact_x [expr {$x + 0.43 * $outward_x}]
    set contact_y [expr {$y + 0.43 * $outward_y}]
    around mimcc $contact_x $contact_y -0.57 -0.57 0.57 0.57
    around m6 $pad_x $pad_y -0.82 -0.82 0.82 0.82

    if {$outward_y != 0} {
        set via [expr {$y + 2.43 * $outward_y}]
        around via5 $pad_x $via -0.31 -0.31 0.31 0.31
        rect m5 [expr {$pad_x - 0.5}] [expr {min($y, $via - 0.31)}] [expr {$pad_x + 0.5}] [expr {max($y, $via + 0.31)}]
        rect m6 [expr {$pad_x - 0.82}] [expr {min($pad_y, $via - 0.63)}] [expr {$pad_x + 0.82}] [expr {max($pad_y, $via + 0.63)}]
    } else {
        set via [expr {$x + 2.43 * $outward_x}]
        around via5 $via $pad_y -0.31 -0.31 0.31 0.31
        rect m5 [expr {min($x, $via - 0.31)}] [expr {$pad_y - 0.5}] [expr {max($x, $via + 0.31)}] [expr {$pad_y + 0.5}]
        rect m6 [expr {min($pad_x, $via - 0.63)}] [expr {$pad_y - 0.82}] [expr {max($pad_x, $via + 0.63)}] [expr {$pad_y + 0.82}]
    }
}

# lines down each column to one bus per group below the array, the shift bus on top beside
# bit 9's alone
set index 0
foreach group [concat vbs [lrange $groups 0 end-1]] {
    set bus_y [expr {$bus_top - 0.8 * $index - 0.2}]
    set xs {}
    foreach key [array names line_x *,$group] {
        lassign [split $key ,] column
        set x $line_x($key)
        lappend xs $x
        rect m2 [expr {$x - 0.1}] [expr {$bus_y - 0.2}] [expr {$x + 0.1}] [expr {$top($column,$group) * $pitch_y - 1.72}]
        around via2 $x $bus_y -0.1 -0.1 0.1 0.1
    }
    set start [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    rect m3 $start [expr {$bus_y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$bus_y + 0.2}]
    pin $group metal3 [expr {$start + 0.1}] $bus_y
    incr index
}

# top plate and shield ports
pin vtop metal6 [expr {16 * $pitch_x + 1.5}] [expr {15 * $pitch_y}]
pin vss metal4 [expr {$left + 0.5}] [expr {$bottom + 0.5}]

file mkdir build/layout
gds write build/layout/cdac.gds
quit -noprompt
