# Check: a logic cell's committed Liberty, every entry other than delay and
# transition, against an ngspice run of its own on the cell's R+C extraction
# (build/cells/CELL/CELL_pex.spice). Nothing of the characterization
# (lib/check/lib.tcl: its decks, windows, measures, max_capacitance search) is
# used: the Liberty is read with lib/check/specify.tcl's reader, the input states
# come from the cell's Verilog in Icarus (lib/check/libstates.tcl), and bench.tcl
# only includes the models, writes the instance line and runs the one ngspice
# session. The models are the kit's own text (bench.tcl copies the corner's
# section of combined/sky130.lib.spice and the fets' subcircuits verbatim); make
# test's lib-entries-case job holds this deck to the case's figures, simulated by
# the filer with the kit's library. The corner is the file's own name
# (tt_025C_1v80: section tt, 25 C, 1.80 V), which must agree with the Liberty's
# nom_voltage and nom_temperature and with tech/corners.tcl.
#
# One circuit per Liberty file: one instance, its inputs and loads set by
# alterparam; a run is one input's rise, then its fall (ramps whose 20-80% is the
# slew), the other inputs held, in every input state in which the input switches
# an output (the Verilog truth table). Judged per entry type:
#   internal_power  at the table points (3rd slew, 1st load) of every arc and input
#                   state and (5th slew, 6th load) of every arc's first state:
#                   rise_power + fall_power + C x VDD^2 against the energy VPWR
#                   delivers over the run (one rise and one fall of the output; other
#                   outputs at the table's first load): within 5% (the case's), or
#                   0.2 fJ where VPWR delivers almost nothing (a TG's data path, its
#                   input drives the output: hu_mux2_tg_1 A0->X -0.005 fJ per cycle;
#                   committed against simulated there: within 0.015 fJ)
#   pin capacitance the charge into the pin over its rising (falling) edge at
#                   0.053 ns, the outputs at the table's first load, / VDD:
#                   rise_capacitance and fall_capacitance each within 10% (the case's)
#                   of one of the states in which the pin switches an output (a TG
#                   pin's charge depends on the state: hu_xor3_tg_1 B 4.0-15.6 fF)
#   max_capacitance every arc and input state of the output at the table's smallest
#                   slew with max_capacitance as load: the slowest 20-80% output
#                   edge is 1.5 ns within 3% (the case's); an output whose edges stay
#                   faster at the table's top load may have that load, where its
#                   slowest edge must not pass 1.545 ns
#   leakage         an operating point per input state: each leakage_power value
#                   (the mean over the states its when holds in) and
#                   cell_leakage_power (the mean over all states) against VDD x the
#                   VPWR current, within 10%: committed against simulated, every
#                   state of the 74 files within 3.4% (hu_o22ai_1 tt, 1.9e-4 nW:
#                   0.1 pA, under ngspice's abstol of 1 pA), and a factor of 2 is 100%
# Alone: tclsh lib/check/libentries.tcl LIBERTY ...   (exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. hulvet base.tcl] }
source [file join $::hv::root lib check bench.tcl]
source [file join $::hv::root lib check ext.tcl]
source [file join $::hv::root lib check libstates.tcl]

namespace eval ::le {
    # the request's limit on every edge (README: max_transition), not read from the file
    variable max_transition 1.5
    variable tol {power 0.05 power_fj 0.2 pin 0.10 maxcap 0.03 leak 0.10}
    # internal power: {slew index, load index, largest time step ns, which states}
    # of the tables: every arc's every state at the first point, its first state at
    # the second. The time step: the energy of hu_nand2_1 B->Y at (0.053 ns, 0.5 fF)
    # is 9.415 fJ at 0.02 ns, 9.698 at 0.005, 9.723 at 0.001; at (0.2823 ns, 58 fF)
    # 196.567 at 0.02, 196.596 at 0.001 (hu_fa_tg_1 CIN->SUM: 9.286 and 9.373 fJ
    # against 9.299 and 9.336 at 0.001)
    variable power_points {{2 0 0.005 every} {4 5 0.02 first}}
    variable pin_slew 0.053
    # each edge's window after its ramp, ns: 2 + 9 x the output's load / its
    # max_capacitance in an energy and charge run (at max_capacitance the edge is
    # 1.5 ns 20-80%, tau about 1.1 ns: 11 ns is 10 tau; each such run checks that
    # its outputs settled within 0.5% of the rail), 2 + 5 x in a max_capacitance
    # run, which needs only the edges (hu_fa_tg_1's slowest edges the same to 1e-5
    # ns with 7 and 11 ns, in about 3/4 of the time)
    variable settle {base 2.0 energy 9.0 edge 5.0}
    # the largest time step of the max_capacitance runs, ns (hu_fa_tg_1's slowest
    # edges at 0.02 and 0.05 ns steps: 0.0005 ns apart)
    variable step_edge 0.05
    variable t0 0.1
    # where the decks and the Verilog test benches are written: a job that runs at
    # the same time as another on the same cell (make test) names its own
    variable work [::hv::build_dir libentries]
}

