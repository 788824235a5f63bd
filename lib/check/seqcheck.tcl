# Check: a clocked cell's committed tt Liberty against an independent ngspice
# sweep of its extracted netlist (R and C) at tt_025C_1v80. Nothing of the
# characterization (lib/check/seqlib.tcl, labs/pulse_latch/liberty.tcl) is
# used: its own stimuli, its own pass rules and its own reading of the Liberty
# (lib/check/specify.tcl's reader); bench.tcl only loads the models, writes
# instance lines and runs the one ngspice session (one circuit per test).
#
# Every entry type the cell's Liberty has, at two points of its table:
#   setup, hold, recovery, removal (rise_constraint and fall_constraint: the
#     constrained pin's own edge), at (clock slew, data slew) = (0.01, 0.01) and
#     (0.1225, 0.6507): one copy of the cell per step, the data edge (50%) moved
#     in 4 ps steps over +-24 ps of the table's value, all in one transient (a
#     value beyond that is reported as such, and fails).
#     A step passes where Q takes the value it should (setup, recovery: the new
#     one; hold: the one before the data edge) with CLK->Q at most 1.1 x the
#     delay of a copy whose data moved 0.8 ns before, and still has it at the end
#     of the window (below); for a latch and for removal, the value at the end.
#     The figure is the lowest step from which every later step passes; it must
#     be within 10 ps of the table (the table's own search resolves 6 ps).
#   min_pulse_width_high/low: the pulse (50% to 50%, 0.053 ns edges, the specify
#     slew) swept likewise; writing 1 and writing 0, the wider; within 10 ps.
#   CLK->Q / GATE->Q / D->Q / RESET_B->Q / CLK->P cell_rise, cell_fall and their
#     transitions at the table's first (slew, load) and at (6th slew, 5th load):
#     within 3% or 3 ps (the same netlist and models: measured within 2.5 ps, the
#     README). A clear's delay is the slower of CLK low and high, its transition
#     that state's.
# Alone: tclsh lib/check/seqcheck.tcl CELL   (exit 1 on FAIL)
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. hulvet base.tcl] }
source [file join $::hv::root lib check bench.tcl]
source [file join $::hv::root lib check ext.tcl]
source [file join $::hv::root lib check specify.tcl]

namespace eval ::sq {
    variable corner tt_025C_1v80
    variable step 0.004
    variable reach 6
    variable con_points {{0.01 0.01} {0.1225 0.6507}}
    variable pw_slew 0.053
    variable con_tol 0.010
    variable del_tol {0.03 0.003}
    # edges not under test, ns (20-80%)
    variable fast 0.01
    # largest time step, ns: a 25 ps edge needs points inside it for its 20-80% time;
    # the sweeps: hu_dfxtp_mstg_1's hold at (0.1225, 0.6507) is 0.0107 ns at 5 and
    # 10 ps, 0.0067 at 20 ps
    variable tmax_sweep 0.01
    variable tmax_delay 0.002
    # the timeline (50% points, ns): a storing edge, its return, a preparing data
    # change, the tested edge; a settled reference's data moves `settled` before.
    # The delay circuit's edges are slower (up to 0.65 ns, a 1.08 ns ramp): its own.
    variable t_store 0.2
    variable t_back 0.7
    variable t_prep 0.85
    variable t_test 2.0
    variable delay_timeline {0.6 2.0 2.4 4.8}
    variable settled 0.8
    # where Q must still hold its value: as the Liberty's entries are defined (the
    # README), 2.5 ns after the tested clock edge starts, for a latch 3 ns after GATE
    # opens. The dynamic TSPC nodes make the figures move with it (hu_dfrtp_tspc_1's
    # hold of a falling D at (0.01, 0.01): -0.124 ns read 0.5 ns after the edge,
    # -0.100 at 1.4, -0.092 at 2.5, -0.080 at 9 ns)
    variable window {ff 2.5 latch 3.0}
}

