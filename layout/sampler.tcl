# sampler layout
#
# The whole differential bottom-plate sampler. Magic's generator draws each
# kind of transistor once, roavol.floorplan places them with both CDAC arrays
# and writes the wiring, and this script paints that drawing and the block's
# guard ring.
set cell sampler
source [file join [file dirname [info script]] common.tcl]
set python [file join $root .venv bin python]

# common.tcl works in the build folder, where the environment's editable
# install would find the project that made it rather than this copy's code.
set env(PYTHONPATH) $root
set design_file [file join $root design sampler.json]

proc place_cell {name instance x y flip} {
    box values $x $y $x $y
    if {$flip} {
        getcell $name v child 0 0
    } else {
        getcell $name child 0 0
    }
    identify $instance
}

proc net_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

proc draw_sampler {cell} {
    global build python design_file

    # one generated cell a kind of transistor
    set table [file join $build layout sampler_devices.txt]
    file mkdir [file dirname $table]
    set handle [open $table w]
    foreach line [split [exec $python -m roavol.floorplan variants $design_file] "\n"] {
        lassign $line index kind w l nf
        # Tap contacts on three sides only, so that the merged rings of
        # neighbours never hold two rows of contacts side by side.
        lassign [make_device sky130_fd_pr__$kind w $w l $l nf $nf guard 1 grc 0] device file
        puts $handle "$index $device $file"
    }
    close $handle

    # the arrays as drawn by layout/cdac.tcl
    set cdac [file join $build mag cdac cdac.mag]
    if {![file exists $cdac]} {
        error "no CDAC array at $cdac: draw layout/cdac.tcl first"
    }
    addpath [file join $build mag cdac]

    set drawing [file join $build layout sampler_drawing.tcl]
    exec $python -m roavol.floorplan draw $design_file $table $cdac $drawing
    load $cell -silent
    source $drawing
    finish $cell
}

run {draw_sampler $cell}
