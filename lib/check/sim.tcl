# Check: function after extraction. Every input vector (exhaustive) is applied
# to the extracted netlist with R and C; each output must settle to the value the
# cell's Verilog model gives, within `swing` of the rail (fraction of VDD) by the
# end of the vector's period.
# Alone: tclsh lib/check/sim.tcl DIR LAB [CORNER] (the lab's bench; exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] truth.tcl]
source [file join [file dirname [info script]] bench.tcl]

# Piecewise-linear source for one input: bit `bit` of vector k during period k.
proc ::hv::pwl_bits {bit nvec period tr vdd} {
    set pts {}
    set prev -1
    for {set k 0} {$k < $nvec} {incr k} {
        set v [expr {($k >> $bit) & 1}]
        if {$prev == -1} { set pts [list 0 [expr {$v * $vdd}]] } elseif {$v != $prev} {
            set t [expr {$k * $period}]
            lappend pts ${t}n [expr {$prev * $vdd}] [expr {$t + $tr}]n [expr {$v * $vdd}]
        }
        set prev $v
    }
    return "PWL([join $pts])"
}

proc ::hv::sim_fragment {netlist cell truth vdd opts} {
    lassign $truth ins outs rows
    set P [dict get $opts period_ns]; set tr [expr {[dict get $opts slew_ns] / 0.8}]
    set nvec [expr {[llength $rows] / 2}]
    set map [rails_map f f_vdd]
    set text "Vf f_vdd 0 $vdd\n"
    set b 0
    foreach i $ins {
        dict set map $i f_$i
        append text "Vf_$i f_$i 0 [pwl_bits $b $nvec $P $tr $vdd]\n"
        incr b
    }
    foreach o $outs {
        dict set map $o f_$o
        append text "Cf_$o f_$o 0 [dict get $opts load_ff]f\n"
    }
    append text [instance f $netlist $cell $map] \n
    set meas {}; set dc ""; set dcprint {}
    set stop [expr {$nvec * $P}]
    for {set k 0} {$k < $nvec} {incr k} {
        set t [expr {($k + 0.95) * $P}]
        foreach o $outs { lappend meas ".meas tran f_${o}_$k FIND v(f_$o) AT=${t}n" }
        # leakage: a copy held in state k, with its own supply, at its operating point
        set lmap [rails_map fl$k fl${k}_vdd]
        append dc "Vfl$k fl${k}_vdd 0 $vdd\n"
        foreach i $ins {
            dict set lmap $i fl${k}_$i
            append dc "Vfl${k}_$i fl${k}_$i 0 [expr {(($k >> [lsearch $ins $i]) & 1) * $vdd}]\n"
        }
        foreach o $outs { dict set lmap $o fl${k}_$o }
        append dc [instance fl$k $netlist $cell $lmap] \n
        lappend dcprint f_leak_$k i(vfl$k)
    }
    dict create netlist $text meas $meas stop $stop dc $dc dcprint $dcprint
}

# Compare measured settled outputs with the truth table. Returns
# {ok failures leakage_nW} where failures lists "vector k: OUT = v V, want b".
proc ::hv::sim_verdict {res truth vdd swing} {
    lassign $truth ins outs rows
    set bad {}; set leak 0.0; set n 0
    foreach {k want} $rows {
        foreach o $outs {
            set key [string tolower f_${o}_$k]
            if {![dict exists $res $key]} { lappend bad "vector $k: $o not measured"; continue }
            set v [dict get $res $key]
            set w [dict get $want $o]
            set ok [expr {$w eq "1" ? $v >= (1 - $swing) * $vdd : ($w eq "0" ? $v <= $swing * $vdd : 0)}]
            if {!$ok} {
                set bits [join [lmap i $ins {expr {($k >> [lsearch $ins $i]) & 1}}] ""]
                set at [expr {[llength $ins] ? "[join $ins ""]=[string reverse $bits]" : "no input"}]
                lappend bad [format "%s: %s = %.3f V, want %s" $at $o $v $w]
            }
        }
        set key [string tolower f_leak_$k]
        if {[dict exists $res $key]} { set leak [expr {$leak + abs([dict get $res $key])}]; incr n }
    }
    list [expr {[llength $bad] == 0}] $bad [expr {$n ? $leak / $n * $vdd * 1e9 : 0}]
}

# Alone, on the lab's own cell, Verilog model and bench (labs/LAB/bench.tcl):
#   tclsh lib/check/sim.tcl DIR LAB [CORNER]    DIR holds CELL_pex.spice; exit 1 on FAIL
if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} { puts stderr "usage: tclsh lib/check/sim.tcl DIR LAB \[CORNER\]"; exit 2 }
    lassign $argv dir name corner
    if {$corner eq ""} { set corner tt_025C_1v80 }
    if {[catch {
        set lab [::hv::lab $name]
        set cell [dict get $lab cell]
        set opts [dict get $lab bench]
        set dir [file normalize $dir]
        set truth [::hv::truth_table [file join [::hv::cells_dir] $cell $cell.v] $cell $dir]
        set vdd [dict get [::hv::corner $corner] vdd]
        set net $dir/${cell}_pex.spice
        set res [::hv::run_bench $dir sim $corner [list $net] [list [::hv::sim_fragment $net $cell $truth $vdd $opts]]]
        lassign [::hv::sim_verdict $res $truth $vdd [dict get $opts swing]] ok bad leak
    } msg]} { puts stderr "sim: $msg"; exit 2 }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $corner leakage [format %.3f $leak] nW $bad"
    exit [expr {!$ok}]
}