# ---- what the Liberty says -----------------------------------------------------
# {kind clk d q rst rst_low body} of the cell: kind ff | latch | pgen
proc ::sq::cell_info {libtext cell} {
    set cb [::lc::cell [::lc::parse $libtext] $cell]
    set q ""; set clk ""; set d ""; set rst ""; set low 0
    foreach p [::lc::groups $cb pin] {
        if {[::lc::attr [lindex $p 3] direction] eq "output"} { set q [lindex $p 2 0] }
    }
    if {[llength [set g [::lc::groups $cb ff]]]} {
        set b [lindex $g 0 3]
        set kind ff; set clk [::lc::attr $b clocked_on]; set d [::lc::attr $b next_state]
        set c [::lc::attr $b clear]
        if {$c ne ""} { set low [string match !* $c]; set rst [string trimleft $c !] }
    } elseif {[llength [set g [::lc::groups $cb latch]]]} {
        set b [lindex $g 0 3]
        set kind latch; set clk [::lc::attr $b enable]; set d [::lc::attr $b data_in]
    } else {
        set kind pgen
        foreach t [::lc::timings $cb] { if {[lindex $t 2] eq "combinational_rise"} { set clk [lindex $t 1] } }
    }
    list $kind $clk $d $q $rst $low $cb
}
# The entries to check: {name table-or-attr x y value}, name e.g. setup_rising:rise_constraint
proc ::sq::entries {cb} {
    variable con_points
    set out {}
    foreach p [::lc::groups $cb pin] {
        set pb [lindex $p 3]
        foreach a {min_pulse_width_high min_pulse_width_low} {
            set v [::lc::attr $pb $a]
            if {$v ne ""} { lappend out [list $a [lindex $p 2 0] "" "" $v] }
        }
    }
    foreach t [::lc::timings $cb] {
        lassign $t pin rel type sense b
        foreach tab [lmap s $b { expr {[lindex $s 0] eq "g" ? $s : [continue]} }] {
            set grp [lindex $tab 1]
            set i1 [lindex [::lc::numbers [lindex $tab 3] index_1] 0]
            set i2 [lindex [::lc::numbers [lindex $tab 3] index_2] 0]
            set rows [::lc::numbers [lindex $tab 3] values]
            if {[string match *_constraint $grp]} {
                foreach pt $con_points {
                    lassign $pt x y
                    set a [lsearch -real $i1 $x]; set c [lsearch -real $i2 $y]
                    if {$a < 0 || $c < 0} { ::hv::fail "$type $grp has no point ($x, $y) in its index" }
                    lappend out [list $type:$grp $pin $x $y [lindex $rows $a $c]]
                }
            } elseif {$grp in {cell_rise cell_fall rise_transition fall_transition}} {
                foreach {a c} {0 0 5 4} {
                    lappend out [list $type:$grp $pin [lindex $i1 $a] [lindex $i2 $c] [lindex $rows $a $c]]
                }
            }
        }
    }
    return $out
}

# ---- stimuli ---------------------------------------------------------------------
# A PWL from a start value and edges {t50 slew value ...} (slew 20-80%: a linear
# ramp of slew/0.6 centred on t50).
proc ::sq::wave {v0 edges} {
    set pts [list 0 $v0]
    foreach {t s v} $edges {
        set r [expr {$s / 0.6}]
        lappend pts [expr {$t - $r / 2}] [lindex $pts end] [expr {$t + $r / 2}] $v
    }
    foreach {t v} $pts {
        if {[info exists last] && $t <= $last} { return "" }
        set last $t
    }
    return "PWL([join [lmap {t v} $pts {format "%.6gn %.6g" $t $v}]])"
}

# One circuit: copies {name {pin wave ...} load}, sources shared where equal.
proc ::sq::circuit {net cell vdd copies} {
    set text "Vsq_vdd sq_vdd 0 $vdd\n"
    set src [dict create]
    foreach cp $copies {
        lassign $cp name waves load
        set map [::hv::rails_map $name sq_vdd]
        dict for {pin w} $waves {
            if {![dict exists $src $w]} {
                set node s[dict size $src]
                dict set src $w $node
                append text "V$node $node 0 $w\n"
            }
            dict set map $pin [dict get $src $w]
        }
        foreach p [::hv::subckt_ports $net $cell] {
            if {![dict exists $map $p]} { dict set map $p ${name}_$p; append text "C${name}_$p ${name}_$p 0 $load\n" }
        }
        append text "[::hv::instance $name $net $cell $map]\n"
    }
    return $text
}

