# Characterization: NLDM Liberty of one cell at one corner from its extracted
# netlist with R and C, in ONE ngspice session (every arc x slew x load point is
# its own instance with its own supply, so the models load once).
#   delays 50%-50%, transitions 20%-80%, input ramps drawn so that their 20-80%
#   time equals the table's input slew; internal power = energy from VDD over the
#   edge minus C_load*VDD^2/2 (the switching share a tool adds back), as the kit does.
# Alone: tclsh lib/check/lib.tcl DIR CELL VERILOG CORNER MAXCAP_PF
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] truth.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::hv {
    variable slews {0.01 0.023 0.053 0.1225 0.2823 0.6507 1.5}   ;# ns, as the kit's hd tables
    variable max_transition 1.5                                   ;# ns, the top slew
}

proc ::hv::geometric {lo hi n} {
    set r [expr {pow($hi / $lo, 1.0 / ($n - 1))}]
    lmap i [lrange {0 1 2 3 4 5 6 7 8 9} 0 $n-1] { format %.5g [expr {$lo * pow($r, $i)}] }
}

# Arcs {in out sense k}: one per input state k (the other inputs' values, in's
# own bit 0) in which in toggles out, each with its own sense. Every such state
# is measured and written as a timing group of its own: a table of one state
# only was up to 5x faster than the others (a mux's S with A0=0, A1=1).
proc ::hv::arcs {truth} {
    lassign $truth ins outs rows
    set arcs {}
    foreach in $ins {
        set b [lsearch $ins $in]
        foreach out $outs {
            foreach {k want} $rows {
                if {($k >> $b) & 1} continue
                set v0 [dict get $want $out]; set v1 [dict get [dict get $rows [expr {$k | (1 << $b)}]] $out]
                if {$v0 eq $v1} continue
                lappend arcs [list $in $out [expr {$v1 eq "1" ? "positive_unate" : "negative_unate"}] $k]
            }
        }
    }
    return $arcs
}

# Input state k as a Liberty condition ("A&!B"), the pin skip left out.
proc ::hv::state_expr {ins k {skip ""}} {
    join [lmap p $ins {expr {$p eq $skip ? [continue] : (($k >> [lsearch $ins $p]) & 1) ? $p : "!$p"}}] &
}

