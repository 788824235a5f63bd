# Check: every pin of the lab's pin plan is a port label on li1 (locali) whose
# shape covers the plan's own point (x, y) of the template's pin grid (the point a
# router reaches the pin at); rails are met1 ports.
# Alone: tclsh lib/check/pins.tcl MAG PINPLAN (exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# pin plan: lines "NAME DIRECTION X Y" (X Y a grid point, cell coordinates)
proc ::hv::pin_plan {file} {
    set plan {}
    foreach line [split [slurp $file] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        lassign $line name dir x y
        dict set plan $name [list $dir $x $y]
    }
    return $plan
}

proc ::hv::mag_ports {mag} {
    set ports {}; set last ""
    foreach line [split [slurp $mag] \n] {
        if {[regexp {^[rf]label\s+(\S+)\s+(?:\S+\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set last [list $name $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $::T::grid}}]]
        } elseif {[regexp {^port\s} $line] && $last ne ""} {
            lassign $last name layer rect
            dict lappend ports $name [list $layer $rect]
            set last ""
        }
    }
    return $ports
}

# The plan's point is a point of the grid: x = pin_org + i * pitch, y a pin row.
proc ::hv::on_pin_grid {x y} {
    set i [expr {($x - $::T::pin_org) / $::T::pitch}]
    if {abs($i - round($i)) > 1e-6 || $i < 0} { return 0 }
    foreach r $::T::pin_rows { if {abs($y - $r) < 1e-6} { return 1 } }
    return 0
}
proc ::hv::covers {rect x y} {
    lassign $rect x1 y1 x2 y2
    expr {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6}
}

# Returns a list of problems (empty = pass).
proc ::hv::check_pins {mag plan} {
    set ports [mag_ports $mag]
    set bad {}
    foreach rail {VPWR VGND} {
        if {![dict exists $ports $rail]} { lappend bad "rail $rail is not a port: keep the skeleton's rail labels" }
    }
    dict for {name spec} $plan {
        if {![dict exists $ports $name]} { lappend bad "pin $name is missing: label it on li1 as a port, as the pin plan says"; continue }
        lassign $spec dir x y
        if {![on_pin_grid $x $y]} { lappend bad "the plan's point ($x, $y) of pin $name is not on the pin grid"; continue }
        set ok 0
        foreach shape [dict get $ports $name] {
            lassign $shape layer rect
            if {$layer eq "locali" && [covers $rect $x $y]} { set ok 1 }
        }
        if {!$ok} {
            lappend bad "pin $name is not on its plan point: its li1 label must cover ($x, $y)"
        }
    }
    return $bad
}

if {[info script] eq $::argv0} {
    lassign $argv mag plan
    set bad [::hv::check_pins $mag [::hv::pin_plan $plan]]
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
