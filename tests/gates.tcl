# make test's gates:* jobs: every grading gate shown to sit where it is stated.
# For each gate and each side it has, the reference's own measured figure (the
# keyed run make test's phase 1 made) is compared by the grader's own proc
# against a limit moved just past it (1.5%, or one step of a swept quantity),
# which must FAIL, and just inside it, which must PASS. The limits below are the
# stated ones (the request, the README), never read back from the code under test:
# a budget raised to 1.25, a margin lowered to 1.0 or a compare reading another
# figure fails here. Scales are computed from the figures at run time.

namespace eval ::gate {
    # "a student passes at or below the reference's energy plus 10%"; the cell
    # labs' tpd and the blocks' worst case are held to the same 10%
    variable budget 1.10
    # a clocked cell holds its value for a 1 us period at ss (1 MHz)
    variable hold_ns 1000
    # the pulse at ss at least 1.5 x the narrowest pulse that writes the latch,
    # its peak above 90% of VDD
    variable margin 1.5
    variable peak 0.9
    # "one arc a cell re-simulates within 10% of its table"
    variable arc 0.10
    # committed against fresh, per quantity {relative absolute}: Liberty delays,
    # transitions, capacitances, leakage 1e-5 / 1e-6; internal power 1e-3 / 1e-5;
    # a lab's reference figures 1e-6 / 1e-9
    variable views {cell_rise {1e-5 1e-6} cell_fall {1e-5 1e-6} rise_transition {1e-5 1e-6}
        fall_transition {1e-5 1e-6} rise_power {1e-3 1e-5} fall_power {1e-3 1e-5} other {1e-5 1e-6}}
    variable figures {1e-6 1e-9}
    # LVS: the kit's netgen setup (sky130A_setup.tcl) holds W and L of every MOS
    # device to 1% (the CDL check's LVS too: the extraction's kit devices set it)
    variable lvs_size 0.01
    # the function band: a clocked bench's Q within 10% of VDD of its rail (the
    # README); a block lab's outputs within 5% (labs/ccs4/README.md, labs/ccs16/README.md)
    variable band_seq 0.10
    variable band_slice 0.05
    # how far past (and inside) a limit each case sits
    variable step 0.015
}

# The figures each kind of lab must budget: the request's and the README's.
proc ::gate::budgeted {lab} {
    if {[dict exists $lab block]} { return {tp_ps energy_fj} }
    if {[::hv::lab_is_seq $lab] || [::hv::lab_is_pulse $lab]} { return {e0_fj e50_fj} }
    if {![llength [dict get $lab arc]]} { return {} }
    return {tpd_ps energy_fj}
}

# The reference's measured figures that the budgets apply to (at tt), of its
# whole measurement (lab_measurement: per corner for a clocked lab or the pair).
proc ::gate::at_tt {fig} {
    expr {[dict exists $fig tt_025C_1v80] ? [dict get $fig tt_025C_1v80] : $fig}
}

# A case's verdict (1 PASS, 0 FAIL) against the one it must have: the error names the case.
proc ::gate::expect_verdict {what want got} {
    if {$want != $got} { error "$what: [expr {$got ? "PASS" : "FAIL"}], wanted [expr {$want ? "PASS" : "FAIL"}]" }
}

proc gate_job {name} {
    switch -- $name {
        budgets { return [gate_budgets] }
        views { return [gate_views] }
        reference { return [gate_reference] }
        handout { return [gate_handout] }
        maxcap { return [gate_maxcap] }
        signoff { return [gate_signoff] }
        function { return [gate_function] }
    }
    puts "FAIL unknown job gates:$name"
    return 1
}