# One circuit per arc and input state: its instance with its own supply, input ramp and load,
# driven by the parameters sl and cl; a .control loop walks the 7 x 7 (slew,
# load) points with alterparam. The arcs are circuits of one session (the
# models load once), each its own transient: in one shared transient every
# instance took every arc's time steps (hu_fa_tg_1: 105 s -> 64 s per corner).
# Leakage: one instance per input state in one more circuit (operating point).
# Returns {arcs leak post}: arcs a list of {netlist points} (points: the
# control text of each point), leak the leakage circuit, post its control text.
proc ::hv::char_deck {netlist cell truth vdd loads {window 1.0}} {
    variable slews
    lassign $truth ins outs rows
    # each edge gets a window long enough for its ramp and the slowest output
    # (the largest load at the weakest corner); the time step follows the window
    set t1 0.1
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set arcs {}
    set a 0
    foreach arc [arcs $truth] {
        lassign $arc in out sense k
        set text ".param sl=0.05 cl=1e-15 w=8\n"
        set b [lsearch $ins $in]
        set up [expr {[dict get [dict get $rows [expr {$k | (1 << $b)}]] $out] eq "1"}]
        set n c$a
        set map [rails_map $n ${n}_vdd]
        append text "V$n ${n}_vdd 0 $vdd\n"
        foreach p $ins {
            dict set map $p ${n}_$p
            if {$p eq $in} {
                append text "V${n}_$p ${n}_$p 0 PWL(0 0 ${t1}n 0 '${t1}n+sl/0.6' $vdd '${t1}n+w*1n' $vdd '${t1}n+w*1n+sl/0.6' 0)\n"
            } else {
                append text "V${n}_$p ${n}_$p 0 [expr {(($k >> [lsearch $ins $p]) & 1) * $vdd}]\n"
            }
        }
        foreach o $outs {
            dict set map $o ${n}_$o
            append text "C${n}_$o ${n}_$o 0 [expr {$o eq $out ? "'cl'" : "0.5f"}]\n"
        }
        append text [instance $n $netlist $cell $map] \n
        set v v(${n}_$out)
        set e1 [expr {$up ? "VAL=$lo RISE=1 TARG $v VAL=$hi RISE=1" : "VAL=$hi FALL=1 TARG $v VAL=$lo FALL=1"}]
        set e2 [expr {$up ? "VAL=$hi FALL=1 TARG $v VAL=$lo FALL=1" : "VAL=$lo RISE=1 TARG $v VAL=$hi RISE=1"}]
        set meas [list \
            "meas tran d1_$n TRIG v(${n}_$in) VAL=$h RISE=1 TARG $v VAL=$h CROSS=1" \
            "meas tran d2_$n TRIG v(${n}_$in) VAL=$h FALL=1 TARG $v VAL=$h CROSS=2" \
            "meas tran s1_$n TRIG $v $e1" \
            "meas tran s2_$n TRIG $v $e2" \
            "meas tran q1_$n INTEG i(v$n) FROM=${t1}n TO=@T2@n" \
            "meas tran q2_$n INTEG i(v$n) FROM=@T2@n TO=@T3@n" \
            "meas tran p1_$n INTEG i(v${n}_$in) FROM=${t1}n TO=@P1@n" \
            "meas tran p2_$n INTEG i(v${n}_$in) FROM=@T2@n TO=@P2@n"]
        set names [lmap m $meas {lindex $m 2}]
        set points {}
        foreach s $slews i {0 1 2 3 4 5 6} {
            foreach c $loads j {0 1 2 3 4 5 6} {
                set r [expr {$s / 0.6}]
                # the top load is chosen per drive (its 20-80% edge near 2 ns at
                # tt): the output's share of the window scales with c / top
                set W [expr {1.0 + 2 * $r + 9.0 * $c / [lindex $loads end] * 1.8 / $vdd * $window}]
                set t2 [expr {$t1 + $W}]; set t3 [expr {$t2 + $W}]
                set pmap [list @T2@ $t2 @T3@ $t3 @P1@ [expr {$t1 + $r + 0.5}] @P2@ [expr {$t2 + $r + 0.5}]]
                set ctl "alterparam sl=${s}e-9\nalterparam cl=${c}e-12\nalterparam w=$W\nreset\n"
                append ctl "tran 1p ${t3}n 0 [format %.4g [expr {min(0.02, $W / 150)}]]n\n"
                foreach m $meas { append ctl "[string map $pmap $m]\n" }
                foreach nm $names { append ctl "echo HU ${nm}_${i}_$j \$&$nm\n" }
                append ctl "destroy all\n"
                lappend points $ctl
            }
        }
        lappend arcs [list $text $points]
        incr a
    }
    # leakage: copies held in each input state, a circuit of the same session
    # that only sees an operating point
    set leak ""
    foreach {k want} $rows {
        set n l$k
        set map [rails_map $n ${n}_vdd]
        append leak "V$n ${n}_vdd 0 $vdd\n"
        foreach p $ins { dict set map $p ${n}_$p; append leak "V${n}_$p ${n}_$p 0 [expr {(($k >> [lsearch $ins $p]) & 1) * $vdd}]\n" }
        foreach o $outs { dict set map $o ${n}_$o }
        append leak [instance $n $netlist $cell $map] \n
    }
    set post "op\n"
    foreach {k want} $rows { append post "echo HU lk_l$k \$&i(vl$k)\n" }
    list $arcs $leak $post
}

# The session: the first arc is its deck, the other arcs and the leakage
# circuit are sourced in turn.
proc ::hv::char_session {dir tag corner net arcs leak post} {
    set ctl "set noaskquit\n"; set more {}
    set i 0
    foreach arc $arcs {
        lassign $arc text points
        if {$i > 0} { lappend more $text; append ctl "source @C$i@\n" }
        append ctl [join $points ""]
        incr i
    }
    append ctl "source @LEAK@\n$post"
    set first [expr {[llength $arcs] ? [lindex $arcs 0 0] : $leak}]
    run_control $dir $tag $corner [list $net] $first $ctl $leak $more
}

# Sum of products of an output, from the truth table, in Liberty syntax.
proc ::hv::lib_function {truth out} {
    lassign $truth ins outs rows
    set terms {}
    foreach {k want} $rows {
        if {[dict get $want $out] ne "1"} continue
        lappend terms "([join [lmap p $ins {expr {(($k >> [lsearch $ins $p]) & 1) ? $p : "!$p"}}] &])"
    }
    if {![llength $terms]} { return "0" }
    if {[llength $terms] == [llength $rows] / 2} { return "1" }
    join $terms " | "
}

