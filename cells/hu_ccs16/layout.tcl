# hu_ccs16: the document's 16-bit CCS adder (ccs_tg_adder_4bit section 4.7,
# figure 9): four hu_ccs4 slices "cascaded ... connecting their Cout and Cin
# lines together", placed by hand. Schematic: cells/hu_ccs16/hu_ccs16.spice.
#
# Placement: slice s (bits 4s..4s+3) at (0, 9.52 s), all upright. A slice's
# bottom and top rows both end on VGND (rows 1 and 3 are flipped), so each seam
# is one shared VGND rail, and the implants and wells meet there as they do at
# the slice's own VGND seams (lab ccs4 checks two stacked slices DRC-clean).
# The carry chains by abutment: COUT of slice s is a met3 strip at the slice's
# top edge, CIN of slice s+1 a met3 strip at its bottom edge, both at x 10.655,
# so the two touch at the seam. The VPWR and VGND met2 straps (x 32.88, 33.35)
# run through every slice and overlap at the seams (each reaches 0.16 beyond).
# Adder 33.58 x 38.08 um.
#
# Ports: a slice's pin becomes the adder's at its own place, relabelled: A_i of
# slice s is A_(4s+i) (likewise B, S); CIN of slice 0 and COUT of slice 3 are
# the adder's CIN and COUT; the carries between slices are internal (C3, C7,
# C11); VPWR and VGND over the whole height of the straps. Each label sits on a
# pad of the adder's own paint that covers exactly the slice's label box (on the
# slice's wire of that net), so the block's ports have paint of their own.
# hu::subcells lists the slice and the cells it places (their .mag beside ours).

hu::subcells {hu_ccs4 hu_tap_1 hu_fill_1 hu_fill_2 hu_fill_4 hu_fill_8 hu_buf_2 hu_and2_1 hu_or2_1 hu_mux2_tg_2 hu_mux2_tg_1 hu_xor3_tg_1}

set name  hu_ccs16
set slice hu_ccs4
set NS 4

set f [open $slice.mag]; set smag [read $f]; close $f
if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $smag -> sw sh]} { error "$slice.mag has no FIXED_BBOX" }

# ---- placement: the .mag with its uses, written before magic loads it ----
set uses {}
for {set s 0} {$s < $NS} {incr s} {
    append uses "use $slice XS$s\ntimestamp 0\ntransform 1 0 0 0 1 [expr {$s * $sh}]\nbox 0 0 $sw $sh\n"
}
set f [open $name.mag w]
puts -nonewline $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$uses<< end >>\n"
close $f

load $name -silent
units microns

# the slice's ports: name layer x1 y1 x2 y2 (um) use class, from its .mag (`port N nsew USE CLASS`)
set ports {}
foreach {- layer x1 y1 x2 y2 pin use cls} [regexp -all -inline -line \
        {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport \d+ \S+ (\S+) (\S+)$} $smag] {
    lappend ports $pin $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}] $use $cls
}
if {[llength $ports] != 16 * 8} { error "$slice.mag: [expr {[llength $ports] / 8}] ports read, 16 expected" }

set top [expr {$NS * $sh * 0.005}]
foreach {pin layer x1 y1 x2 y2 use cls} $ports {
    # supplies: one port over the whole strap
    if {$pin in {VPWR VGND}} {
        box values $x1 0 $x2 $top
        paint $layer
        hu::block_port $pin $layer $x1 0 $x2 $top inout $use
        continue
    }
    for {set s 0} {$s < $NS} {incr s} {
        if {$pin eq "CIN" && $s > 0} continue
        if {$pin eq "COUT" && $s < $NS - 1} continue
        if {[regexp {^([ABS])(\d)$} $pin -> p i]} { set new $p[expr {4 * $s + $i}] } else { set new $pin }
        set dy [expr {$s * $sh * 0.005}]
        box values $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
        paint $layer
        hu::block_port $new $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}] [expr {$cls eq "bidirectional" ? "inout" : $cls}] $use
    }
}

units internal
property FIXED_BBOX "0 0 $sw [expr {$NS * $sh}]"
units microns
property LEFclass BLOCK
select top cell
save $name
