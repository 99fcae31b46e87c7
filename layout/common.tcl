# Shared procedures of the cell layout scripts
#
# Sizes come from build/design/sampler.tcl, which roavol.design writes from
# design/sampler.json. Coordinates are Magic internal units of 5 nm.

# Each cell is drawn in a folder of its own, so that parallel runs never
# write the same generated device cell. The folder is emptied first, because
# Magic loads a generated device of an earlier size that has the same name.
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build]
file delete -force [file join $build mag $cell]
file mkdir [file join $build mag $cell] [file join $build gds]
if {[catch {source [file join $build design sampler.tcl]} message]} {
    puts stderr "layout error: $message"
    exit 1
}

drc off
units internal
snap internal
cd [file join $build mag $cell]

proc size {cell key} {
    global design
    return [dict get $design $cell $key]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Read the rectangles of one layer from a saved .mag file
proc mag_rects {file layer} {
    set rects {}
    set inside 0
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    if {$rects eq {}} {
        error "no $layer in $file"
    }
    return $rects
}

# Generate a kit device with Magic's generator and save it
proc make_device {generator args} {
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    load $name
    save $name
    return [list $name [file join [pwd] $name.mag]]
}

proc place {name} {
    box values 0 0 0 0
    getcell $name child 0 0
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc finish {cell} {
    global build
    select top cell
    expand
    save $cell
    gds write [file join $build gds $cell.gds]
    puts "wrote $cell"
}

# nfet_01v8 switch between two nets, with its substrate ring on vss
#
# Magic's generator draws the fingers, the gate contacts and a li substrate
# ring but wires nothing. The source strips go to an m2 bus in the upper half
# and leave to the left, the drain strips to an m2 bus in the lower half that
# leaves to the right. Both gate contact rows are joined on m1 to a spine on
# the right, crossing the li ring, which carries no m1.
proc draw_switch {cell source drain} {
    set wf [size $cell wf]
    set nf [size $cell nf]
    set l [size $cell l]
    if {$wf < 0.94} {
        error "$cell: finger width $wf um is under the 0.94 um that two m2 buses need"
    }

    lassign [make_device sky130_fd_pr__nfet_01v8 w $wf l $l nf $nf guard 1] device file
    load $cell -silent
    place $device

    set contacts [mag_rects $file viali]
    set strips {}
    set gates_top {}
    set gates_bottom {}
    foreach c $contacts {
        lassign $c x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend strips $c
        } elseif {$y1 > 0} {
            lappend gates_top $c
        } else {
            lappend gates_bottom $c
        }
    }
    set strips [lsort -integer -index 0 $strips]
    if {[llength $strips] != $nf + 1} {
        error "$cell: found [llength $strips] diffusion strips for $nf fingers"
    }

    # strip and ring extents
    set top [expr {[lindex $strips 0 3] + 12}]
    set bottom [expr {[lindex $strips 0 1] - 12}]
    set middle [expr {($top + $bottom) / 2}]
    set upper [expr {$middle + 30}]
    set lower [expr {$middle - 30}]
    set ring [mag_rects $file psubdiffcont]
    set ring_left [lindex [lsort -integer -index 0 $ring] 0]
    set ring_right [lindex [lsort -integer -index 2 -decreasing $ring] 0]
    set outer_left [expr {[lindex $ring_left 0] - 100}]
    set outer_right [expr {[lindex $ring_right 2] + 100}]

    # source and drain buses
    set first [lindex $strips 0 0]
    set last [lindex $strips end 2]
    rect metal2 $outer_left $upper [expr {$last + 32}] $top
    rect metal2 [expr {$first - 32}] $bottom $outer_right $lower
    set index 0
    foreach c $strips {
        lassign $c x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {$index % 2 == 0} {
            set y1 $upper
            set y2 $top
        } else {
            set y1 $bottom
            set y2 $lower
        }
        # m1 pad of 0.32 um around a via1 of 0.26 um
        rect metal1 [expr {$x - 32}] $y1 [expr {$x + 32}] $y2
        rect via1 [expr {$x - 26}] [expr {$y1 + 6}] [expr {$x + 26}] [expr {$y2 - 6}]
        incr index
    }

    # gate rows and spine
    set spine [expr {$outer_right + 60}]
    set spine_low 0
    set spine_high 0
    foreach row [list $gates_top $gates_bottom] {
        if {$row eq {}} continue
        set row [lsort -integer -index 0 $row]
        set y1 [expr {[lindex $row 0 1] - 6}]
        set y2 [expr {[lindex $row 0 3] + 6}]
        rect metal1 [expr {[lindex $row 0 0] - 12}] $y1 [expr {$spine + 46}] $y2
        set spine_low [expr {min($spine_low, $y1)}]
        set spine_high [expr {max($spine_high, $y2)}]
    }
    rect metal1 $spine $spine_low [expr {$spine + 46}] $spine_high

    # substrate ring strap
    lassign $ring_left x1 y1 x2 y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 6}] [expr {$y1 - 12}] [expr {$x2 + 6}] [expr {$y2 + 12}]

    pin $source metal2 $outer_left $upper [expr {$outer_left + 60}] $top
    pin $drain metal2 [expr {$outer_right - 60}] $bottom $outer_right $lower
    pin gate metal1 $spine $spine_low [expr {$spine + 46}] $spine_high
    pin vss metal1 [expr {$x1 - 6}] [expr {$y1 - 12}] [expr {$x2 + 6}] [expr {$y2 + 12}]
    finish $cell
}

