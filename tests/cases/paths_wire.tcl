# Straight met3 wire extracted with resistance, for the hand check of the path reader
#
# The wire runs east from the port a. A MIM unit at its east end, its top plate
# labelled far, gives extresist a device terminal to split the net at, since a
# net without devices is left whole. WIRE_TAP adds a second unit, labelled tap,
# beside the middle of the wire, and WIRE_FAR_LABEL a second label a at the east
# end. Magic writes wire.spice in the working folder.

set length $env(WIRE_LENGTH_UM)
set width $env(WIRE_WIDTH_UM)
set middle [expr {$width / 2.0}]

drc off
cellname create wire
load wire

# wire
box 0um 0um ${length}um ${width}um
paint metal3

# MIM unit at the east end
box ${length}um [expr {$middle - 2}]um [expr {$length + 4}]um [expr {$middle + 2}]um
paint metal3
box [expr {$length + 0.5}]um [expr {$middle - 1.5}]um [expr {$length + 3.5}]um [expr {$middle + 1.5}]um
paint mimcap
label far c mimcap

# MIM unit beside the middle
if {$env(WIRE_TAP)} {
    set centre [expr {$length / 2.0}]
    box [expr {$centre - 2}]um -4um [expr {$centre + 2}]um 0um
    paint metal3
    box [expr {$centre - 1.5}]um -3.5um [expr {$centre + 1.5}]um -0.5um
    paint mimcap
    label tap c mimcap
}

# labels
box 0um 0um 0.5um ${width}um
label a c metal3
port make 1
if {$env(WIRE_FAR_LABEL)} {
    box [expr {$length - 0.5}]um 0um ${length}um ${width}um
    label a c metal3
}

# extraction with resistance
select top cell
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice
quit -noprompt