# ---- the Liberty, read with ::lc ---------------------------------------------------
# A dict: cell corner vdd temp ins (pin -> {cap rise fall}) outs (pin -> max_capacitance)
# power (list of {out rel when rise_table fall_table}) leak (list of {when value})
# cell_leak idx1 idx2 (the first table's index) slew0 (per output: smallest slew)
proc ::le::read {file} {
    set lib [lindex [::lc::groups [::lc::parse [::hv::slurp $file]] library] 0]
    if {$lib eq ""} { ::hv::fail "[file tail $file] holds no library group" }
    set lb [lindex $lib 3]
    foreach {a want} {time_unit 1ns leakage_power_unit 1nW voltage_unit 1V} {
        if {[::lc::attr $lb $a] ne $want} { ::hv::fail "[file tail $file]: $a [::lc::attr $lb $a], this check reads $want" }
    }
    if {[::lc::numbers $lb capacitive_load_unit] ne {1 pf}} { ::hv::fail "[file tail $file]: capacitive_load_unit is not (1, pf)" }
    set cg [lindex [::lc::groups $lb cell] 0]
    set cb [lindex $cg 3]
    set d [dict create cell [lindex $cg 2 0] vdd [::lc::attr $lb nom_voltage] temp [::lc::attr $lb nom_temperature] \
        ins {} outs {} power {} leak {} cell_leak [::lc::attr $cb cell_leakage_power] idx1 {} idx2 {}]
    if {![regexp {__(([a-z]+)_(n?)(\d+)C_(\d+)v(\d+))\.lib$} $file -> corner proc neg t v1 v2]} {
        ::hv::fail "[file tail $file]: no corner in the file name (CELL__tt_025C_1v80.lib)"
    }
    dict set d corner $corner
    dict set d named [list $proc [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}] [expr {[scan $v1 %d] + [scan $v2 %d] / 100.0}]]
    foreach p [::lc::groups $cb pin] {
        set pb [lindex $p 3]; set name [lindex $p 2 0]
        switch [::lc::attr $pb direction] {
            input { dict set d ins $name [lmap a {capacitance rise_capacitance fall_capacitance} { ::lc::attr $pb $a }] }
            output {
                dict set d outs $name [::lc::attr $pb max_capacitance]
                foreach g [::lc::groups $pb timing] {
                    set t [::lc::table [lindex $g 3] rise_transition]
                    if {$t eq ""} continue
                    if {[dict get $d idx1] eq ""} {
                        dict set d idx1 [lindex [::lc::numbers [lindex $t 3] index_1] 0]
                        dict set d idx2 [lindex [::lc::numbers [lindex $t 3] index_2] 0]
                    }
                    dict set d slew0 $name [lindex [::lc::numbers [lindex $t 3] index_1] 0 0]
                    dict set d top $name [lindex [::lc::numbers [lindex $t 3] index_2] 0 end]
                }
                foreach g [::lc::groups $pb internal_power] {
                    set b [lindex $g 3]
                    dict lappend d power [list $name [::lc::attr $b related_pin] [::lc::attr $b when] \
                        [::lc::table $b rise_power] [::lc::table $b fall_power]]
                }
            }
        }
    }
    foreach g [::lc::groups $cb leakage_power] {
        dict lappend d leak [list [::lc::attr [lindex $g 3] when] [::lc::attr [lindex $g 3] value]]
    }
    return $d
}