# ---- the tests -------------------------------------------------------------------
# A swept test: one copy per step p (make p -> {waves want}), Q loaded with 5 fF.
# rule delay: Q crosses 50% toward want no later than 1.1 x the settled copy's
# CLK->Q and ends there; rule end: Q ends at want. Returns {fragment test}.
proc ::sq::sweep_test {id net cell q vdd center cr make rule tend} {
    variable step; variable reach; variable settled; variable t_test
    set h [expr {$vdd / 2}]
    set copies {}; set meas {}; set steps {}
    set td [expr {$t_test - $cr / 2}]
    for {set j -$reach} {$j <= $reach} {incr j} {
        set p [expr {$center + $j * $step}]
        lassign [{*}$make $p] waves want
        # a pulse narrower than its own edges is no pulse: not a step; any other
        # step the timeline cannot hold is an error, never a silent gap
        if {"" in [dict values $waves]} {
            if {$rule eq "pulse"} continue
            ::hv::fail "test $id: the step at $p ns does not fit the timeline (lib/check/seqcheck.tcl)"
        }
        lappend steps $p
        set n ${id}_[llength $steps]
        lappend copies [list $n $waves 5f]
        lappend meas ".meas tran e_$n FIND v(${n}_$q) AT=${tend}n"
        if {$rule eq "delay"} { lappend meas ".meas tran x_$n WHEN v(${n}_$q)=$h [expr {$want ? "RISE" : "FALL"}]=1 TD=${td}n" }
    }
    if {$rule eq "delay"} {
        lassign [{*}$make $settled] waves want
        lappend copies [list ${id}_ref $waves 5f]
        lappend meas ".meas tran x_${id}_ref WHEN v(${id}_ref_$q)=$h [expr {$want ? "RISE" : "FALL"}]=1 TD=${td}n"
    }
    list [dict create netlist [circuit $net $cell $vdd $copies] meas $meas stop [expr {$tend + 0.05}] tmax $::sq::tmax_sweep] \
        [dict create id $id steps $steps want $want rule $rule first [expr {$center - $reach * $step}]]
}

# {figure verdict} of a swept test: verdict ok, low (every step passes: the
# figure is at most the lowest step), edge (likewise, but the lowest step is the
# narrowest pulse its edges allow) or high (the last step fails).
proc ::sq::sweep_figure {res t vdd} {
    variable t_test
    set id [dict get $t id]; set want [dict get $t want]
    set ref ""
    if {[dict get $t rule] eq "delay"} {
        if {![dict exists $res x_${id}_ref]} { ::hv::fail "the settled copy of test $id never switched" }
        set ref [expr {[dict get $res x_${id}_ref] * 1e9 - $t_test}]
    }
    set pass {}
    set k 0
    foreach p [dict get $t steps] {
        set n ${id}_[incr k]
        set e [::hv::getdef $res e_$n ""]
        set ok [expr {$e ne "" && ($want ? $e > 0.9 * $vdd : $e < 0.1 * $vdd)}]
        if {$ok && $ref ne ""} {
            set ok [expr {[dict exists $res x_$n] && [dict get $res x_$n] * 1e9 - $t_test <= 1.1 * $ref}]
        }
        lappend pass $ok
    }
    set steps [dict get $t steps]
    if {![llength $steps]} { ::hv::fail "test $id has no step its edges allow" }
    if {![lindex $pass end]} { return [list [lindex $steps end] high] }
    set j [expr {[llength $pass] - 1}]
    while {$j > 0 && [lindex $pass $j-1]} { incr j -1 }
    set why ok
    if {$j == 0} { set why [expr {[lindex $steps 0] > [dict get $t first] + 1e-9 ? "edge" : "low"}] }
    list [lindex $steps $j] $why
}

