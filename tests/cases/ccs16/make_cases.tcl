#!/usr/bin/env tclsh
# Writes the broken answers of lab ccs16 from the reference build of hu_ccs16
# (build/cells/hu_ccs16/hu_ccs16.mag): tclsh tests/cases/ccs16/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set rd [::hv::ensure_ref hu_ccs16]
set mag [::hv::slurp $rd/hu_ccs16.mag]
set slice [::hv::slurp $rd/hu_ccs4.mag]
proc u {um} { expr {round($um / 0.005)} }

# A .mag as: paint {layer {rect ...}} (layers in file order), uses (use blocks), rest
# (labels, properties, end). checkpaint is dropped: magic makes it again.
proc parse {text} {
    set paint {}; set uses {}; set rest ""; set sec ""; set use ""
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> sec]} {
            if {$use ne ""} { lappend uses $use; set use "" }
            if {$sec in {labels properties end}} { append rest $line \n }
            continue
        }
        if {[string match "use *" $line]} {
            if {$use ne ""} { lappend uses $use }
            set use "$line\n"; set sec use; continue
        }
        switch -- $sec {
            "" {} checkpaint {} use { append use $line \n }
            labels - properties - end { append rest $line \n }
            default { dict lappend paint $sec $line }
        }
    }
    if {$use ne ""} { lappend uses $use }
    list $paint $uses $rest
}

# Slice XS<s> of the adder drawn one level down: its wiring as the adder's own
# paint and its cells as the adder's instances, all raised by the slice's place
# (what magic's `flatten` of that instance would leave, one level deep).
proc open_slice {mag slice s} {
    lassign [parse $mag] paint uses rest
    lassign [parse $slice] spaint suses -
    regexp {FIXED_BBOX 0 0 \d+ (\d+)} $slice -> sh
    set dy [expr {$s * $sh}]
    dict for {layer rects} $spaint {
        foreach r $rects {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $r -> a b c d]} { error "$layer: $r" }
            dict lappend paint $layer "rect $a [expr {$b + $dy}] $c [expr {$d + $dy}]"
        }
    }
    set keep [lmap u $uses { expr {[string match "use * XS$s\n*" $u] ? [continue] : $u} }]
    foreach u $suses {
        if {![regexp {transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $u -> ta tb tc td te tf]} { error "no transform: $u" }
        lappend keep [regsub {transform [^\n]*} $u "transform $ta $tb $tc $td $te [expr {$tf + $dy}]"]
    }
    list $paint $keep $rest
}
proc write {parsed} {
    lassign $parsed paint uses rest
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer rects} $paint { append t "<< $layer >>\n[join $rects \n]\n" }
    append t [join $uses ""] $rest
}
# cut a gap (y from ya to yb, um) out of the `layer` rects crossing x
proc gap {parsed layer x ya yb} {
    lassign $parsed paint uses rest
    set out {}; set n 0
    foreach r [dict get $paint $layer] {
        regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $r -> a b c d
        if {$a <= [u $x] && $c >= [u $x] && $b < [u $ya] && $d > [u $yb]} {
            incr n
            lappend out "rect $a $b $c [u $ya]" "rect $a [u $yb] $c $d"
        } else { lappend out $r }
    }
    if {!$n} { error "no $layer across $x from $ya to $yb" }
    dict set paint $layer $out
    list $paint $uses $rest
}

# 1. the carry link between slices 1 and 2 cut: slice 2 opened one level and its
#    CIN strip (met3, x 10.655, from its bottom edge up to the via3 at 1.10)
#    cut 0.3 um above the seam at y 19.04: slice 1's carry out reaches nothing,
#    slice 2's carry in (CCS selects through its buffer, sum XOR of bit 8) floats
set p [gap [open_slice $mag $slice 2] metal3 10.655 19.34 19.64]
::hv::spit $casedir/carry_link_cut.mag [write $p]
# 2. a met3 scrap 0.20 um beside the carry link at the seam of slices 1 and 2
#    (met3.2 asks 0.30): x 11.055-11.655, y 18.84-19.24
set p [parse $mag]
lassign $p paint uses rest
dict lappend paint metal3 "rect [u 11.055] [u 18.84] [u 11.655] [u 19.24]"
::hv::spit $casedir/met3_seam_spacing.mag [write [list $paint $uses $rest]]
puts "wrote carry_link_cut.mag met3_seam_spacing.mag"