# ---- what to simulate --------------------------------------------------------------
# The cell's arcs from its Verilog: {ins outs rows groups}, rows its truth table,
# groups a list of {in out k} (k the input vector with in's bit 0, in which in
# switches out).
proc ::le::arcs {cell dir} {
    variable known
    if {[info exists known($cell)]} { return $known($cell) }
    set v [file join [::hv::cells_dir] $cell $cell.v]
    lassign [::ls::states $v $cell $dir] ins st
    lassign [::hv::truth_table $v $cell $dir] - outs rows
    set groups {}
    dict for {io ks} $st { foreach {k -} $ks { lappend groups [list {*}$io $k] } }
    set known($cell) [list $ins $outs $rows $groups]
}

# A run: {in k slew loads step kind}, loads one per output (in the outputs' order),
# pF; step the largest time step, ns; kind energy or edge (its window).
proc ::le::run_key {in k slew loads step kind} { list $in $k [format %.6g $slew] [lmap l $loads {format %.6g $l}] $step $kind }

# The runs a Liberty asks for: {power {group point key ...} maxcap {out {key ...}} runs}
proc ::le::plan {info arcs} {
    variable power_points; variable pin_slew; variable step_edge
    lassign $arcs ins outs rows groups
    set idx1 [dict get $info idx1]; set idx2 [dict get $info idx2]
    set runs {}; set power {}; set maxcap {}; set pin {}
    set small [lindex $idx2 0]
    foreach g $groups {
        lassign $g in out k
        set loads [lmap o $outs {expr {$small}}]
        set oi [lsearch $outs $out]
        foreach pt $power_points {
            lassign $pt i j step which
            if {$which eq "first" && [lindex [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $groups $out] $in] 0] ne $g} continue
            if {$i >= [llength $idx1] || $j >= [llength $idx2]} { ::hv::fail "the tables have no point $pt (index_1 $idx1, index_2 $idx2)" }
            set key [run_key $in $k [lindex $idx1 $i] [lreplace $loads $oi $oi [lindex $idx2 $j]] $step energy]
            lappend power [list $g [list [lindex $idx1 $i] [lindex $idx2 $j]] $key]
            lappend runs $key
        }
        lappend pin [list $in $k [run_key $in $k $pin_slew $loads [lindex $power_points 0 2] energy]]
        lappend runs [lindex $pin end end]
        set mc [dict get [dict get $info outs] $out]
        if {![string is double -strict $mc]} { ::hv::fail "output $out has no max_capacitance" }
        if {![dict exists $info slew0 $out]} { ::hv::fail "output $out has no timing group with a rise_transition table, yet $in switches it" }
        set key [run_key $in $k [dict get $info slew0 $out] [lreplace $loads $oi $oi $mc] $step_edge edge]
        dict lappend maxcap $out $key
        lappend runs $key
    }
    dict create power $power maxcap $maxcap pin [lsort -unique $pin] runs [lsort -unique $runs]
}

# ---- the deck ------------------------------------------------------------------------
# One circuit: the instance, a source per input (a PWL whose levels and times are
# parameters: held where lo = hi), a load per output.
proc ::le::circuit {net cell ins outs vdd} {
    variable t0
    set map [::hv::rails_map le le_vdd]
    set text "Vle_vdd le_vdd 0 $vdd\n.param le_r=1e-11 le_h=1e-8"
    foreach p $ins { append text " le_lo_$p=0 le_hi_$p=0" }
    foreach o $outs { append text " le_c_$o=1e-15" }
    append text \n
    foreach p $ins {
        dict set map $p le_$p
        append text "Vle_$p le_$p 0 PWL(0 'le_lo_$p' ${t0}n 'le_lo_$p' '${t0}n+le_r' 'le_hi_$p' '${t0}n+le_h' 'le_hi_$p' '${t0}n+le_h+le_r' 'le_lo_$p')\n"
    }
    foreach o $outs { dict set map $o le_$o; append text "Cle_$o le_$o 0 'le_c_$o'\n" }
    append text [::hv::instance le $net $cell $map] \n
}