# The fragments of one cell and how to read them: {fragments swept delays}
proc ::sq::tests {info entries net cell vdd} {
    variable fast; variable t_store; variable t_back; variable t_prep; variable t_test; variable pw_slew
    lassign $info kind clk d q rst low
    set V $vdd
    set frags {}; set swept {}; set delays {}
    set k 0
    foreach e $entries {
        lassign $e name pin x y value
        lassign [split $name :] type grp
        set up [string match *rise* $grp]
        set cs [expr {$x eq "" ? $pw_slew : $x}]
        set cr [expr {$cs / 0.6}]
        # the clock's storing pulse (the old value into Q), then the tested edge
        set store [list $t_store $cs $V $t_back $cs 0]
        set held [expr {$rst eq "" ? {} : [list $rst "PWL(0 $V)"]}]
        set tests {}
        # the window opens with the tested edge's ramp (a latch's constraints: GATE's opening, 1 ns before)
        set opens [expr {$t_test - $cr / 2 - ($kind eq "latch" && [string match *_constraint $grp] ? 1.0 : 0.0)}]
        set tend [expr {$opens + [::hv::getdef $::sq::window $kind 0.0]}]
        switch $kind:$type {
            ff:setup_rising {
                # D takes the new value (rise: 1) p before the clock
                lappend tests [list apply {{clk d held V store cs ds tt up p} {
                    list [dict create {*}$held $clk [::sq::wave 0 [concat $store [list $tt $cs $V]]] \
                        $d [::sq::wave [expr {(1 - $up) * $V}] [list [expr {$tt - $p}] $ds [expr {$up * $V}]]]] $up
                }} $clk $d $held $V $store $cs $y $t_test $up] delay
            }
            ff:hold_rising {
                # D leaves, p after the clock, the value Q must take (rise: 0); Q holds the other before
                lappend tests [list apply {{clk d held V store cs ds tt tp fast up p} {
                    list [dict create {*}$held $clk [::sq::wave 0 [concat $store [list $tt $cs $V]]] \
                        $d [::sq::wave [expr {$up * $V}] [list $tp $fast [expr {(1 - $up) * $V}] [expr {$tt + $p}] $ds [expr {$up * $V}]]]] [expr {1 - $up}]
                }} $clk $d $held $V $store $cs $y $t_test $t_prep $fast $up] delay
            }
            ff:recovery_rising - ff:removal_rising {
                # the clear lets go p before (recovery: Q takes D = 1) or p after the clock (removal: Q stays 0)
                set rec [expr {$type eq "recovery_rising"}]
                set sign [expr {$rec ? -1 : 1}]
                set relv [expr {$low ? $V : 0}]
                lappend tests [list apply {{clk d rst V store cs ds tt sign relv rec p} {
                    list [dict create $clk [::sq::wave 0 [concat $store [list $tt $cs $V]]] $d "PWL(0 $V)" \
                        $rst [::sq::wave [expr {$V - $relv}] [list [expr {$tt + $sign * $p}] $ds $relv]]] $rec
                }} $clk $d $rst $V $store $cs $y $t_test $sign $relv $rec] [expr {$rec ? "delay" : "end"}]
            }
            latch:setup_falling - latch:hold_falling {
                # GATE opens 1 ns before its tested fall; setup: D takes the new value
                # p before the fall; hold: D leaves the value the latch holds p after it
                set gate [wave 0 [concat $store [list [expr {$t_test - 1.0}] $cs $V $t_test $cs 0]]]
                set sign [expr {$type eq "setup_falling" ? -1 : 1}]
                set want [expr {$sign < 0 ? $up : 1 - $up}]
                lappend tests [list apply {{clk d gate V ds tt up sign want p} {
                    list [dict create $clk $gate $d [::sq::wave [expr {(1 - $up) * $V}] [list [expr {$tt + $sign * $p}] $ds [expr {$up * $V}]]]] $want
                }} $clk $d $gate $V $y $t_test $up $sign $want] end
            }
            ff:min_pulse_width_high - latch:min_pulse_width_high - ff:min_pulse_width_low {
                # D settled at val; a high pulse from a low clock, or a low pulse from a high one, writes it
                set high [string match *high $type]
                foreach val {1 0} {
                    set clkw [expr {$high ? [list {*}$store $t_test $cs $V "@P@" $cs 0] : [list $t_store $cs $V $t_test $cs 0 "@P@" $cs $V]}]
                    lappend tests [list apply {{clk d held V clkw tt tp fast val p} {
                        list [dict create {*}$held $clk [::sq::wave 0 [string map [list @P@ [expr {$tt + $p}]] $clkw]] \
                            $d [::sq::wave [expr {(1 - $val) * $V}] [list $tp $fast [expr {$val * $V}]]]] $val
                    }} $clk $d $held $V $clkw $t_test $t_prep $fast $val] pulse
                }
            }
        }
        foreach {make rule} $tests {
            lassign [sweep_test t[incr k] $net $cell $q $vdd $value $cr $make $rule $tend] f t
            lappend frags $f; dict set t entry $e
            lappend swept $t
        }
    }
    # the delays: one circuit, a copy per entry point and output edge (and clock state)
    set copies {}; set meas {}; set made [dict create]
    lassign $::sq::delay_timeline dstore dback dprep dtest
    set h [expr {$V / 2}]; set lo [expr {0.2 * $V}]; set hi [expr {0.8 * $V}]
    set j 0
    foreach e $entries {
        lassign $e name pin x y value
        lassign [split $name :] type grp
        if {$grp ni {cell_rise cell_fall rise_transition fall_transition}} continue
        set up [string match *rise* $grp]
        set store [list $dstore $x $V $dback $x 0]
        set held [expr {$rst eq "" ? {} : [list $rst "PWL(0 $V)"]}]
        set dnew [wave [expr {(1 - $up) * $V}] [list $dprep $fast [expr {$up * $V}]]]
        switch $kind:$type {
            ff:rising_edge { set inup 1; set states [list [list {*}$held $clk [wave 0 [concat $store [list $dtest $x $V]]] $d $dnew]] }
            ff:clear {
                # Q = 1 stored; the clear falls with CLK low, and with CLK held high
                set inup [expr {!$low}]
                set fall [wave [expr {$low ? $V : 0}] [list $dtest $x [expr {$low ? 0 : $V}]]]
                set states [list [list $clk [wave 0 $store] $d "PWL(0 $V)" $rst $fall] \
                                 [list $clk [wave 0 [lrange $store 0 2]] $d "PWL(0 $V)" $rst $fall]]
            }
            latch:rising_edge { set inup 1; set states [list [list $clk [wave 0 [concat $store [list $dtest $x $V]]] $d $dnew]] }
            latch:combinational {
                set inup $up
                set states [list [list $clk [wave 0 [lrange $store 0 2]] $d [wave [expr {(1 - $up) * $V}] [list $dtest $x [expr {$up * $V}]]]]]
            }
            pgen:combinational_rise { set inup 1; set states [list [list $clk [wave 0 [list $dtest $x $V]]]] }
            default { ::hv::fail "no bench for the $type arc of a $kind cell" }
        }
        foreach w $states { if {"" in [dict values $w]} { ::hv::fail "$type at slew $x: its edges overlap in the timeline" } }
        # cell_rise and rise_transition are read off the same copies
        set same [list $type $x $y $up]
        if {[dict exists $made $same]} { lappend delays [dict create entry $e copies [dict get $made $same] inup $inup up $up]; continue }
        set names {}
        set td [expr {$dtest - $x / 1.2}]
        set edge [expr {$up ? "RISE" : "FALL"}]
        set a [expr {$up ? $lo : $hi}]; set b [expr {$up ? $hi : $lo}]
        foreach w $states {
            set n d[incr j]
            lappend copies [list $n $w ${y}p]
            lappend meas ".meas tran x_$n WHEN v(${n}_$q)=$h $edge=1 TD=${td}n" \
                ".meas tran s_$n TRIG v(${n}_$q) VAL=$a $edge=1 TD=${td}n TARG v(${n}_$q) VAL=$b $edge=1 TD=${td}n"
            lappend names $n
        }
        dict set made $same $names
        lappend delays [dict create entry $e copies $names inup $inup up $up]
    }
    if {[llength $copies]} {
        lappend frags [dict create netlist [circuit $net $cell $V $copies] meas $meas stop [expr {$dtest + 3.0}] tmax $::sq::tmax_delay]
    }
    list $frags $swept $delays
}