# Run a drawing step and leave Magic with its status
proc run {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "layout error: $message"
        exit 1
    }
    quit -noprompt
}

# One cap_mim_m3_1 unit, bottom plate on met3 and top electrode on met4
proc draw_unitcap {cell} {
    set w [size $cell w]
    set l [size $cell l]
    lassign [make_device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmin 1 lmin 1 bconnect 0] device file
    load $cell -silent
    place $device

    set plate [lindex [lsort -integer -index 0 [mag_rects $file metal3]] 0]
    set electrode [lindex [mag_rects $file mimcapcontact] 0]
    lassign $plate x1 y1 x2 y2
    pin bot metal3 $x1 -20 [expr {$x1 + 40}] 20
    lassign $electrode x1 y1 x2 y2
    pin top metal4 [expr {($x1 + $x2) / 2 - 20}] -20 [expr {($x1 + $x2) / 2 + 20}] 20
    finish $cell
}

# Closed p+ substrate ring on vss around a box, strapped on met1
#
# The licon cuts run along the inner half of the ring and the mcon cuts along
# the outer half, because Magic does not stack the two contacts.
proc guard_ring {x1 y1 x2 y2 width} {
    set sides [list \
        [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y2 [expr {$x2 + $width}] [expr {$y2 + $width}]] \
        [list [expr {$x1 - $width}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $width}] $y2]]
    foreach layer {psubdiff locali metal1} {
        foreach side $sides {
            rect $layer {*}$side
        }
    }

    # contact strips, by their distance from the inner edge
    foreach {layer from to} [list psubdiffcont 24 [expr {$width / 2 - 8}] viali [expr {$width / 2 + 16}] [expr {$width - 24}]] {
        rect $layer [expr {$x1 - $to}] [expr {$y1 - $to}] [expr {$x2 + $to}] [expr {$y1 - $from}]
        rect $layer [expr {$x1 - $to}] [expr {$y2 + $from}] [expr {$x2 + $to}] [expr {$y2 + $to}]
        rect $layer [expr {$x1 - $to}] [expr {$y1 - $to}] [expr {$x1 - $from}] [expr {$y2 + $to}]
        rect $layer [expr {$x2 + $from}] [expr {$y1 - $to}] [expr {$x2 + $to}] [expr {$y2 + $to}]
    }
}