# The control text of run n: the input rises, then falls; the energy from VPWR,
# the charge into the input over each edge, each output's 20-80% edges and its
# value at the end of each half.
proc ::le::run_control {n key ins outs vdd caps} {
    variable settle; variable t0
    lassign $key in k slew loads tmax kind
    set r [expr {$slew / 0.6}]
    set share [tcl::mathfunc::max {*}[lmap l $loads c $caps {expr {$l / $c}}]]
    set h [expr {$r + [dict get $settle base] + [dict get $settle $kind] * $share}]
    set mid [expr {$t0 + $h}]; set stop [expr {$t0 + 2 * $h}]
    set ctl "alterparam le_r=${r}e-9\nalterparam le_h=${h}e-9\n"
    foreach p $ins {
        set v [expr {(($k >> [lsearch $ins $p]) & 1) * $vdd}]
        append ctl "alterparam le_lo_$p=$v\nalterparam le_hi_$p=[expr {$p eq $in ? $vdd : $v}]\n"
    }
    foreach o $outs l $loads { append ctl "alterparam le_c_$o=${l}e-12\n" }
    append ctl "reset\ntran 1p ${stop}n 0 ${tmax}n\n"
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set m [list "e_$n INTEG i(vle_vdd) FROM=0 TO=${stop}n" \
        "qr_$n INTEG i(vle_$in) FROM=${t0}n TO=${mid}n" "qf_$n INTEG i(vle_$in) FROM=${mid}n TO=${stop}n"]
    foreach o $outs {
        lappend m "tr_${n}_$o TRIG v(le_$o) VAL=$lo RISE=1 TARG v(le_$o) VAL=$hi RISE=1" \
            "tf_${n}_$o TRIG v(le_$o) VAL=$hi FALL=1 TARG v(le_$o) VAL=$lo FALL=1" \
            "va_${n}_$o FIND v(le_$o) AT=${mid}n" "vb_${n}_$o FIND v(le_$o) AT=[expr {$stop - 0.01}]n"
    }
    foreach x $m { append ctl "meas tran $x\n" }
    foreach x $m { append ctl "echo HU [lindex $x 0] \$&[lindex $x 0]\n" }
    append ctl "destroy all\n"
}

# Leakage: an operating point per input state, the inputs held.
proc ::le::leak_control {ins vdd} {
    set ctl ""
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        foreach p $ins {
            set v [expr {(($k >> [lsearch $ins $p]) & 1) * $vdd}]
            append ctl "alterparam le_lo_$p=$v\nalterparam le_hi_$p=$v\n"
        }
        append ctl "reset\nop\necho HU lk_$k \$&i(vle_vdd)\ndestroy all\n"
    }
    return $ctl
}

# One ngspice session for a Liberty file: the runs (keys) and, with leak, the
# operating points. Returns {results leak wall}: results key -> measures (names
# without the run number), leak k -> nW.
proc ::le::simulate {info arcs keys leak} {
    lassign $arcs ins outs
    set cell [dict get $info cell]; set corner [dict get $info corner]; set vdd [dict get $info vdd]
    set rd [::hv::ensure_ref $cell]
    ::hv::check_ext $rd $cell
    set net $rd/${cell}_pex.spice
    set dir [file join $::le::work $cell]
    file mkdir $dir
    set ctl "set noaskquit\n"
    set n 0
    set caps [lmap o $outs {expr {[string is double -strict [dict get $info outs $o]] ? [dict get $info outs $o] : [lindex [dict get $info idx2] end]}}]
    foreach key $keys { append ctl [run_control [incr n] $key $ins $outs $vdd $caps] }
    if {$leak} { append ctl [leak_control $ins $vdd] }
    set res [::hv::run_control $dir le_$cell $corner [list $net] [circuit $net $cell $ins $outs $vdd] $ctl]
    set byrun [dict create]
    dict for {name v} $res {
        if {[regexp {^([a-z]+)_(\d+)(_.*)?$} $name -> what n o] && $what ne "lk"} { dict set byrun $n $what$o $v }
    }
    set out [dict create]
    set n 0
    foreach key $keys { dict set out $key [::hv::getdef $byrun [incr n] {}] }
    set lk [dict create]
    if {$leak} {
        for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
            if {![dict exists $res lk_$k]} { ::hv::fail "$cell $corner: no operating point in input state $k" }
            dict set lk $k [expr {abs([dict get $res lk_$k]) * $vdd * 1e9}]
        }
    }
    list $out $lk [dict get $res _wall_s]
}

# ---- judging ---------------------------------------------------------------------------
# The other inputs' values of state k (in left out), as ::ls::holds reads them.
proc ::le::values {ins k in} {
    set v [dict create]
    foreach p $ins { if {$p ne $in} { dict set v $p [expr {($k >> [lsearch $ins $p]) & 1}] } }
    return $v
}
proc ::le::state_text {ins k in} { join [lmap {p v} [values $ins $k $in] {string cat $p = $v}] , }