# ---- measuring and judging ---------------------------------------------------------
# The sweep of CELL against its committed tt Liberty: {figures wall}; figures
# maps an entry {name pin x y} to {measured verdict}.
proc ::sq::measure {cell} {
    variable corner
    set lib [file join [::hv::cells_dir] $cell ${cell}__${corner}.lib]
    set info [cell_info [::hv::slurp $lib] $cell]
    set rd [::hv::ensure_ref $cell]
    ::hv::check_ext $rd $cell
    set net $rd/${cell}_pex.spice
    set vdd [dict get [::hv::corner $corner] vdd]
    set dir [::hv::build_dir seqcheck $cell]
    file delete -force $dir; file mkdir $dir
    lassign [tests $info [entries [lindex $info end]] $net $cell $vdd] frags swept delays
    set res [::hv::run_bench $dir seqcheck $corner [list $net] $frags]
    set figures [dict create]
    set senses [dict create]
    set both [dict create]
    foreach t $swept { dict lappend both [lrange [dict get $t entry] 0 3] [sweep_figure $res $t $vdd] }
    dict for {key runs} $both {
        # a pulse width: the wider of writing 1 and writing 0 (a test that never
        # passes decides; one that passes everywhere is at most its lowest step)
        set high [lsearch -inline -index 1 $runs high]
        dict set figures $key [list {*}[expr {$high ne "" ? $high : [lindex [lsort -real -index 0 $runs] end]}] $runs]
    }
    foreach t $delays {
        set key [lrange [dict get $t entry] 0 3]
        set grp [lindex [split [lindex $key 0] :] 1]
        # several clock states: the slower one's delay and its transition
        set best ""
        foreach n [dict get $t copies] {
            if {![dict exists $res x_$n] || ![dict exists $res s_$n]} { ::hv::fail "[lindex $key 0] at ([lindex $key 2], [lindex $key 3]): Q did not switch" }
            set dl [expr {[dict get $res x_$n] * 1e9 - [lindex $::sq::delay_timeline 3]}]
            if {$best eq "" || $dl > [lindex $best 0]} { set best [list $dl [expr {[dict get $res s_$n] * 1e9}]] }
        }
        dict set figures $key [list [lindex $best [string match *_transition $grp]] ok]
        # the arc's sense, as measured: Q moved with its input's edge, against it, or both ways
        dict lappend senses [list sense [lindex [split [lindex $key 0] :] 0] [lindex $key 1]] [expr {[dict get $t inup] == [dict get $t up]}]
    }
    dict for {k v} $senses {
        set v [lsort -unique $v]
        dict set figures $k [list [expr {[llength $v] > 1 ? "non_unate" : ($v ? "positive_unate" : "negative_unate")}] ok]
    }
    list $figures [dict get $res _wall_s]
}

