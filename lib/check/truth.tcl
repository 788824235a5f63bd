# Expected outputs of a cell for every input vector, by running its Verilog
# model in Icarus (never a hand-typed table).
# Alone: tclsh lib/check/truth.tcl VERILOG CELL
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

# ports of the Verilog module: dict inputs {...} outputs {...}
proc ::hv::verilog_ports {vfile cell} {
    set v [regsub -all {//[^\n]*} [slurp $vfile] {}]
    if {![regexp "module\\s+$cell\\s*\\((\[^)\]*)\\)\\s*;(.*?)endmodule" $v -> plist body]} {
        fail "[file tail $vfile] has no module $cell"
    }
    set ins {}; set outs {}
    foreach p [split [string map {, " "} $plist]] {
        if {$p eq ""} continue
        if {[regexp "input\\s+(\[^;\]*\\m$p\\M)" $body]} { lappend ins $p } elseif {[regexp "output\\s+(\[^;\]*\\m$p\\M)" $body]} { lappend outs $p }
    }
    dict create inputs [lsort $ins] outputs $outs
}

# list of {vector-index {out value ...}}; vector k sets input i to bit i of k
proc ::hv::truth_table {vfile cell dir} {
    need iverilog
    set p [verilog_ports $vfile $cell]
    set ins [dict get $p inputs]; set outs [dict get $p outputs]
    set n [llength $ins]
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach i $ins { append tb "reg $i;\n" }
    foreach o $outs { append tb "wire $o;\n" }
    append tb "$cell dut ([join [lmap x [concat $ins $outs] {string cat .$x ( $x )}] {, }]);\ninteger k;\ninitial begin\n"
    append tb "  for (k = 0; k < [expr {1 << $n}]; k = k + 1) begin\n"
    set b 0
    foreach i $ins { append tb "    $i = (k >> $b) & 1;\n"; incr b }
    append tb "    #10 \$display(\"V %0d[string repeat { %b} [llength $outs]]\", k, [join $outs {, }]);\n  end\nend\nendmodule\n"
    spit $dir/tb_$cell.v $tb
    set log [run iverilog -o $dir/tb_$cell.vvp $dir/tb_$cell.v $vfile]
    if {$::hv::rc} { fail "the Verilog model of $cell does not compile: $log" }
    set out [run vvp -n $dir/tb_$cell.vvp]
    set rows {}
    foreach line [split $out \n] {
        if {[regexp {^V (\d+) (.*)$} $line -> k vals]} {
            set d {}
            foreach o $outs v $vals { dict set d $o $v }
            lappend rows $k $d
        }
    }
    if {[llength $rows] != 2 * (1 << $n)} { fail "the Verilog model of $cell gave [expr {[llength $rows]/2}] of [expr {1 << $n}] vectors" }
    list $ins $outs $rows
}

# The same rows for the listed vectors only (an adder of 33 inputs is never
# enumerated): vector k sets input i to bit i of k, as above.
proc ::hv::truth_vectors {vfile cell dir ks} {
    need iverilog
    set p [verilog_ports $vfile $cell]
    set ins [dict get $p inputs]; set outs [dict get $p outputs]
    set ks [lsort -unique $ks]
    set tb "`timescale 1ns/1ps\nmodule tb;\nreg \[[expr {[llength $ins] - 1}]:0\] k;\n"
    foreach o $outs { append tb "wire $o;\n" }
    set b 0
    set conn [lmap i $ins { set x ".$i (k\[$b\])"; incr b; set x }]
    append tb "$cell dut ([join [concat $conn [lmap x $outs {string cat .$x ( $x )}]] {, }]);\ninitial begin\n"
    foreach k $ks {
        append tb "  k = [llength $ins]'d$k; #10 \$display(\"V $k[string repeat { %b} [llength $outs]]\", [join $outs {, }]);\n"
    }
    append tb "end\nendmodule\n"
    spit $dir/tbv_$cell.v $tb
    set log [run iverilog -o $dir/tbv_$cell.vvp $dir/tbv_$cell.v $vfile]
    if {$::hv::rc} { fail "the Verilog model of $cell does not compile: $log" }
    set rows {}
    foreach line [split [run vvp -n $dir/tbv_$cell.vvp] \n] {
        if {[regexp {^V (\d+) (.*)$} $line -> k vals]} {
            set d {}
            foreach o $outs v $vals { dict set d $o $v }
            lappend rows $k $d
        }
    }
    if {[llength $rows] != 2 * [llength $ks]} { fail "the Verilog model of $cell gave [expr {[llength $rows]/2}] of [llength $ks] vectors" }
    list $ins $outs $rows
}

if {[info script] eq $::argv0} {
    lassign $argv vfile cell
    puts [::hv::truth_table [file normalize $vfile] $cell [file normalize .]]
}