# A measure of a run, or a fail naming what did not happen.
proc ::le::got {res key what} {
    set m [dict get $res $key]
    if {![dict exists $m $what]} {
        lassign $key in k slew loads
        ::hv::fail "$what not measured in the run of $in (state $k, slew $slew ns, loads $loads pF): the output did not switch"
    }
    dict get $m $what
}

# The internal_power groups of out related to in whose when holds for the other
# inputs' values; a group's energy per cycle (fJ): rise_power + fall_power + C VDD^2.
proc ::le::power_groups {info in out values} {
    lmap x [dict get $info power] { expr {[lindex $x 0] eq $out && [lindex $x 1] eq $in && [::ls::holds [lindex $x 2] $values] ? $x : [continue]} }
}
proc ::le::lib_energy {group slew load vdd} {
    lassign $group - - - rt ft
    expr {1e3 * ([::lc::at $rt $slew $load] + [::lc::at $ft $slew $load] + $load * $vdd * $vdd)}
}
# A run's energy from VPWR (fJ) and the charge into its input over each edge / VDD (fF)
proc ::le::sim_energy {res key vdd} { expr {-$vdd * [got $res $key e] * 1e15} }
proc ::le::sim_pin {res key vdd} { lmap q {qr qf} { expr {abs([got $res $key $q]) / $vdd * 1e15} } }

