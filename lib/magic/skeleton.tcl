# magic script: a student's starting cell HU_CELL, HU_SITES wide: boundary,
# rails, wells, implants and a small li1 port at each pin of the plan HU_PLAN
# (lines "NAME DIR X Y"); no devices.
source [file join $env(HU_ROOT) lib magic draw.tcl]
hu::begin $env(HU_CELL) $env(HU_SITES)
# a speed cell (its record names its hvt twin) keeps hvtp as the seam bar and edge strips
if {[dict exists [hu::record $env(HU_CELL)] hvt_twin]} { hu::speed_hvtp }
set f [open $env(HU_PLAN)]
foreach line [split [read $f] \n] {
    set line [string trim [regsub {#.*} $line {}]]
    if {$line eq ""} continue
    lassign $line name dir x y
    # 0.17 x 0.34: the smallest li1 shape with the legal area (li.6)
    hu::pin $name $dir [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
}
close $f
hu::finish
quit -noprompt
