# magic script: a student's starting block HU_CELL (its .mag already holds the
# reference's placement): a port at each pin of the plan HU_PLAN (lines
# "NAME DIR LAYER X Y"), each the smallest legal pad on its layer, no wiring.
if {[catch {load $env(HU_CELL) -silent} e]} { puts "HU_ERROR $e"; quit -noprompt }
units microns
# half width x half height of a pad with the layer's minimum area
array set pad {metal2 {0.245 0.07} metal3 {0.20 0.30} metal1 {0.2 0.1}}
set f [open $env(HU_PLAN)]
foreach line [split [read $f] \n] {
    set line [string trim [regsub {#.*} $line {}]]
    if {$line eq ""} continue
    lassign $line name dir layer x y
    lassign $pad($layer) hx hy
    # a supply sits on a vertical strap beside the other's: its pad stands upright
    # (lying, the VPWR and VGND pads of hu_ccs4 overlapped and shorted the rails)
    if {$name in {VPWR VGND}} { lassign [list $hy $hx] hx hy }
    # keep the pad inside the cell's boundary
    lassign $env(HU_BBOX) - - bw bh
    set bw [expr {$bw * 0.005}]; set bh [expr {$bh * 0.005}]
    set x1 [expr {max(0, min($x - $hx, $bw - 2 * $hx))}]
    set y1 [expr {max(0, min($y - $hy, $bh - 2 * $hy))}]
    box values $x1 $y1 [expr {$x1 + 2 * $hx}] [expr {$y1 + 2 * $hy}]
    paint $layer
    label $name c $layer
    port make
    port class $dir
    if {$name in {VPWR VGND}} { port use [expr {$name eq "VPWR" ? "power" : "ground"}] } else { port use signal }
}
close $f
units internal
property FIXED_BBOX $env(HU_BBOX)
select top cell
save $env(HU_CELL)
quit -noprompt