# Problems of a Liberty file's entries against the runs: {lines problems}
proc ::le::judge {info arcs plan res leak} {
    variable tol; variable max_transition
    lassign $arcs ins outs rows groups
    set vdd [dict get $info vdd]
    set name "[dict get $info cell] [dict get $info corner]"
    set lines {}; set bad {}
    # the corner: the file's name, the Liberty's conditions and tech/corners.tcl agree
    lassign [dict get $info named] sec temp v
    set c [::hv::corner [dict get $info corner]]
    if {[dict get $c lib] ne $sec || [dict get $c temp] != $temp || abs([dict get $c vdd] - $v) > 1e-9
        || abs($vdd - $v) > 1e-9 || [dict get $info temp] != $temp} {
        lappend bad "$name: the file's name says section $sec, $temp C, $v V; the Liberty says [dict get $info temp] C, $vdd V; tech/corners.tcl says $c"
    }
    # every energy and charge run settled at its rails (a max_capacitance run only
    # needs its edges' 20% and 80% points)
    foreach key [lsort -unique [concat [lmap p [dict get $plan power] {lindex $p 2}] [lmap p [dict get $plan pin] {lindex $p 2}]]] {
        lassign $key in k slew loads
        set b [lsearch $ins $in]
        foreach o $outs {
            set want [list [dict get [dict get $rows [expr {$k | (1 << $b)}]] $o] [dict get [dict get $rows $k] $o]]
            foreach w {va vb} x $want {
                set y [got $res $key ${w}_[string tolower $o]]
                if {abs($y - $x * $vdd) > 0.005 * $vdd} { lappend bad "$name: $in in state $k ($slew ns, $loads pF): $o [format %.3f $y] V at the end of a half, not settled at [expr {$x * $vdd}] V" }
            }
        }
    }
    # internal power
    set worst {0 ""}
    foreach p [dict get $plan power] {
        lassign $p g pt key
        lassign $g in out k
        lassign $pt slew load
        set at "$in->$out [state_text $ins $k $in] at ($slew ns, $load pF)"
        set ipg [power_groups $info $in $out [values $ins $k $in]]
        if {[llength $ipg] != 1} { lappend bad "$name $at: [llength $ipg] internal_power groups hold (one is needed)"; continue }
        if {"" in [lrange [lindex $ipg 0] 3 4]} { lappend bad "$name $at: the internal_power group has no rise_power or fall_power"; continue }
        set lib_fj [lib_energy [lindex $ipg 0] $slew $load $vdd]
        set sim_fj [sim_energy $res $key $vdd]
        set off [expr {abs($lib_fj - $sim_fj)}]
        set allowed [expr {max([dict get $tol power] * abs($sim_fj), [dict get $tol power_fj])}]
        if {$off / $allowed > [lindex $worst 0]} { set worst [list [expr {$off / $allowed}] [format "%s: Liberty %.3f fJ per cycle, simulated %.3f" $at $lib_fj $sim_fj]] }
        if {$off > $allowed} { lappend bad [format "%s %s: internal power per cycle (rise_power + fall_power + C VDD^2) %.3f fJ, VPWR delivers %.3f fJ (more than 5%% or 0.2 fJ apart)" $name $at $lib_fj $sim_fj] }
    }
    lappend lines "internal power: [llength [dict get $plan power]] points, nearest the limit [format %.2f [lindex $worst 0]] x its tolerance ([lindex $worst 1])"
    # pin capacitance
    set per [dict create]
    foreach p [dict get $plan pin] {
        lassign $p in k key
        dict lappend per $in [list $k {*}[sim_pin $res $key $vdd]]
    }
    foreach in $ins {
        if {![dict exists [dict get $info ins] $in]} { lappend bad "$name: no pin $in"; continue }
        lassign [dict get $info ins $in] cap rise fall
        if {![dict exists $per $in]} { lappend lines "pin $in: switches no output, not measured"; continue }
        set ms [dict get $per $in]
        foreach what {rise fall} col {1 2} lib [list $rise $fall] {
            set vals [lmap m $ms {lindex $m $col}]
            if {![string is double -strict $lib]} { lappend bad "$name pin $in: no ${what}_capacitance"; continue }
            set near [lindex $vals 0]
            foreach x $vals { if {abs($x - $lib * 1e3) < abs($near - $lib * 1e3)} { set near $x } }
            set states [join [lmap m $ms x $vals {format "%.3f (%s)" $x [state_text $ins [lindex $m 0] $in]}] ", "]
            lappend lines [format "pin %s %s_capacitance: Liberty %.4f fF; its states %s fF" $in $what [expr {$lib * 1e3}] $states]
            if {abs($lib * 1e3 - $near) > [dict get $tol pin] * $near} {
                lappend bad [format "%s pin %s: %s_capacitance %.4f fF, the charge over its edge / VDD in the states that switch an output: %s fF (none within 10%%)" $name $in $what [expr {$lib * 1e3}] $states]
            }
        }
        if {[string is double -strict $cap] && [string is double -strict $rise] && [string is double -strict $fall]
            && abs($cap - ($rise + $fall) / 2) > 1e-6} {
            lappend bad "$name pin $in: capacitance $cap is not the mean of rise $rise and fall $fall"
        }
    }
    # max_capacitance
    dict for {out mc} [dict get $info outs] {
        if {![dict exists [dict get $plan maxcap] $out]} { lappend lines "$out: no arc, max_capacitance $mc not measured"; continue }
        lassign [slowest $ins $plan $res $out] slowest which
        set top [dict get $info top $out]
        set at_top [expr {abs($mc - $top) <= 1e-4 * $top}]
        lappend lines [format "%s max_capacitance %.5g pF: slowest edge %.4f ns (%s)%s" $out $mc $slowest $which [expr {$at_top ? ", the table's top load" : ""}]]
        set lim [expr {[dict get $tol maxcap] * $max_transition}]
        if {$slowest > $max_transition + $lim || (!$at_top && $slowest < $max_transition - $lim)} {
            lappend bad [format "%s %s: at max_capacitance %.5g pF the slowest edge is %.4f ns (%s), not %.1f ns within 3%%" $name $out $mc $slowest $which $max_transition]
        }
    }
    # leakage
    set n [expr {1 << [llength $ins]}]
    foreach l [dict get $info leak] {
        lassign $l when value
        set ks {}
        for {set k 0} {$k < $n} {incr k} { if {[::ls::holds $when [values $ins $k ""]]} { lappend ks $k } }
        if {![llength $ks]} { lappend bad "$name: leakage_power when \"$when\" holds in no input state"; continue }
        set m [expr {[tcl::mathop::+ {*}[lmap k $ks {dict get $leak $k}]] / [llength $ks]}]
        if {abs($value - $m) > [dict get $tol leak] * $m} {
            lappend bad [format "%s: leakage_power when \"%s\" %.6g nW, the operating point gives %.6g nW" $name $when $value $m]
        }
    }
    if {[llength [dict get $info leak]] != $n} { lappend bad "$name: [llength [dict get $info leak]] leakage_power groups for $n input states" }
    set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / $n}]
    set cl [dict get $info cell_leak]
    if {![string is double -strict $cl] || abs($cl - $mean) > [dict get $tol leak] * $mean} {
        lappend bad [format "%s: cell_leakage_power %s nW, the mean of the states' operating points %.6g nW" $name $cl $mean]
    }
    lappend lines [format "leakage: %d states, %.6g to %.6g nW, cell_leakage_power %s" $n [tcl::mathfunc::min {*}[dict values $leak]] [tcl::mathfunc::max {*}[dict values $leak]] $cl]
    list $lines $bad
}