# Every lab's budgets (delay and energy of a cell lab, energy per cycle of the
# clocked labs and the pulse pair, the blocks' worst case), the clocked labs' hold
# margin and the pulse margin (width and peak).
proc gate_budgets {} {
    source [file join $::root lib hulvet reference.tcl]
    test "every lab's budgets, the clocked labs' hold margin and the pulse margin: the reference's measured figure against each limit moved 1.5% past it FAILs, 1.5% inside PASSes (the hold margin: one step of its sweep)" {
        set n 0
        foreach name [::hv::lab_names] {
            set lab [::hv::lab $name]
            set keys [::gate::budgeted $lab]
            if {![llength $keys]} continue
            set all [lindex [::hv::lab_measurement $lab] 1]
            set fig [::gate::at_tt $all]
            set gated [dict keys [::hv::lab_budgets $lab]]
            expect {[lsort $gated] eq [lsort $keys]} "$name budgets {$gated}, the request {$keys}"
            foreach k $keys {
                foreach {side want} [list past 0 inside 1] {
                    set x [expr {$side eq "past" ? 1 + $::gate::step : 1 - $::gate::step}]
                    # the reference moved so that the measured figure sits x times the limit
                    set ref [dict replace $fig $k [expr {[dict get $fig $k] / ($::gate::budget * $x)}]]
                    lassign [::hv::within_budgets $lab $fig $ref] ok lim
                    ::gate::expect_verdict "$name $k $side its budget ([dict get $lim $k])" $want $ok
                    incr n
                }
            }
            if {[::hv::lab_is_seq $lab]} {
                # the sweep's step at the stated bound holds; the step below it does not
                set steps [lsort -real $::hv::seq_periods_ns]
                set i [lsearch -exact -real $steps $::gate::hold_ns]
                expect {$i > 0} "$name: the hold sweep {$steps} has no step at the bound $::gate::hold_ns ns, or none below it"
                set ss [dict get $all ss_100C_1v60]
                foreach {held want} [list [lindex $steps $i] 1 [lindex $steps [expr {$i - 1}]] 0 {} 0] {
                    lassign [::hv::hold_verdict $lab [dict replace $ss held_ns $held]] ok bound
                    ::gate::expect_verdict "$name held for '$held' ns against a bound of $bound ns" $want $ok
                    incr n
                }
            }
            if {[::hv::lab_is_pulse $lab]} {
                set m [lindex [dict get $all margin] 2]
                set ss [lindex [dict keys $::T::corners] end]
                set p0 [dict get $m $ss]
                set minw [dict get $m min_write_ps]
                set vdd [dict get [::hv::corner $ss] vdd]
                foreach {side want} [list past 0 inside 1] {
                    set x [expr {$side eq "past" ? 1 - $::gate::step : 1 + $::gate::step}]
                    # the width moved, then the peak (the other at the reference's own)
                    set w [expr {$::gate::margin * $minw * $x}]
                    set p [expr {$::gate::peak * $vdd * $x}]
                    ::gate::expect_verdict "$name pulse of $w ps against $minw ps, $side the margin" $want \
                        [::hv::margin_verdict [dict replace $m $ss [dict replace $p0 width_ps $w]] [dict get $lab bench margin_ratio]]
                    ::gate::expect_verdict "$name pulse peak $p V, $side 90% of $vdd V" $want \
                        [::hv::margin_verdict [dict replace $m $ss [dict replace $p0 peak_v $p]] [dict get $lab bench margin_ratio]]
                    incr n 2
                }
            }
        }
        puts "     $n cases, each on the side it must"
    }
}

# A copy of TEXT with its K-th number (as lib_quantities counts them) set to V.
proc ::gate::set_number {text k v} {
    set at [lindex [regexp -all -inline -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $text] $k]
    string replace $text {*}$at [format %.12g $v]
}