proc ::hv::lib_values {res key a vdd scale {offset {}}} {
    set rows {}
    foreach i {0 1 2 3 4 5 6} {
        set row {}
        foreach j {0 1 2 3 4 5 6} {
            set m [string tolower ${key}_c${a}_${i}_$j]
            if {![dict exists $res $m]} { fail "characterization lost $m: the arc did not switch in its window" }
            set v [expr {[dict get $res $m] * $scale}]
            if {$offset ne ""} { set v [expr {$v - [lindex $offset $j]}] }
            lappend row [format %.6g $v]
        }
        lappend rows "\"[join $row {, }]\""
    }
    return "values([join $rows ", \\\n                        "]);"
}

# max_capacitance of an output: the load at which its slowest edge (any arc and
# input state, driven by the sharpest input slew, so the figure is the cell's own drive)
# reaches max_transition, by linear interpolation in the
# table. An output with no arc (tie), or whose edges stay faster at an extra
# corner, keeps the table's top load.
proc ::hv::measured_max_cap {res arcs out loads maxtr corner} {
    set cap ""; set slowest 0.0
    set a 0
    foreach arc $arcs {
        if {[lindex $arc 1] eq $out} {
            foreach key {s1 s2} {
                set prev_t 0.0; set prev_c 0.0
                foreach c $loads j {0 1 2 3 4 5 6} {
                    set t [expr {[dict get $res [string tolower ${key}_c${a}_0_$j]] * 1e9}]
                    if {$t >= $maxtr} {
                        set x [expr {$j == 0 ? $c : $prev_c + ($maxtr - $prev_t) / ($t - $prev_t) * ($c - $prev_c)}]
                        set cap [expr {$cap eq "" ? $x : min($cap, $x)}]
                        break
                    }
                    set prev_t $t; set prev_c $c
                }
                set slowest [expr {max($slowest, $t)}]
            }
        }
        incr a
    }
    if {$cap ne "" || ![llength [lsearch -all -index 1 $arcs $out]]} {
        return [expr {$cap eq "" ? [lindex $loads end] : $cap}]
    }
    # the index is chosen so the graded corners cross inside the table; a
    # faster extra corner keeps the table's top (no extrapolation)
    if {![dict exists $::T::corners $corner]} { return [lindex $loads end] }
    fail "$out reaches only [format %.2f $slowest] ns at the top load [lindex $loads end] pF: raise top_load_pf in cells/CELL/cell.tcl so max_capacitance is inside the table"
}

# A characterization keyed on its inputs: FILE already written for the same KEY is
# returned with the wall time it took then (make ref's, reused by make test's views
# job); otherwise CMD writes it: {file wall}. Logic cells here, clocked cells in seqlib.tcl.
proc ::hv::keyed_char {file key cmd} {
    if {[file exists $file] && [file exists $file.key] && [lindex [slurp $file.key] 0] eq $key} {
        return [list $file [lindex [slurp $file.key] 1]]
    }
    file delete $file.key
    set res [uplevel 1 $cmd]
    spit $file.key [list $key [lindex $res 1]]
    return $res
}

# A logic cell's inputs: the extracted netlist, the layout for the area, the Verilog,
# the corner, the load index, the models, this file and the benches it uses.
proc ::hv::characterize {dir cell vfile corner maxcap} {
    variable slews
    set here [file join $::hv::root lib check]
    set key [hash [list $cell [corner $corner] $maxcap $slews [files_key [list $dir/${cell}_pex.spice $dir/$cell.mag $vfile \
        $here/lib.tcl $here/bench.tcl $here/truth.tcl [pdk]/libs.tech/combined/sky130.lib.spice [pdk]/libs.tech/combined/continuous/models_fet.spice]]]]
    keyed_char $dir/${cell}__$corner.lib $key [list ::hv::characterize_run $dir $cell $vfile $corner $maxcap]
}