# The slowest 20-80% edge (ns) of output out over its max_capacitance runs: {ns which}
proc ::le::slowest {ins plan res out} {
    set slowest 0.0; set which ""
    foreach key [dict get [dict get $plan maxcap] $out] {
        foreach e {tr tf} {
            set t [expr {[got $res $key ${e}_[string tolower $out]] * 1e9}]
            if {$t > $slowest} { set slowest $t; set which [join [concat [lindex $key 0] [state_text $ins [lindex $key 1] [lindex $key 0]] [expr {$e eq "tr" ? "rise" : "fall"}]]] }
        }
    }
    list $slowest $which
}

# The run of one more point: in switching out with the other inputs as given
# (a dict pin -> 0/1), at slew (ns) and load (pF) on out, the other outputs at
# the table's first load.
proc ::le::point_key {info arcs in out others slew load} {
    variable power_points
    lassign $arcs ins outs
    set k 0
    dict for {p v} $others { if {$v} { set k [expr {$k | (1 << [lsearch $ins $p])}] } }
    set loads [lmap o $outs {expr {$o eq $out ? $load : [lindex [dict get $info idx2] 0]}}]
    run_key $in $k $slew $loads [lindex $power_points 0 2] energy
}

# A Liberty file's runs, simulated where CACHE (a variable: a dict {cell corner} ->
# runs and leakage) does not hold them yet: a damaged copy of a file costs only the
# runs its own numbers ask for (its max_capacitance). extra: more run keys; what:
# all (the plan's runs, extra and leakage), extra (those alone) or maxcap (the
# plan's max_capacitance runs alone). Returns {info arcs plan runs leak wall}.
proc ::le::measure {file cachevar {extra {}} {what all}} {
    upvar $cachevar cache
    set info [read $file]
    set cell [dict get $info cell]
    set dir [file join $::le::work $cell]
    file mkdir $dir
    set arcs [arcs $cell $dir]
    set plan [plan $info $arcs]
    set key [list $cell [dict get $info corner]]
    if {![info exists cache] || ![dict exists $cache $key]} { dict set cache $key [dict create runs {} leak {}] }
    set have [dict get $cache $key runs]
    set want [dict get {all {[concat [dict get $plan runs] $extra]} extra {$extra} maxcap {[concat {*}[dict values [dict get $plan maxcap]]]}} $what]
    set need [lmap k [lsort -unique [subst $want]] { expr {[dict exists $have $k] ? [continue] : $k} }]
    set leak [expr {$what eq "all" && ![dict size [dict get $cache $key leak]]}]
    set wall 0.0
    if {[llength $need] || $leak} {
        lassign [simulate $info $arcs $need $leak] got lk wall
        dict set cache $key runs [dict merge $have $got]
        if {[dict size $lk]} { dict set cache $key leak $lk }
    }
    list $info $arcs $plan [dict get $cache $key runs] [dict get $cache $key leak] $wall
}

# A Liberty file measured and judged: {lines problems wall}.
proc ::le::check_file {file {cachevar ""}} {
    if {$cachevar ne ""} { upvar $cachevar cache }
    lassign [measure $file cache] info arcs plan runs leak wall
    lassign [judge $info $arcs $plan $runs $leak] lines bad
    list $lines $bad $wall
}

if {[info script] eq $::argv0} {
    if {![llength $argv]} { puts "usage: tclsh lib/check/libentries.tcl LIBERTY ...   (a logic cell's committed CELL__CORNER.lib)"; exit 2 }
    set failed 0
    foreach f $argv {
        if {[catch {::le::check_file [file normalize $f]} res]} { puts "FAIL [file tail $f]: $res"; set failed 1; continue }
        lassign $res lines bad wall
        puts [join [lmap l $lines {string cat "     " $l}] \n]
        puts [format "     (ngspice %.1f s)" $wall]
        if {[llength $bad]} { set failed 1 }
        puts [expr {[llength $bad] ? "FAIL [file tail $f]: [join $bad "\n     "]" : "PASS [file tail $f]: internal power, pin capacitance, max_capacitance and leakage within tolerance of its own simulation"}]
    }
    exit $failed
}
