# cdac layout
#
# One 8-bit array of cap_mim_m3_1 units on the sites of layout/cdac_placement.txt,
# inside a ring of dummy units and a guard ring. Each unit's bottom plate drops
# through via2 and a met2 stub to its bit's met1 track, which runs west along
# the row under the plates to one met3 bus a bit at the west edge. The top
# plates join on a met4 grid of a narrow stripe a column and a bar a gap,
# which leaves to the east. The tracks cross under the grid only in the
# plates' shadow.
set cell cdac
source [file join [file dirname [info script]] common.tcl]

# Spacings in internal units of 5 nm. The unit pitch keeps every MIM 1.34 um
# from the metal3 of other plates, which Magic's capm.11 asks for.
set mim_space 268
set track 52
set track_space 28
set track_margin 38
set stripe_width 80
set bar_half 50
set met4_space 60
set met3_space 60
set ring_width 200
set ring_margin 200
set bus_width {b7 400 b6 200}
set bus_width_least 100
set bits {b7 b6 b5 b4 b3 b2 b1 b0 term}

proc bbox {rects} {
    set x1 [lindex $rects 0 0]
    set y1 [lindex $rects 0 1]
    set x2 [lindex $rects 0 2]
    set y2 [lindex $rects 0 3]
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc even {value} {
    return [expr {$value % 2 ? $value + 1 : $value}]
}

# Sites of the placement table, one list a row from the top
proc read_table {path} {
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    close $handle
    set count [llength $rows]
    foreach row $rows {
        if {[llength $row] != $count} {
            error "$path: the table is not square"
        }
    }
    return $rows
}

# Plates, contacts and pads of the generated unit
proc unit_geometry {file} {
    set capm [bbox [concat [mag_rects $file mimcap] [mag_rects $file mimcapcontact]]]
    set contact [bbox [mag_rects $file mimcapcontact]]
    set via [bbox [mag_rects $file via3]]
    set plate [bbox [concat [mag_rects $file metal3] [mag_rects $file via3]]]
    set pad $via
    set top $contact
    foreach r [mag_rects $file metal4] {
        if {[lindex $r 0] > [lindex $contact 2]} {
            set pad [bbox [list $pad $r]]
        } else {
            set top [bbox [list $top $r]]
        }
    }
    return [dict create capm $capm contact $top via $via plate $plate pad $pad]
}

# Via2 and via1 stacked side by side on a met2 pad, the via2 at x y and the
# via1 one step along dx dy
proc via_stack {x y dx dy} {
    set x1 [expr {$x + $dx}]
    set y1 [expr {$y + $dy}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal2 [expr {min($x - 37, $x1 - 32)}] [expr {min($y - 32, $y1 - 32)}] \
        [expr {max($x + 37, $x1 + 32)}] [expr {max($y + 32, $y1 + 32)}]
    rect via1 [expr {$x1 - 26}] [expr {$y1 - 26}] [expr {$x1 + 26}] [expr {$y1 + 26}]
}

proc draw_cdac {cell table} {
    global mim_space track track_space track_margin stripe_width bar_half met4_space met3_space
    global ring_width ring_margin bus_width bus_width_least bits

    set w [size unitcap w]
    set l [size unitcap l]
    lassign [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1 lmin 1 bconnect 0] device file
    set unit [unit_geometry $file]
    lassign [dict get $unit capm] cx1 cy1 cx2 cy2
    lassign [dict get $unit plate] px1 py1 px2 py2
    lassign [dict get $unit contact] tx1 ty1 tx2 ty2
    lassign [dict get $unit pad] ax1 ay1 ax2 ay2
    lassign [dict get $unit via] vx1 vy1 vx2 vy2

    # A stripe narrower than the MIM contact keeps the top plate's met4 away
    # from the bottom plates beside it.
    set sx1 [expr {($tx1 + $tx2 - $stripe_width) / 2}]
    set sx2 [expr {$sx1 + $stripe_width}]

    # pitches and sites
    set pitch_x [even [expr {$px2 - $cx1 + $mim_space}]]
    set pitch_y [even [expr {$py2 - $cy1 + $mim_space}]]
    set rows [read_table $table]
    set count [llength $rows]
    set last [expr {$count - 1}]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $rows [expr {$last - $k}]]
        for {set j 0} {$j < $count} {incr j} {
            dict set names $j $k [lindex $row $j]
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        lappend xs [expr {(2 * $j - $last) * $pitch_x / 2}]
        lappend ys [expr {(2 * $j - $last) * $pitch_y / 2}]
    }
    for {set j 0} {$j < $count} {incr j} {
        for {set k 0} {$k < $count} {incr k} {
            set ring [expr {$j == 0 || $k == 0 || $j == $last || $k == $last}]
            if {$ring != ([dict get $names $j $k] eq "dummy")} {
                error "site $j $k holds [dict get $names $j $k]: dummies must fill the ring and only the ring"
            }
        }
    }

    load $cell -silent
    for {set j 0} {$j < $count} {incr j} {
        for {set k 0} {$k < $count} {incr k} {
            box values [lindex $xs $j] [lindex $ys $k] [lindex $xs $j] [lindex $ys $k]
            getcell $device child 0 0
        }
    }

    # track rows under the plate, and the bottom-plate via between the MIM
    # and the generator's via3 pad
    set slots [expr {($py2 - $py1 - 2 * $track_margin + $track_space) / ($track + $track_space)}]
    set pitch [expr {$track + $track_space}]
    set via_x [expr {($cx2 + 40 + $vx1) / 2}]
    if {$via_x - 37 < $cx2 + 20 || $via_x + 37 > $vx1} {
        error "no room for the bottom-plate via between the MIM and its via3 pad"
    }

    # buses west of the array
    set bus_right [expr {[lindex $xs 0] + $cx1 - $mim_space}]
    set bus_bottom [expr {[lindex $ys 1] + $py1}]
    set bus_top [expr {[lindex $ys end-1] + $py2}]
    foreach bit $bits {
        set width [expr {[dict exists $bus_width $bit] ? [dict get $bus_width $bit] : $bus_width_least}]
        set left [expr {$bus_right - $width}]
        rect metal3 $left $bus_bottom $bus_right $bus_top
        dict set bus $bit [list $left $bus_right]
        set bus_right [expr {$left - $met3_space}]
    }
    set bus_left [expr {$bus_right + $met3_space}]

    # tracks of each row, with the vias of each unit
    for {set k 1} {$k < $last} {incr k} {
        set y [lindex $ys $k]
        set present {}
        foreach bit $bits {
            for {set j 1} {$j < $last} {incr j} {
                if {[dict get $names $j $k] eq $bit} {
                    lappend present $bit
                    break
                }
            }
        }
        if {[llength $present] > $slots} {
            error "row $k holds [llength $present] bits, and only $slots tracks fit under it"
        }

        # The largest bits take the outer tracks, nearest the bars, because
        # their many units share what those tracks pick up.
        set order [list 0 [expr {$slots - 1}]]
        for {set slot 1} {$slot < $slots - 1} {incr slot} {
            lappend order $slot
        }
        foreach bit $present slot [lrange $order 0 [expr {[llength $present] - 1}]] {
            set offset [expr {(2 * $slot - $slots + 1) * $pitch / 2}]
            set t [expr {$y + $offset}]
            set toward [expr {$offset < 0 ? $pitch : -$pitch}]
            set east ""
            for {set j 1} {$j < $last} {incr j} {
                if {[dict get $names $j $k] ne $bit} continue
                set x [expr {[lindex $xs $j] + $via_x}]
                via_stack $x [expr {$t + $toward}] 0 [expr {-$toward}]
                set east $x
            }
            lassign [dict get $bus $bit] left right
            set middle [expr {($left + $right) / 2}]
            rect metal1 [expr {$middle - 32}] [expr {$t - $track / 2}] [expr {$east + 32}] [expr {$t + $track / 2}]
            via_stack $middle [expr {$t + $toward}] 0 [expr {-$toward}]
        }
    }

    # Top-plate grid and its collector east of the array. A bar in every gap
    # gives each active row the same met4 above and below it.
    if {2 * ($ay2 + $met4_space + $bar_half) > $pitch_y} {
        error "no room for a met4 bar between the via3 pads of two rows"
    }
    set collector_left [expr {[lindex $xs end] + $ax2 + $met4_space}]
    set collector_right [expr {$collector_left + 200}]
    set grid_bottom [expr {([lindex $ys 0] + [lindex $ys 1]) / 2 - $bar_half}]
    set grid_top [expr {([lindex $ys end-1] + [lindex $ys end]) / 2 + $bar_half}]
    for {set j 1} {$j < $last} {incr j} {
        set x [lindex $xs $j]
        rect metal4 [expr {$x + $sx1}] $grid_bottom [expr {$x + $sx2}] $grid_top
    }
    for {set k 0} {$k < $last} {incr k} {
        set y [expr {([lindex $ys $k] + [lindex $ys [expr {$k + 1}]]) / 2}]
        rect metal4 [expr {[lindex $xs 1] + $sx1}] [expr {$y - $bar_half}] $collector_right [expr {$y + $bar_half}]
    }
    rect metal4 $collector_left $grid_bottom $collector_right $grid_top

    # dummies, both plates joined and the plates of the ring merged
    set ring_sites {}
    for {set j 0} {$j < $last} {incr j} { lappend ring_sites [list $j 0] }
    for {set k 0} {$k < $last} {incr k} { lappend ring_sites [list $last $k] }
    for {set j $last} {$j > 0} {incr j -1} { lappend ring_sites [list $j $last] }
    for {set k $last} {$k > 0} {incr k -1} { lappend ring_sites [list 0 $k] }
    set previous [lindex $ring_sites end]
    foreach site $ring_sites {
        lassign $site j k
        set x [lindex $xs $j]
        set y [lindex $ys $k]
        rect metal4 [expr {$x + $tx2 - 10}] [expr {$y - $bar_half}] [expr {$x + $ax1 + 10}] [expr {$y + $bar_half}]
        lassign $previous i m
        if {$i == $j} {
            set y0 [expr {min($y, [lindex $ys $m])}]
            set y1 [expr {max($y, [lindex $ys $m])}]
            rect metal3 [expr {$x + $px1}] [expr {$y0 + $py2 - 10}] [expr {$x + $px2}] [expr {$y1 + $py1 + 10}]
        } else {
            set x0 [expr {min($x, [lindex $xs $i])}]
            set x1 [expr {max($x, [lindex $xs $i])}]
            rect metal3 [expr {$x0 + $px2 - 10}] [expr {$y + $py1}] [expr {$x1 + $px1 + 10}] [expr {$y + $py2}]
        }
        set previous $site
    }

    # guard ring
    set inner_left [expr {$bus_left - $ring_margin}]
    set inner_right [expr {$collector_right + $ring_margin}]
    set inner_bottom [expr {[lindex $ys 0] + $py1 - $ring_margin}]
    set inner_top [expr {[lindex $ys end] + $py2 + $ring_margin}]
    guard_ring $inner_left $inner_bottom $inner_right $inner_top $ring_width

    # dummy ring to vss at the four corners, north and south
    foreach {j k side} [list 0 0 -1 $last 0 -1 0 $last 1 $last $last 1] {
        set x [lindex $xs $j]
        set y [lindex $ys $k]
        if {$side < 0} {
            set middle [expr {$inner_bottom - $ring_width / 2}]
            set edge [expr {$y + $py1 + 10}]
        } else {
            set middle [expr {$inner_top + $ring_width / 2}]
            set edge [expr {$y + $py2 - 10}]
        }
        set via2_y [expr {$middle - 40 * $side}]
        rect metal3 [expr {$x - 33}] [expr {min($edge, $via2_y - 33)}] [expr {$x + 33}] [expr {max($edge, $via2_y + 33)}]
        via_stack $x $via2_y 0 [expr {80 * $side}]
    }

    # ports
    set middle [expr {($grid_bottom + $grid_top) / 2}]
    pin top metal4 $collector_left [expr {$middle - 40}] $collector_right [expr {$middle + 40}]
    foreach bit $bits {
        lassign [dict get $bus $bit] left right
        pin $bit metal3 $left -40 $right 40
    }
    pin vss metal1 -40 $inner_top 40 [expr {$inner_top + $ring_width}]
    finish $cell
}

run {draw_cdac $cell [file join $root layout cdac_placement.txt]}