# The views check: the first arc of every cell's Liberty 10% off its
# re-simulation, both ways; each Liberty quantity's tolerance, relative and
# absolute, both ways, on the committed tables.
proc gate_views {} {
    source [file join $::root lib check views.tcl]
    source [file join $::root tests damage.tcl]
    test "the views check: every cell's first arc 10.15% above and below its re-simulated value is caught, 9.85% is not; every Liberty quantity's tolerance (relative and absolute, up and down) catches an entry moved 1.5% past it and lets one 1.5% inside it through" {
        set d [::hv::build_dir test gates views]
        set n 0
        set entries {}
        foreach cell [::hv::cell_names] {
            set f [file join $::root cells $cell ${cell}__tt_025C_1v80.lib]
            if {![file exists $f]} continue
            set text [::hv::slurp $f]
            if {[regexp {cell_rise} $text]} {
                # "fresh" holds the committed table, "committed" a copy with the arc moved
                file delete -force $d; file mkdir $d/fresh $d/committed
                ::hv::spit $d/fresh/[file tail $f] $text
                foreach {x want} [list [expr {1 + $::gate::arc * (1 + $::gate::step)}] 0 [expr {1 - $::gate::arc * (1 + $::gate::step)}] 0 \
                                       [expr {1 + $::gate::arc * (1 - $::gate::step)}] 1 [expr {1 - $::gate::arc * (1 - $::gate::step)}] 1] {
                    ::hv::spit $d/committed/[file tail $f] [damage_libarc $text $x]
                    set why [::hv::compare_views $d/committed $d/fresh]
                    ::gate::expect_verdict "$cell's first arc x $x ([join $why {; }])" $want [expr {![string match "*re-simulated arc*" $why]}]
                    incr n
                }
            }
            # candidates for the tolerance cases: per quantity, an entry where the
            # relative tolerance is the larger (by 2x) and one where the absolute is
            set k 0
            foreach {q v} [::hv::lib_quantities $text] {
                lassign [dict get $::gate::views $q] rel abs
                set side [expr {abs($v) * $rel > 2 * $abs ? "relative" : (abs($v) * $rel < $abs / 2 ? "absolute" : "")}]
                if {$side ne "" && ![dict exists $entries "$q $side"]} { dict set entries "$q $side" [list $cell $f $k $v] }
                incr k
            }
        }
        file delete -force $d
        # every quantity's both sides where some committed Liberty has such an entry
        set none {}
        dict for {q tol} $::gate::views {
            lassign $tol rel abs
            foreach side {relative absolute} {
                if {![dict exists $entries "$q $side"]} { lappend none "$q $side"; continue }
                lassign [dict get $entries "$q $side"] cell f k v
                set text [::hv::slurp $f]
                set t [expr {$side eq "relative" ? $rel * abs($v) : $abs}]
                foreach sign {1 -1} {
                    foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                        set moved [expr {$v + $sign * $x * $t}]
                        set why [::hv::lib_difference [::gate::set_number $text $k $moved] $text]
                        ::gate::expect_verdict "$cell $q $v moved to $moved ($side tolerance $t, '$why')" $want [expr {$why eq ""}]
                        if {!$want} { expect {[string match "$q *" $why]} "$cell $q $v moved to $moved: caught as '$why'" }
                        incr n
                    }
                }
            }
        }
        expect {![llength $none]} "no committed Liberty has an entry to move for: [join $none {, }]"
        puts "     $n cases, each on the side it must"
    }
}

# Every lab's committed reference figures against themselves with one figure
# moved just past and just inside the 1e-6 relative and 1e-9 absolute tolerance.
proc ::gate::numbers {v {path {}}} {
    set num {^[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$}
    set out {}
    if {![string is list $v] || [llength $v] % 2 || ![llength $v]} { return {} }
    foreach {k x} $v {
        if {[regexp $num $x]} { lappend out [concat $path [list $k]] $x } elseif {[llength $x] > 1} { lappend out {*}[numbers $x [concat $path [list $k]]] }
    }
    return $out
}
proc gate_reference {} {
    test "every lab's committed reference figures: a figure moved 1.5% past the tolerance (1e-6 relative, or 1e-9 absolute near 0), up or down, is caught; 1.5% inside it is not" {
        source [file join $::root lib hulvet reference.tcl]
        lassign $::gate::figures rel abs
        set n 0; set sides {}
        foreach name [::hv::lab_names] {
            set r [::hv::committed_reference [::hv::lab $name]]
            set found {}
            foreach {path v} [::gate::numbers [dict get $r figures] figures] {
                set side [expr {abs($v) * $rel > 2 * $abs ? "relative" : (abs($v) * $rel < $abs / 2 ? "absolute" : "")}]
                if {$side eq "" || [dict exists $found $side]} continue
                dict set found $side 1; dict set sides $side 1
                set t [expr {$side eq "relative" ? $rel * abs($v) : $abs}]
                foreach sign {1 -1} {
                    foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                        set moved [format %.17g [expr {$v + $sign * $x * $t}]]
                        set why [::hv::figures_difference [dict set r {*}$path $moved] [::hv::committed_reference [::hv::lab $name]]]
                        set r [::hv::committed_reference [::hv::lab $name]]
                        ::gate::expect_verdict "$name [join $path] $v moved to $moved ($side, '$why')" $want [expr {$why eq ""}]
                        if {!$want} { expect {[string match "[join $path]: *" $why]} "$name [join $path] moved: caught as '$why'" }
                        incr n
                    }
                }
            }
        }
        expect {[dict exists $sides relative] && [dict exists $sides absolute]} "no lab's figures exercise both sides: [dict keys $sides]"
        puts "     $n cases, each on the side it must"
    }
}