proc ::hv::characterize_run {dir cell vfile corner maxcap} {
    variable slews
    set truth [truth_table $vfile $cell $dir]
    lassign $truth ins outs rows
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set loads [geometric 0.0005 $maxcap 7]
    set net $dir/${cell}_pex.spice
    lassign [char_deck $net $cell $truth $vdd $loads [corner_window $corner]] arcs leak post
    set res [char_session $dir char_$cell $corner $net $arcs $leak $post]
    set idx1 "index_1(\"[join $slews {, }]\");"
    set idx2 "index_2(\"[join $loads {, }]\");"
    set half [lmap l $loads {expr {0.5 * $l * $vdd * $vdd}}]
    set L "library (\"${cell}__$corner\") {\n"
    append L "    /* generated by lib/check/lib.tcl from the extracted netlist with R and C; one ngspice session */\n"
    append L "    delay_model : table_lookup;\n    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append L "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n    capacitive_load_unit (1, pf);\n"
    foreach e {input_threshold_pct output_threshold_pct} { foreach d {rise fall} { append L "    ${e}_$d : 50;\n" } }
    foreach d {rise fall} { append L "    slew_lower_threshold_pct_$d : 20;\n    slew_upper_threshold_pct_$d : 80;\n" }
    append L "    slew_derate_from_library : 1;\n    nom_process : 1;\n    nom_voltage : $vdd;\n    nom_temperature : [dict get $c temp];\n"
    append L "    operating_conditions (\"$corner\") {\n        process : 1;\n        voltage : $vdd;\n        temperature : [dict get $c temp];\n    }\n"
    append L "    default_operating_conditions : \"$corner\";\n"
    append L "    lu_table_template (\"del_7x7\") {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append L "    power_lut_template (\"pwr_7x7\") {\n        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append L "    cell (\"$cell\") {\n        area : [format %.4f [cell_area $dir/$cell.mag]];\n"
    set leaks {}
    foreach {k want} $rows {
        set lk [expr {abs([dict get $res lk_l$k]) * $vdd * 1e9}]
        lappend leaks $lk
        append L "        leakage_power () {\n            value : [format %.6g $lk];\n            when : \"[state_expr $ins $k]\";\n        }\n"
    }
    append L "        cell_leakage_power : [format %.6g [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}]];\n"
    foreach {pg type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append L "        pg_pin (\"$pg\") {\n            pg_type : $type;\n            voltage_name : \"$pg\";\n        }\n"
    }
    set arcs [arcs $truth]
    foreach p $ins {
        set a [lsearch -index 0 $arcs $p]
        if {$a < 0} { set cr 0; set cf 0 } else {
            set cr [expr {abs([dict get $res p1_c${a}_2_0]) / $vdd * 1e12}]
            set cf [expr {abs([dict get $res p2_c${a}_2_0]) / $vdd * 1e12}]
        }
        append L "        pin (\"$p\") {\n            direction : input;\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append L "            capacitance : [format %.6g [expr {($cr + $cf) / 2}]];\n            rise_capacitance : [format %.6g $cr];\n            fall_capacitance : [format %.6g $cf];\n            max_transition : $::hv::max_transition;\n        }\n"
    }
    foreach o $outs {
        append L "        pin (\"$o\") {\n            direction : output;\n            function : \"[lib_function $truth $o]\";\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n            max_capacitance : [format %.5g [measured_max_cap $res $arcs $o $loads $::hv::max_transition $corner]];\n"
        set a 0
        foreach arc $arcs {
            lassign $arc in out sense k
            if {$out eq $o} {
                set b [lsearch $ins $in]
                set up [expr {[dict get [dict get $rows [expr {$k | (1 << $b)}]] $out] eq "1"}]
                # measurement 1 follows the input's rise, 2 its fall
                lassign [expr {$up ? {1 2} : {2 1}}] r f
                # an arc with several input states: one group per state, when naming it
                set when ""
                if {[llength [lsearch -all -index 0 [lsearch -all -inline -index 1 $arcs $out] $in]] > 1} {
                    set when "                when : \"[state_expr $ins $k $in]\";\n"
                }
                append L "            timing () {\n                related_pin : \"$in\";\n                timing_sense : $sense;\n$when"
                foreach {grp key} [list cell_rise d$r rise_transition s$r cell_fall d$f fall_transition s$f] {
                    append L "                $grp (\"del_7x7\") {\n                    $idx1\n                    $idx2\n                    [lib_values $res $key $a $vdd 1e9]\n                }\n"
                }
                append L "            }\n            internal_power () {\n                related_pin : \"$in\";\n$when"
                foreach {grp key} [list rise_power q$r fall_power q$f] {
                    append L "                $grp (\"pwr_7x7\") {\n                    $idx1\n                    $idx2\n                    [lib_values $res $key $a $vdd [expr {-$vdd * 1e12}] $half]\n                }\n"
                }
                append L "            }\n"
            }
            incr a
        }
        append L "        }\n"
    }
    append L "    }\n}\n"
    set file $dir/${cell}__$corner.lib
    spit $file $L
    list $file [dict get $res _wall_s]
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell vfile corner maxcap
    lassign [::hv::characterize [file normalize $dir] $cell [file normalize $vfile] $corner $maxcap] file wall
    puts "$file ([format %.1f $wall] s in ngspice)"
}