# Problems of a Liberty text against the figures: {lines problems}
proc ::sq::judge {libtext cell figures} {
    variable con_tol; variable del_tol; variable reach; variable step
    set info [cell_info $libtext $cell]
    set lines {}; set bad {}
    foreach e [entries [lindex $info end]] {
        set key [lrange $e 0 3]
        set value [lindex $e 4]
        lassign $key name pin x y
        set at [expr {$x eq "" ? $pin : "$pin ($x, $y)"}]
        if {![dict exists $figures $key]} { lappend bad "$name $at: not measured"; continue }
        lassign [dict get $figures $key] fig why
        if {[string match *_constraint $name] || [string match min_pulse_width* $name]} {
            set tol $con_tol
            set span [format %.0f [expr {$reach * $step * 1000}]]
            set diff [expr {$fig - $value}]
            lappend lines [format "%-36s %-18s Liberty %8.4f  sweep %8.4f%s" $name $at $value $fig [expr {$why in {ok edge} ? "" : " ($why)"}]]
            if {$why eq "high"} {
                lappend bad "$name $at: the Liberty's $value ns, but the sweep fails even $span ps above it"
            } elseif {$why eq "low"} {
                lappend bad "$name $at: the Liberty's $value ns, but the sweep passes even $span ps below it"
            } elseif {abs($diff) > $tol + 1e-9} {
                lappend bad [format "%s %s: the Liberty's %.4f ns, the sweep %.4f ns (%+.0f ps, more than %.0f ps)" $name $at $value $fig [expr {$diff * 1000}] [expr {$tol * 1000}]]
            }
        } else {
            lassign $del_tol rel abs
            set tol [expr {max($abs, $rel * abs($value))}]
            lappend lines [format "%-36s %-18s Liberty %8.4f  sweep %8.4f" $name $at $value $fig]
            if {abs($fig - $value) > $tol} {
                lappend bad [format "%s %s: the Liberty's %.4f ns, the sweep %.4f ns (more than %.1f ps apart)" $name $at $value $fig [expr {$tol * 1000}]]
            }
        }
    }
    # the senses of the measured arcs
    foreach t [::lc::timings [lindex $info end]] {
        lassign $t pin rel type sense
        if {![dict exists $figures [list sense $type $pin]]} continue
        set m [lindex [dict get $figures [list sense $type $pin]] 0]
        lappend lines [format "%-36s %-18s Liberty %s, sweep %s" $type:timing_sense $rel->$pin $sense $m]
        if {$sense ne $m} { lappend bad "$type $rel->$pin: the Liberty's timing_sense $sense, the sweep $m" }
    }
    list $lines $bad
}

if {[info script] eq $::argv0} {
    set cell [lindex $argv 0]
    if {[catch {
        lassign [::sq::measure $cell] figures wall
        set lib [file join [::hv::cells_dir] $cell ${cell}__$::sq::corner.lib]
        ::sq::judge [::hv::slurp $lib] $cell $figures
    } res]} { puts "FAIL $cell: $res"; exit 1 }
    lassign $res lines bad
    puts [join $lines \n]
    puts [format "(ngspice %.1f s)" $wall]
    puts [expr {[llength $bad] ? "FAIL $cell: [join $bad "\n     "]" : "PASS $cell: every entry type within tolerance of the sweep"}]
    exit [expr {[llength $bad] > 0}]
}