# The whole path once, in a hand-out of nand2 (its committed reference figures
# are what it grades against): the reference answer graded against a
# reference.tcl whose energy, then tpd, is moved so the answer sits 1.5% past its
# budget (the energy and delay step alone FAILs), then both 1.5% inside (100/100).
proc gate_handout {} {
    source [file join $::root lib hulvet reference.tcl]
    test "hulvet check nand2 in a hand-out: the reference answer 1.5% past its energy budget, and 1.5% past its tpd budget, fails the energy and delay step alone; 1.5% inside both, 100/100" {
        set lab [::hv::lab nand2]
        set cell [dict get $lab cell]
        set h [::hv::build_dir test gates handout-nand2]
        set out [::hv::run tclsh [file join $::root lib hulvet handout.tcl] $h nand2]
        expect {!$::hv::rc} "make handout LABS=nand2:\n$out"
        set fig [::gate::at_tt [lindex [::hv::lab_measurement $lab] 1]]
        set r [::hv::committed_reference $lab]
        set mag [::hv::build_dir cells $cell $cell.mag]
        set ::env(HULVET_WORK) [file join $h work]
        foreach {what keys x want} [list energy energy_fj [expr {1 + $::gate::step}] 0 tpd tpd_ps [expr {1 + $::gate::step}] 0 \
                                         both {energy_fj tpd_ps} [expr {1 - $::gate::step}] 1] {
            set f [dict get $r figures]
            foreach k $keys { dict set f $k [expr {[dict get $fig $k] / ($::gate::budget * $x)}] }
            ::hv::spit $h/labs/nand2/reference.tcl "set reference [list [dict replace $r figures $f]]\n"
            lassign [hulvet_in $h check nand2 --file $mag] rc got
            set lines [grade_lines $got]
            set failed [lmap l $lines {expr {[string match "FAIL *" $l] ? $l : [continue]}}]
            if {$want} {
                expect {$rc == 0 && [lindex $lines end] eq "grade: 100/100 PASS"} "$what 1.5% inside its budget:\n$got"
            } else {
                expect {$rc == 1 && [llength $failed] == 1 && [string match "FAIL energy and delay (tt)*" [lindex $failed 0]]} "$what 1.5% past its budget:\n$got"
            }
            puts "     $what x $x: [lindex $lines end] ([lindex [regexp -inline -line {^\S+ +energy and delay.*$} $got] 0])"
        }
        set ::env(HULVET_WORK) [file join $::root build test-work]
    }
}

# max_capacitance of every output of every committed Liberty: the load at which
# its slowest edge (the sharpest input) reaches 1.5 ns. On the committed tables,
# through the characterization's own interpolation (lib/check/lib.tcl
# measured_max_cap): the load where that edge is 1.5% past 1.5 ns lies above the
# limit (refused), the load where it is 1.5% inside lies at or below it (admitted).
# An output whose edges stay inside at the table's top load keeps that load.
# The search is the one that wrote the limit: a search wrong in both places passes
# here (issue 28); lib/check/libentries.tcl simulates the limit (libentries:CELL).
proc gate_maxcap {} {
    source [file join $::root lib check lib.tcl]
    test "every output's max_capacitance in every committed Liberty: a load whose slowest edge is 1.5% past 1.5 ns is above it, one 1.5% inside is not" {
        set maxtr 1.5
        set n 0; set top 0; set noarc 0
        foreach f [lsort [glob [file join $::root cells * *__*.lib]]] {
            set corner [lindex [split [file rootname [file tail $f]] _] end-2]_[lindex [split [file rootname [file tail $f]] _] end-1]_[lindex [split [file rootname [file tail $f]] _] end]
            set text [::hv::slurp $f]
            foreach sec [lrange [regexp -all -inline -indices {\n\s*pin \("[^"]+"\) \{} $text] 0 end] {
                set start [lindex $sec 0]
                set rest [string range $text $start end]
                set next [regexp -indices -start 1 {\n\s*(pin|pg_pin|bus) \(} $rest m]
                set body [expr {$next ? [string range $rest 0 [lindex $m 0]] : $rest}]
                if {![regexp {direction : output;} $body] || ![regexp {max_capacitance : ([0-9.eE+-]+);} $body -> mc]} continue
                regexp {pin \("([^"]+)"\)} $body -> out
                set arcs {}; set res {}; set loads ""
                set a 0
                foreach {- idx2 row0} [regexp -all -inline {(?:rise|fall)_transition \("[^"]*"\) \{\s*index_1\("[^"]*"\);\s*index_2\("([^"]*)"\);\s*values\("([^"]*)"} $body] {
                    set l [lmap v [split $idx2 ,] {string trim $v}]
                    expect {$loads eq "" || $loads eq $l} "[file tail $f] $out: tables on different loads"
                    set loads $l
                    lappend arcs [list - $out]
                    foreach v [split $row0 ,] j {0 1 2 3 4 5 6} {
                        foreach key {s1 s2} { dict set res ${key}_c${a}_0_$j [expr {[string trim $v] * 1e-9}] }
                    }
                    incr a
                }
                # an output with no arc (tie) has no edge to limit
                if {![llength $arcs]} { incr noarc; continue }
                set slowest [tcl::mathfunc::max {*}[lmap k [dict keys $res *_6] {dict get $res $k}]]
                if {$slowest * 1e9 < $maxtr * (1 - $::gate::step)} {
                    expect {abs($mc - [lindex $loads end]) <= 1e-4 * [lindex $loads end]} "[file tail $f] $out: its edges stay under $maxtr ns to the top load [lindex $loads end] pF, yet max_capacitance is $mc"
                    incr top; continue
                }
                # past the table's top: that load is above the top, which must then be above the limit
                if {[catch {::hv::measured_max_cap $res $arcs $out $loads [expr {$maxtr * (1 + $::gate::step)}] $corner} past]} { set past [lindex $loads end] }
                expect {$past > $mc} "[file tail $f] $out: a load of $past pF or more ([expr {$maxtr * (1 + $::gate::step)}] ns edge) is within max_capacitance $mc"
                set inside [::hv::measured_max_cap $res $arcs $out $loads [expr {$maxtr * (1 - $::gate::step)}] $corner]
                expect {$inside <= $mc} "[file tail $f] $out: a load of $inside pF ([expr {$maxtr * (1 - $::gate::step)}] ns edge) is above max_capacitance $mc"
                incr n 2
            }
        }
        expect {$n > 0} "no output with a max_capacitance to test"
        puts "     $n cases on [expr {$n / 2}] outputs, each on the side it must; $top outputs keep their table's top load (edges under 1.5 ns there), $noarc have no arc"
    }
}

# block/sta.tcl's sign-off on the routed ccs8 (the block job routes it first): setup
# slack 0 at tt (a virtual clock, no input or output delay: the slack is the period
# less the critical path), and a corner's max-capacitance and max-slew limits (every
# limit of a copy of the tt Liberty set alike, signed off as ff_n40C_1v95).
proc ::gate::sta {corners {period ""} {design ccs8}} {
    set ::env(DESIGN) $design
    set ::env(HV_STA_CORNERS) $corners
    # a clocked design's clock (and period, unless given) as its block/DESIGN.mk says
    set mk [file join $::root block $design.mk]
    set ::env(HV_CLOCK) [expr {[file exists $mk] && [regexp -line {^CLOCK\s*\??=\s*(\S+)} [::hv::slurp $mk] -> c] ? $c : ""}]
    if {$period eq "" && [file exists $mk]} { regexp -line {^PERIOD\s*\??=\s*(\S+)} [::hv::slurp $mk] -> period }
    set ::env(HV_PERIOD) $period
    set out [::hv::run sta -no_init -exit [file join $::root block sta.tcl]]
    unset ::env(HV_STA_CORNERS) ::env(HV_PERIOD) ::env(HV_CLOCK)
    list $::hv::rc $out
}
# the largest Slew or Cap among the violators sta.tcl prints
proc ::gate::largest {out} {
    set vals [lmap {- v} [regexp -all -inline -line {^\S+\s+[-0-9.e]+\s+([-0-9.e]+)\s+[-0-9.e]+ \(VIOLATED\)$} $out] {set v}]
    if {![llength $vals]} { error "no violator read from:\n$out" }
    tcl::mathfunc::max {*}$vals
}
proc gate_signoff {} {
    test "block/sta.tcl on the routed ccs8: a period 1.5% under the critical path fails setup at tt, 1.5% over signs off; every max_capacitance (then every max_transition) of a corner's Liberty set 1.5% under the largest load (slew) on a pin fails that corner's limits, 1.5% over signs off; on the routed radd8, every hold constraint raised by 1.015 (0.985) x its worst hold slack fails (signs off)" {
        set b [file join $::root build block]
        lassign [::gate::sta [list tt $b/hulvet_tt.lib]] rc out
        expect {[regexp -line {^HV_STA tt critical path ([0-9.]+) ns} $out -> d]} "no critical path:\n$out"
        foreach {x rc want} [list [expr {1 - $::gate::step}] 1 {^HV_STA FAIL tt setup slack -} [expr {1 + $::gate::step}] 0 {^HV_STA OK}] {
            set period [format %.4f [expr {$d * $x}]]
            lassign [::gate::sta [list tt $b/hulvet_tt.lib] $period] got out
            expect {$got == $rc && [regexp -line $want $out]} "critical path $d ns, period $period ns: exit $got, wanted $rc and '$want':\n[join [regexp -all -inline -line {^HV_STA.*$} $out] \n]"
        }
        puts "     setup: critical path $d ns at tt; periods [format %.4f [expr {$d * (1 - $::gate::step)}]] (FAIL) and [format %.4f [expr {$d * (1 + $::gate::step)}]] ns (PASS)"
        set tt [::hv::slurp $b/hulvet_tt.lib]
        set lib [::hv::build_dir test gates sta_limits_ff_n40C_1v95.lib]
        file mkdir [file dirname $lib]
        foreach {what attr} {load max_capacitance slew max_transition} {
            # every limit near 0: every pin violates, and the report gives each one's figure
            ::hv::spit $lib [regsub -all "$attr : \[0-9.e-\]+;" $tt "$attr : 1e-06;"]
            lassign [::gate::sta [list ff_n40C_1v95 $lib] 10] rc out
            set top [::gate::largest $out]
            foreach {x rc want} [list [expr {1 - $::gate::step}] 1 {^HV_STA FAIL ff_n40C_1v95: \d+ max-slew or max-cap violations} \
                                     [expr {1 + $::gate::step}] 0 {^HV_STA OK}] {
                set limit [format %.6g [expr {$top * $x}]]
                ::hv::spit $lib [regsub -all "$attr : \[0-9.e-\]+;" $tt "$attr : $limit;"]
                lassign [::gate::sta [list ff_n40C_1v95 $lib] 10] got out
                expect {$got == $rc && [regexp -line $want $out]} "every $attr $limit against the largest $what $top: exit $got, wanted $rc and '$want':\n[join [regexp -all -inline -line {^HV_STA.*$} $out] \n]"
            }
            puts "     $attr: largest $what $top; every limit at [format %.6g [expr {$top * (1 - $::gate::step)}]] (FAIL) and [format %.6g [expr {$top * (1 + $::gate::step)}]] (PASS)"
        }
        # hold, on the routed radd8 (its flops): every hold constraint of the corner's
        # Liberty raised by its worst hold slack 1.5% more and 1.5% less
        lassign [::gate::sta [list ff_n40C_1v95 $b/hulvet_tt.lib] {} radd8] rc out
        expect {$rc == 0 && [regexp -line {^HV_STA ff_n40C_1v95 worst hold slack ([-0-9.]+) ns} $out -> hs] && $hs > 0} "radd8's hold slack:\n$out"
        foreach {x rc want} [list [expr {1 + $::gate::step}] 1 {^HV_STA FAIL ff_n40C_1v95 hold slack -} [expr {1 - $::gate::step}] 0 {^HV_STA OK}] {
            set delta [expr {$hs * $x}]
            ::hv::spit $lib [::gate::raise_hold $tt $delta]
            lassign [::gate::sta [list ff_n40C_1v95 $lib] {} radd8] got out
            expect {$got == $rc && [regexp -line $want $out]} "radd8 with every hold constraint $delta ns higher (worst hold slack $hs ns): exit $got, wanted $rc and '$want':\n[join [regexp -all -inline -line {^HV_STA.*$} $out] \n]"
        }
        puts "     hold: radd8's worst hold slack $hs ns; every hold constraint raised by [format %.4f [expr {$hs * (1 + $::gate::step)}]] (FAIL) and [format %.4f [expr {$hs * (1 - $::gate::step)}]] ns (PASS)"
    }
}
# A Liberty text with every value of its hold constraint tables raised by delta (ns).
proc ::gate::raise_hold {text delta} {
    set out ""; set at 0
    foreach m [regexp -all -inline -indices {timing_type : hold_(?:rising|falling);} $text] {
        set i [lindex $m 0]
        if {$i < $at} continue
        # the constraint tables up to the end of this timing group (the next group or pin)
        if {![regexp -indices -start $i {\n\s*(?:timing \(|pin \(|internal_power \(|cell \()} $text e]} { set e [list [string length $text]] }
        set end [lindex $e 0]
        set body [string range $text $i [expr {$end - 1}]]
        set n 0
        # from the last, so the earlier places stay where they were
        foreach v [lreverse [regexp -all -inline -indices {values\([^;]*\);} $body]] {
            set tab [string range $body {*}$v]
            regsub -all {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $tab "\[format %.6g \[expr {&+$delta}\]\]" t2
            set body [string replace $body {*}$v [subst -nobackslashes -novariables $t2]]
            incr n
        }
        if {!$n} { error "a hold group without tables" }
        append out [string range $text $at [expr {$i - 1}]] $body
        set at $end
    }
    if {$at == 0} { error "no hold constraint in the Liberty" }
    append out [string range $text $at end]
}


# The function check's band (lib/check/sim.tcl sim_verdict): every output within
# the bench's swing of its rail at the end of every vector. On the reference's own
# settled values at tt (one ngspice run each: nand2, a full-swing output, band 10%;
# tg_mux, a TG output, 5%), one output wanting 1 and one wanting 0 moved 1.5% past
# the band's edge FAIL, 1.5% inside it PASS.
# The clocked benches' band (lib/check/seqsim.tcl seq_q_verdict: Q within 10% of
# VDD of its rail at every sample) and the block labs' (lib/check/slice.tcl
# slice_fn_verdict, 5%), on the settled values the reference's one run of make
# test's phase 1 keeps with its figures (lab_measurement: every clocked lab at tt
# and ss, every block's worst case): on each side, the value nearest the band's
# edge moved 1.5% past it FAILs, 1.5% inside it PASSes.
namespace eval ::gate { variable band_cell {nand2 0.10 tg_mux 0.05} }
# the value of an output wanting w (1 or 0) x times the band's width from its rail
proc ::gate::band_value {w vdd band x} {
    expr {$w ? $vdd * (1 - $band * $x) : $vdd * $band * $x}
}
# how far v lies from the rail an output wanting w must reach, toward the band's edge
proc ::gate::off_rail {w vdd v} { expr {$w ? $vdd - $v : $v} }
proc gate_function {} {
    source [file join $::root lib hulvet reference.tcl]
    test "the function check's band: a settled 1 and a settled 0 of nand2 and tg_mux's references moved 1.5% past their swing band fail, 1.5% inside pass; the clocked labs' Q band (10%, tt and ss) and the block labs' (5%, the worst case's settled outputs), on the values of phase 1's runs: the 1 and the 0 nearest the band's edge moved 1.5% past it fail, 1.5% inside pass" {
        set corner tt_025C_1v80
        set vdd [dict get $::T::corners $corner vdd]
        foreach {name sw} $::gate::band_cell {
            set lab [::hv::lab $name]
            set cell [dict get $lab cell]
            set b [dict get $lab bench]
            set d [::hv::build_dir test gates function $name]
            file delete -force $d; file mkdir $d
            file copy [::hv::build_dir cells $cell ${cell}_pex.spice] $d/${cell}_pex.spice
            set truth [::hv::truth_table [file join [::hv::cells_dir] $cell $cell.v] $cell $d]
            set res [::hv::run_bench $d $cell $corner [list $d/${cell}_pex.spice] [list [::hv::sim_fragment $d/${cell}_pex.spice $cell $truth $vdd $b]]]
            # the grader's call: the bench's swing
            set grader_sw [dict get $b swing]
            lassign [::hv::sim_verdict $res $truth $vdd $grader_sw] ok bad
            expect {$ok} "$name: the reference fails its function: $bad"
            lassign $truth ins outs rows
            foreach w {1 0} {
                set key ""
                foreach {k want} $rows { foreach o $outs { if {$key eq "" && [dict get $want $o] eq $w} { set key [string tolower f_${o}_$k] } } }
                expect {$key ne ""} "$name: no vector wants $w"
                foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                    set v [::gate::band_value $w $vdd $sw $x]
                    lassign [::hv::sim_verdict [dict replace $res $key $v] $truth $vdd $grader_sw] ok bad
                    ::gate::expect_verdict "$name $key (wants $w, measured [format %.4f [dict get $res $key]] V) at $v V, band $sw of $vdd V ($bad)" $want $ok
                }
            }
            puts "     $name: band [expr {$sw * 100}]% of $vdd V; a 1 at [format %.4f [::gate::band_value 1 $vdd $sw [expr {1 + $::gate::step}]]] V and a 0 at [format %.4f [::gate::band_value 0 $vdd $sw [expr {1 + $::gate::step}]]] V fail, at [format %.4f [::gate::band_value 1 $vdd $sw [expr {1 - $::gate::step}]]] and [format %.4f [::gate::band_value 0 $vdd $sw [expr {1 - $::gate::step}]]] V pass"
        }
        foreach name [::hv::lab_names] {
            set lab [::hv::lab $name]
            set cases {}
            if {[::hv::lab_is_seq $lab] || [::hv::lab_is_pulse $lab]} {
                set all [lindex [::hv::lab_measurement $lab] 1]
                foreach corner [dict keys $::T::corners] {
                    set vdd [dict get [::hv::corner $corner] vdd]
                    set q [dict get $all $corner q_samples]
                    set bad [::hv::seq_q_verdict $q $vdd]
                    expect {![llength $bad]} "$name at $corner: the reference's Q is off its rail: $bad"
                    foreach w {1 0} {
                        # the sample wanting w nearest the band's edge (q_samples: time, volts, want)
                        set at ""; set i 1
                        foreach {t v want} $q {
                            if {$want eq $w && $v ne "" && ($at eq "" || [::gate::off_rail $w $vdd $v] > [::gate::off_rail $w $vdd [lindex $q $at]])} { set at $i }
                            incr i 3
                        }
                        expect {$at ne ""} "$name at $corner: no sample wants $w"
                        foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                            set v [::gate::band_value $w $vdd $::gate::band_seq $x]
                            set bad [::hv::seq_q_verdict [lreplace $q $at $at $v] $vdd]
                            ::gate::expect_verdict "$name at $corner: Q wanting $w at [lindex $q [expr {$at - 1}]] ns ([lindex $q $at] V, the nearest the edge) at $v V, band $::gate::band_seq of $vdd V ([join $bad {; }])" $want [expr {![llength $bad]}]
                        }
                        lappend cases "$corner $w [format %.4f [lindex $q $at]] V"
                    }
                }
            } elseif {[dict exists $lab block]} {
                set fig [lindex [::hv::lab_measurement $lab] 1]
                lassign [dict get $fig ends] seq ends
                set vdd [dict get $fig vdd]
                set cell [dict get $lab cell]
                set d [::hv::build_dir test gates function $name]
                file delete -force $d; file mkdir $d
                set truth [::hv::slice_truth [file join [::hv::cells_dir] $cell $cell.v] $cell $d $seq]
                lassign $truth ins outs rows
                # the grader's call: the bench's swing
                set grader_sw [dict get $lab bench swing]
                lassign [::hv::slice_fn_verdict $ends $truth $seq $vdd $grader_sw] ok bad
                expect {$ok} "$name: the reference's worst case is off its rails: $bad"
                foreach w {1 0} {
                    set key ""; set j 0
                    foreach k $seq {
                        foreach o $outs {
                            set kj [string tolower f_${o}_$j]
                            if {[dict get $rows $k $o] eq $w && ($key eq "" || [::gate::off_rail $w $vdd [dict get $ends $kj]] > [::gate::off_rail $w $vdd [dict get $ends $key]])} { set key $kj }
                        }
                        incr j
                    }
                    expect {$key ne ""} "$name: no output wants $w"
                    foreach {x want} [list [expr {1 + $::gate::step}] 0 [expr {1 - $::gate::step}] 1] {
                        set v [::gate::band_value $w $vdd $::gate::band_slice $x]
                        lassign [::hv::slice_fn_verdict [dict replace $ends $key $v] $truth $seq $vdd $grader_sw] ok bad
                        ::gate::expect_verdict "$name: $key wanting $w ([dict get $ends $key] V, the nearest the edge) at $v V, band $::gate::band_slice of $vdd V ([join $bad {; }])" $want $ok
                    }
                    lappend cases "$key $w [format %.4f [dict get $ends $key]] V"
                }
            } else continue
            puts "     $name: nearest the edge [join $cases {, }]; each moved 1.5% past the band fails, 1.5% inside passes"
        }
    }
}
