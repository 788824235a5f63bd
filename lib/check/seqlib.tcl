# Characterization of a clocked cell (record kind seq: an edge-triggered flop,
# optionally with an active-low asynchronous clear) at one corner, from its
# extracted netlist with R and C, in ONE ngspice session:
#   circuit 1 (7 clock slews x 7 loads, alterparam): CLK -> Q rise and fall
#     (delay 50%-50%, transition 20%-80%, internal power = energy from VDD over
#     the edge minus C_load*VDD^2/2, as lib.tcl), CLK internal power with Q
#     steady, input capacitances, and the clear arc RESET_B -> Q if present;
#   circuit 2 (bisection inside the session, 8 halvings of 1.6 ns): setup and
#     hold of D (and recovery and removal of RESET_B) at 3 clock x 2 data slews, the
#     narrowest CLK high and low pulses that still write, and the leakage of
#     each held state. A constraint passes when Q reaches its value no later
#     than 1.1 x its delay with the data long settled (the kit's 10% push-out)
#     and holds it to the end of the window.
# Alone: tclsh lib/check/seqlib.tcl DIR CELL CORNER MAXCAP_PF
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] lib.tcl]

namespace eval ::hv {
    # Constraint tables: 3 x 3 (clock slew x data slew), ns
    variable seq_cslews {0.01 0.1225 0.6507}
    # data slews of the constraint tables, ns
    variable seq_dslews {0.01 0.6507}
    # clock slew of the pulse-width tests (the specify point's slew)
    variable seq_pw_slew 0.053
    variable seq_bisect 8
}

# A cell's kind from its record ("logic" if it states none).
proc ::hv::cell_kind {cell} {
    set rec [cell_record $cell]
    expr {[dict exists $rec kind] ? [dict get $rec kind] : "logic"}
}

# Pins of a flop from its record: clock, data, output, clear (or "").
proc ::hv::seq_pins {cell} {
    set rec [cell_record $cell]
    set clk [dict get $rec clock]
    set rst [expr {[dict exists $rec reset] ? [dict get $rec reset] : ""}]
    set d ""; set q ""
    foreach {n dir x y} [dict get $rec pins] {
        if {$dir eq "output"} { set q $n } elseif {$n ne $clk && $n ne $rst} { set d $n }
    }
    list $clk $d $q $rst
}

# PWL text from a list of {time_expr value} points (times as ngspice expressions in ns).
proc ::hv::seq_pwl {pts} {
    set t {}
    foreach {tm v} $pts { lappend t "'($tm)*1n'" $v }
    return "PWL([join $t])"
}

# ---- circuit 1: the 7 x 7 tables -------------------------------------------
# Each instance: a fast init clock pulse (0.05-0.35 ns) stores Q0, then the
# measured CLK rise at t1 (1 ns, later for heavy loads) with ramp sl/0.6, CLK high for w, falls, low for w.
proc ::hv::seq_deck_tables {net cell pins vdd loads {window 1.0}} {
    variable slews
    lassign $pins clk d q rst
    # t1 (the measured edge) waits for the init pulse's Q to settle into the load
    set t1 @T1@
    set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set text ".param sl=0.05 cl=1e-15 w=8 tone=1\n"
    set fast 0.0167
    # the first clock pulse stores the starting value; at a slow corner (window > 1)
    # a static flop's slave needs longer than 0.3 ns to drive the top load
    set init_end [expr {0.05 + 0.3 * $window}]
    set clkw [list 0 0 0.05 0 [expr {0.05 + $fast}] $vdd $init_end $vdd [expr {$init_end + $fast}] 0 \
        tone 0 "tone+sl*1e9/0.6" $vdd "tone+w" $vdd "tone+w+sl*1e9/0.6" 0]
    # r: Q 0 -> 1, f: Q 1 -> 0, s0/s1: Q steady (the clock's own power)
    set insts {r {0 1} f {1 0} s0 {0 0} s1 {1 1}}
    foreach {n dv} $insts {
        lassign $dv d0 d1
        set map [rails_map $n ${n}_vdd]
        append text "V$n ${n}_vdd 0 $vdd\n"
        append text "V${n}_clk ${n}_clk 0 [seq_pwl $clkw]\n"
        append text "V${n}_d ${n}_d 0 [seq_pwl [list 0 [expr {$d0 * $vdd}] 0.5 [expr {$d0 * $vdd}] [expr {0.5 + $fast}] [expr {$d1 * $vdd}]]]\n"
        dict set map $clk ${n}_clk; dict set map $d ${n}_d; dict set map $q ${n}_q
        if {$rst ne ""} { append text "V${n}_rb ${n}_rb 0 $vdd\n"; dict set map $rst ${n}_rb }
        append text "C${n}_q ${n}_q 0 'cl'\n"
        append text [instance $n $net $cell $map] \n
    }
    # clear arc: Q = 1 stored, RESET_B falls at t1 with the table's slew, CLK low
    # (x) and CLK held high after the storing edge (xh: a flop may clear through
    # other nodes while its clock is high, e.g. a TSPC flop's precharged stage)
    if {$rst ne ""} {
        foreach n {x xh} cw [list [lrange $clkw 0 9] [lrange $clkw 0 5]] {
            set map [rails_map $n ${n}_vdd]
            append text "V$n ${n}_vdd 0 $vdd\n"
            append text "V${n}_clk ${n}_clk 0 [seq_pwl $cw]\n"
            append text "V${n}_d ${n}_d 0 $vdd\n"
            append text "V${n}_rb ${n}_rb 0 [seq_pwl [list 0 $vdd tone $vdd "tone+sl*1e9/0.6" 0 "tone+w" 0 "tone+w+sl*1e9/0.6" $vdd]]\n"
            dict set map $clk ${n}_clk; dict set map $d ${n}_d; dict set map $q ${n}_q; dict set map $rst ${n}_rb
            append text "C${n}_q ${n}_q 0 'cl'\n"
            append text [instance $n $net $cell $map] \n
        }
    }
    set meas {}
    set v v(r_q)
    lappend meas "meas tran dr TRIG v(r_clk) VAL=$h RISE=1 TD=${t1}n TARG v(r_q) VAL=$h RISE=1 TD=${t1}n" \
        "meas tran sr TRIG v(r_q) VAL=$lo RISE=1 TD=${t1}n TARG v(r_q) VAL=$hi RISE=1 TD=${t1}n" \
        "meas tran df TRIG v(f_clk) VAL=$h RISE=1 TD=${t1}n TARG v(f_q) VAL=$h FALL=1 TD=${t1}n" \
        "meas tran sf TRIG v(f_q) VAL=$hi FALL=1 TD=${t1}n TARG v(f_q) VAL=$lo FALL=1 TD=${t1}n" \
        "meas tran er INTEG i(vr) FROM=${t1}n TO=@T2@n" \
        "meas tran ef INTEG i(vf) FROM=${t1}n TO=@T2@n" \
        "meas tran ec0r INTEG i(vs0) FROM=${t1}n TO=@T2@n" \
        "meas tran ec1r INTEG i(vs1) FROM=${t1}n TO=@T2@n" \
        "meas tran ec0f INTEG i(vs0) FROM=@T2@n TO=@T3@n" \
        "meas tran ec1f INTEG i(vs1) FROM=@T2@n TO=@T3@n" \
        "meas tran pcr INTEG i(vs0_clk) FROM=${t1}n TO=@P1@n" \
        "meas tran pcf INTEG i(vs0_clk) FROM=@T2@n TO=@P2@n" \
        "meas tran pdr INTEG i(vr_d) FROM=0.45n TO=0.95n" \
        "meas tran pdf INTEG i(vf_d) FROM=0.45n TO=0.95n"
    if {$rst ne ""} {
        lappend meas "meas tran dx TRIG v(x_rb) VAL=$h FALL=1 TD=${t1}n TARG v(x_q) VAL=$h FALL=1 TD=${t1}n" \
            "meas tran sx TRIG v(x_q) VAL=$hi FALL=1 TD=${t1}n TARG v(x_q) VAL=$lo FALL=1 TD=${t1}n" \
            "meas tran dxh TRIG v(xh_rb) VAL=$h FALL=1 TD=${t1}n TARG v(xh_q) VAL=$h FALL=1 TD=${t1}n" \
            "meas tran sxh TRIG v(xh_q) VAL=$hi FALL=1 TD=${t1}n TARG v(xh_q) VAL=$lo FALL=1 TD=${t1}n" \
            "meas tran ex INTEG i(vx) FROM=${t1}n TO=@T2@n" \
            "meas tran prr INTEG i(vx_rb) FROM=@T2@n TO=@P2@n" \
            "meas tran prf INTEG i(vx_rb) FROM=${t1}n TO=@P1@n"
    }
    set names [lmap m $meas {lindex $m 2}]
    set ctl ""
    foreach s $slews i {0 1 2 3 4 5 6} {
        foreach c $loads j {0 1 2 3 4 5 6} {
            set r [expr {$s / 0.6}]
            set W [expr {1.0 + 2 * $r + 9.0 * $c / [lindex $loads end] * 1.8 / $vdd * $window}]
            set t1 [expr {1.0 + 4.5 * $c / [lindex $loads end] * 1.8 / $vdd * $window}]
            set t2 [expr {$t1 + $W}]; set t3 [expr {$t2 + $W}]
            set map [list @T1@ $t1 @T2@ $t2 @T3@ $t3 @P1@ [expr {$t1 + $r + 0.5}] @P2@ [expr {$t2 + $r + 0.5}]]
            append ctl "alterparam sl=${s}e-9\nalterparam cl=${c}e-12\nalterparam w=$W\nalterparam tone=$t1\nreset\n"
            append ctl "tran 1p ${t3}n 0 [format %.4g [expr {min(0.02, $W / 150)}]]n\n"
            foreach m $meas { append ctl "[string map $map $m]\n" }
            foreach n $names { append ctl "echo HU ${n}_${i}_$j \$&$n\n" }
            append ctl "destroy all\n"
        }
    }
    list $text $ctl
}

# init clock pulse (stores the first data value), then the tested rise at tc
proc ::hv::seq_clkw {V fast tc cr} {
    list 0 0 0.05 0 [expr {0.05 + $fast}] $V 0.35 $V [expr {0.35 + $fast}] 0 $tc 0 "$tc+$cr" $V
}

# ---- circuit 3: leakage of each held state (CLK low or high, D = Q stored) --
# A dynamic node settles for tens of ns after an edge (its charge leaks through
# gmin-free junctions): the supply current is averaged over 150-200 ns, a long
# transient with 1 ns steps once the edges are past.
proc ::hv::seq_deck_leak {net cell pins vdd} {
    lassign $pins clk d q rst
    set V $vdd; set fast 0.0167
    set text "* leakage circuit\n"
    foreach c {0 1} {
        foreach val {0 1} {
            set n lk${c}$val
            set map [rails_map $n ${n}_vdd]
            append text "V$n ${n}_vdd 0 $V\n"
            set cw [list 0 0 0.05 0 [expr {0.05 + $fast}] $V 0.35 $V [expr {0.35 + $fast}] 0]
            if {$c} { lappend cw 1.0 0 [expr {1.0 + $fast}] $V }
            append text "V${n}_clk ${n}_clk 0 [seq_pwl $cw]\nV${n}_d ${n}_d 0 [expr {$val * $V}]\n"
            dict set map $clk ${n}_clk; dict set map $d ${n}_d; dict set map $q ${n}_q
            if {$rst ne ""} { append text "V${n}_rb ${n}_rb 0 $V\n"; dict set map $rst ${n}_rb }
            append text "C${n}_q ${n}_q 0 5f\n[instance $n $net $cell $map]\n"
        }
    }
    set ctl "tran 0.1n 200n 0 1n\n"
    foreach n {lk00 lk01 lk10 lk11} { append ctl "meas tran $n AVG i(v$n) FROM=150n TO=200n\necho HU $n \$&$n\n" }
    list $text $ctl
}

# ---- circuit 2: constraints by bisection, pulse widths, leakage --------------
# Every test instance k has a parameter p$k (ns) and runs in the same transient;
# the control loop halves [lo, hi] of each: hi passes, lo fails.
# window (tech/corners.tcl) widens the constraints' search, +-0.8 ns at the graded
# corners, and moves the tested clock edge later by as much (a slow corner's setup
# with slow edges passes 0.8 ns: hu_dfxtp_tspc_1 at ss_n40C_1v60).
proc ::hv::seq_deck_bisect {net cell pins vdd {window 1.0}} {
    variable seq_cslews; variable seq_dslews; variable seq_pw_slew; variable seq_bisect
    lassign $pins clk d q rst
    set V $vdd; set h [expr {$vdd / 2}]
    set span [expr {0.8 * $window}]
    set tc [expr {2.0 * $window}]; set tend [expr {$tc + 2.5}]; set stop [expr {$tend + 0.1}]
    set fast 0.0167
    # pass/fail at a point needs no 1e-4 accuracy: the halvings resolve 6 ps
    set text "* constraint circuit\n.option reltol=1e-3\n"
    set tests {}
    set k 0
    set add {{k V name clk d q rst rstv clkp dp want checks lo hi ref} {
        upvar text text tests tests net net cell cell
        set map [::hv::rails_map t$k t_vdd]
        dict set map $clk t${k}_clk; dict set map $d t${k}_d; dict set map $q t${k}_q
        append text ".param p$k=$hi\n"
        append text "Vt${k}_clk t${k}_clk 0 [::hv::seq_pwl $clkp]\nVt${k}_d t${k}_d 0 [::hv::seq_pwl $dp]\n"
        if {$rst ne ""} { dict set map $rst t${k}_rb; append text "Vt${k}_rb t${k}_rb 0 [::hv::seq_pwl $rstv]\n" }
        append text "Ct${k}_q t${k}_q 0 5f\n[::hv::instance t$k $net $cell $map]\n"
        lappend tests [dict create k $k name $name want $want checks $checks lo $lo hi $hi ref $ref]
    }}
    append text "Vt_vdd t_vdd 0 $V\n"
    foreach cs $seq_cslews ci {0 1 2} {
        set cr [expr {$cs / 0.6}]
        set c50 "$tc+0.5*$cr"
        foreach ds $seq_dslews di {0 1} {
            set dr [expr {$ds / 0.6}]
            foreach dir {rise fall} {
                set d0 [expr {$dir eq "rise" ? 0 : $V}]; set d1 [expr {$V - $d0}]
                set want [expr {$dir eq "rise" ? 1 : 0}]
                # setup: the data edge p before the clock (50% to 50%); Q takes the new value
                set dp [list 0 $d0 "$c50-p$k-0.5*$dr" $d0 "$c50-p$k+0.5*$dr" $d1]
                apply $add $k $V setup_${dir}_${ci}_$di $clk $d $q $rst [list 0 $V] [seq_clkw $V $fast $tc $cr] $dp $want [list $c50] -$span $span 1
                incr k
                # hold: the data edge p after the clock; Q keeps the value before it
                # (stored first as the opposite, so Q switches at the tested edge)
                set dp [list 0 $d1 0.5 $d1 [expr {0.5 + $fast}] $d0 "$c50+p$k-0.5*$dr" $d0 "$c50+p$k+0.5*$dr" $d1]
                apply $add $k $V hold_${dir}_${ci}_$di $clk $d $q $rst [list 0 $V] [seq_clkw $V $fast $tc $cr] $dp [expr {1 - $want}] [list $c50] -$span $span 1
                incr k
            }
            if {$rst ne ""} {
                # recovery: RESET_B rises p before the clock; D = 1 must be stored
                set rv [list 0 0 "$c50-p$k-0.5*$dr" 0 "$c50-p$k+0.5*$dr" $V]
                apply $add $k $V recovery_rise_${ci}_$di $clk $d $q $rst $rv [seq_clkw $V $fast $tc $cr] [list 0 $V] 1 [list $c50] -$span $span 1
                incr k
                # removal: RESET_B rises p after the clock; Q must stay cleared
                apply $add $k $V removal_rise_${ci}_$di $clk $d $q $rst [list 0 0 "$c50+p$k-0.5*$dr" 0 "$c50+p$k+0.5*$dr" $V] \
                    [seq_clkw $V $fast $tc $cr] [list 0 $V] 0 {} -$span $span 0
                incr k
            }
        }
    }
    # pulse widths at the specify slew: write 1 and 0 through a high pulse of
    # width p, 50% to 50% (CLK rises at tc), and through a low pulse of width p
    # (CLK high from the init pulse on, low at tc); never narrower than the ramp
    set cr [expr {$seq_pw_slew / 0.6}]
    foreach val {1 0} {
        set d0 [expr {(1 - $val) * $V}]; set d1 [expr {$val * $V}]
        set clkp [list 0 0 0.05 0 [expr {0.05 + $fast}] $V 0.35 $V [expr {0.35 + $fast}] 0 $tc 0 "$tc+$cr" $V "$tc+p$k" $V "$tc+$cr+p$k" 0]
        apply $add $k $V pwhigh_$val $clk $d $q $rst [list 0 $V] $clkp [list 0 $d0 0.5 $d0 [expr {0.5 + $fast}] $d1] $val {} $cr 1.5 0
        incr k
        set clkp [list 0 0 0.05 0 [expr {0.05 + $fast}] $V $tc $V "$tc+$cr" 0 "$tc+p$k" 0 "$tc+$cr+p$k" $V]
        apply $add $k $V pwlow_$val $clk $d $q $rst [list 0 $V] $clkp [list 0 $d0 1.5 $d0 [expr {1.5 + $fast}] $d1] $val {} $cr 1.5 0
        incr k
    }
    # leakage: circuit 3 (seq_deck_leak)
    set leaks {}
    # control: run 0 with every p at hi (its reference delay), then the halvings
    # (vectors made before the first analysis live in the const plot, which
    # every later plot sees: the loop's state must be made there)
    set ctl ""
    foreach t $tests {
        set k [dict get $t k]
        append ctl "let lo$k = [dict get $t lo]\nlet hi$k = [dict get $t hi]\nlet tk$k = 0\nlet m$k = 0\n"
    }
    append ctl "let it = 0\ntran 5p ${stop}n 0 0.02n\n"
    foreach t $tests {
        set k [dict get $t k]
        if {[dict get $t ref]} {
            set dirq [expr {[dict get $t want] ? "RISE" : "FALL"}]
            append ctl "meas tran ref$k TRIG v(t${k}_clk) VAL=$h RISE=1 TD=1n TARG v(t${k}_q) VAL=$h $dirq=1 TD=1n\n"
            append ctl "let tk$k = ([lindex [dict get $t checks] 0]) * 1e-9 + 1.1 * ref$k\necho HU ref_[dict get $t name] \$&ref$k\n"
        }
    }
    append ctl "while it < $seq_bisect\n"
    foreach t $tests {
        set k [dict get $t k]
        append ctl "  let m$k = (lo$k + hi$k) / 2\n  alterparam p$k = \$&m$k\n"
    }
    append ctl "  reset\n  tran 5p ${stop}n 0 0.02n\n"
    foreach t $tests {
        set k [dict get $t k]
        set w [dict get $t want]
        append ctl "  meas tran e$k FIND v(t${k}_q) AT=${tend}n\n"
        set cond [expr {$w ? "e$k > [expr {0.9 * $V}]" : "e$k < [expr {0.1 * $V}]"}]
        if {[dict get $t ref]} {
            append ctl "  meas tran a$k FIND v(t${k}_q) AT=\$&tk$k\n"
            append cond [expr {$w ? " & a$k > $h" : " & a$k < $h"}]
        }
        append ctl "  if $cond\n    let hi$k = m$k\n  else\n    let lo$k = m$k\n  end\n"
    }
    append ctl "  let it = it + 1\nend\n"
    foreach t $tests {
        set k [dict get $t k]
        append ctl "echo HU [dict get $t name] \$&hi$k \$&lo$k\n"
    }
    list $text $ctl $tests
}

# A 7 x 7 values() block from results key_i_j (scale, minus offset per load).
proc ::hv::seq_values {res key scale {offset {}} {rows 7} {cols 7}} {
    set out {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $cols} {incr j} {
            set m [string tolower ${key}_${i}_$j]
            if {![dict exists $res $m]} { fail "characterization lost $m: the output did not switch in its window" }
            set v [expr {[dict get $res $m] * $scale}]
            if {$offset ne ""} { set v [expr {$v - [lindex $offset $j]}] }
            lappend row [format %.6g $v]
        }
        lappend out "\"[join $row {, }]\""
    }
    return "values([join $out ", \\\n                        "]);"
}

# The bisected figure of a test (ns): the passing end; widest: the top of its search
# (default: 0.8 for a constraint, 1.5 for a pulse width).
proc ::hv::seq_result {res name {widest ""}} {
    set m [string tolower $name]
    if {![dict exists $res $m]} { fail "characterization lost $name" }
    set v [dict get $res $m]
    set tops [expr {$widest eq "" ? {0.8 1.5} : [list $widest]}]
    if {[llength [lmap t $tops {expr {abs($v - $t) < 1e-9 ? 1 : [continue]}}]]} { fail "$name did not pass even at its widest setting: the cell does not store" }
    return $v
}

# the inputs of a clocked cell's characterization: netlist, layout, record, corner,
# indices, models and the characterizing code (EXTRA: further files of it)
proc ::hv::seq_char_key {dir cell corner maxcap {extra {}}} {
    variable slews; variable seq_cslews; variable seq_dslews
    set here [file join $::hv::root lib check]
    hash [list $cell [corner $corner] $maxcap $slews $seq_cslews $seq_dslews [files_key [list $dir/${cell}_pex.spice $dir/$cell.mag \
        [file join [cells_dir] $cell cell.tcl] $here/seqlib.tcl $here/bench.tcl {*}$extra \
        [pdk]/libs.tech/combined/sky130.lib.spice [pdk]/libs.tech/combined/continuous/models_fet.spice]]]
}
proc ::hv::characterize_seq {dir cell corner maxcap} {
    keyed_char $dir/${cell}__$corner.lib [seq_char_key $dir $cell $corner $maxcap] \
        [list ::hv::characterize_seq_run $dir $cell $corner $maxcap]
}

proc ::hv::characterize_seq_run {dir cell corner maxcap} {
    variable slews; variable seq_cslews; variable seq_dslews
    set pins [seq_pins $cell]
    lassign $pins clk d q rst
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set loads [geometric 0.0005 $maxcap 7]
    set net $dir/${cell}_pex.spice
    lassign [seq_deck_tables $net $cell $pins $vdd $loads [corner_window $corner]] text ctl
    set span [expr {0.8 * [corner_window $corner]}]
    lassign [seq_deck_bisect $net $cell $pins $vdd [corner_window $corner]] text2 ctl2 tests
    # circuit 3 beside the deck, with the same models and options as the others
    lassign [seq_deck_leak $net $cell $pins $vdd] text3 ctl3
    set c3 $dir/seqchar_${cell}_${corner}_3.spice
    spit $c3 "* hulvet seqchar $corner, leakage\n.lib [pdk]/libs.tech/combined/sky130.lib.spice [dict get $c lib]\n.include $net\n.option temp=[dict get $c temp] gmin=1e-15 reltol=1e-4\n$text3\n.end\n"
    set ctl "set noaskquit\n$ctl\nsource @LEAK@\n$ctl2\nsource $c3\n$ctl3"
    set res [run_control $dir seqchar_$cell $corner [list $net] $text $ctl $text2]
    # ns: the passing end of each bisection
    set idx1 "index_1(\"[join $slews {, }]\");"
    set idx2 "index_2(\"[join $loads {, }]\");"
    set cidx "index_1(\"[join $seq_cslews {, }]\");\n                    index_2(\"[join $seq_dslews {, }]\");"
    set half [lmap l $loads {expr {0.5 * $l * $vdd * $vdd}}]
    set L "library (\"${cell}__$corner\") {\n"
    append L "    /* generated by lib/check/seqlib.tcl from the extracted netlist with R and C; one ngspice session, constraints by bisection */\n"
    append L "    delay_model : table_lookup;\n    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
    append L "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n    capacitive_load_unit (1, pf);\n"
    foreach e {input_threshold_pct output_threshold_pct} { foreach dd {rise fall} { append L "    ${e}_$dd : 50;\n" } }
    foreach dd {rise fall} { append L "    slew_lower_threshold_pct_$dd : 20;\n    slew_upper_threshold_pct_$dd : 80;\n" }
    append L "    slew_derate_from_library : 1;\n    nom_process : 1;\n    nom_voltage : $vdd;\n    nom_temperature : [dict get $c temp];\n"
    append L "    operating_conditions (\"$corner\") {\n        process : 1;\n        voltage : $vdd;\n        temperature : [dict get $c temp];\n    }\n"
    append L "    default_operating_conditions : \"$corner\";\n"
    append L "    lu_table_template (\"del_7x7\") {\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append L "    power_lut_template (\"pwr_7x7\") {\n        variable_1 : input_transition_time;\n        variable_2 : total_output_net_capacitance;\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n        index_2(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append L "    power_lut_template (\"pwr_7\") {\n        variable_1 : input_transition_time;\n        index_1(\"1, 2, 3, 4, 5, 6, 7\");\n    }\n"
    append L "    lu_table_template (\"vio_3x2\") {\n        variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;\n        index_1(\"1, 2, 3\");\n        index_2(\"1, 2\");\n    }\n"
    append L "    cell (\"$cell\") {\n        area : [format %.4f [cell_area $dir/$cell.mag]];\n"
    set leaks {}
    foreach {cv val} {0 0 0 1 1 0 1 1} {
        set lk [expr {abs([dict get $res lk$cv$val]) * $vdd * 1e9}]
        lappend leaks $lk
        set when [list [expr {$cv ? $clk : "!$clk"}] [expr {$val ? $d : "!$d"}] [expr {$val ? $q : "!$q"}]]
        append L "        leakage_power () {\n            value : [format %.6g $lk];\n            when : \"[join $when &]\";\n        }\n"
    }
    append L "        cell_leakage_power : [format %.6g [expr {[tcl::mathop::+ {*}$leaks] / [llength $leaks]}]];\n"
    foreach {pg type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        append L "        pg_pin (\"$pg\") {\n            pg_type : $type;\n            voltage_name : \"$pg\";\n        }\n"
    }
    append L "        ff (\"IQ\", \"IQ_N\") {\n            clocked_on : \"$clk\";\n            next_state : \"$d\";\n"
    if {$rst ne ""} { append L "            clear : \"!$rst\";\n" }
    append L "        }\n"
    # input capacitances at the third slew, lightest load (pF)
    set cap {{key} { upvar res res vdd vdd; expr {abs([dict get $res [string tolower ${key}_2_0]]) / $vdd * 1e12} }}
    set ccr [apply $cap pcr]; set ccf [apply $cap pcf]
    set cdr [apply $cap pdr]; set cdf [apply $cap pdf]
    set pwh [expr {max([seq_result $res pwhigh_1], [seq_result $res pwhigh_0])}]
    set pwl [expr {max([seq_result $res pwlow_1], [seq_result $res pwlow_0])}]
    append L "        pin (\"$clk\") {\n            direction : input;\n            clock : true;\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
    append L "            capacitance : [format %.6g [expr {($ccr + $ccf) / 2}]];\n            rise_capacitance : [format %.6g $ccr];\n            fall_capacitance : [format %.6g $ccf];\n"
    # the clock's slew is limited to the top of the constraint tables: a TSPC
    # flop's hold grows with a slow clock edge, and beyond 0.65 ns it is not measured
    append L "            max_transition : [lindex $seq_cslews end];\n"
    append L "            min_pulse_width_high : [format %.4f $pwh];\n            min_pulse_width_low : [format %.4f $pwl];\n"
    # the clock's own power (Q steady, mean of Q = 0 and Q = 1), per edge
    append L "            internal_power () {\n"
    foreach {grp k0 k1} {rise_power ec0r ec1r fall_power ec0f ec1f} {
        set row {}
        foreach i {0 1 2 3 4 5 6} {
            lappend row [format %.6g [expr {-$vdd * 1e12 * ([dict get $res [string tolower ${k0}_${i}_0]] + [dict get $res [string tolower ${k1}_${i}_0]]) / 2}]]
        }
        append L "                $grp (\"pwr_7\") {\n                    $idx1\n                    values(\"[join $row {, }]\");\n                }\n"
    }
    append L "            }\n        }\n"
    append L "        pin (\"$d\") {\n            direction : input;\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
    append L "            capacitance : [format %.6g [expr {($cdr + $cdf) / 2}]];\n            rise_capacitance : [format %.6g $cdr];\n            fall_capacitance : [format %.6g $cdf];\n"
    append L "            max_transition : [lindex $seq_dslews end];\n"
    foreach type {setup hold} {
        append L "            timing () {\n                related_pin : \"$clk\";\n                timing_type : ${type}_rising;\n"
        foreach edge {rise fall} {
            set rows {}
            foreach ci {0 1 2} {
                lappend rows "\"[join [lmap di {0 1} {format %.6g [seq_result $res ${type}_${edge}_${ci}_$di $span]}] {, }]\""
            }
            append L "                ${edge}_constraint (\"vio_3x2\") {\n                    $cidx\n                    values([join $rows {, }]);\n                }\n"
        }
        append L "            }\n"
    }
    append L "        }\n"
    if {$rst ne ""} {
        set crr [apply $cap prr]; set crf [apply $cap prf]
        append L "        pin (\"$rst\") {\n            direction : input;\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append L "            capacitance : [format %.6g [expr {($crr + $crf) / 2}]];\n            rise_capacitance : [format %.6g $crr];\n            fall_capacitance : [format %.6g $crf];\n"
        # as D's: recovery and removal are measured up to the constraint tables' slew
        append L "            max_transition : [lindex $seq_dslews end];\n"
        foreach type {recovery removal} {
            set rows {}
            foreach ci {0 1 2} {
                lappend rows "\"[join [lmap di {0 1} {format %.6g [seq_result $res ${type}_rise_${ci}_$di $span]}] {, }]\""
            }
            append L "            timing () {\n                related_pin : \"$clk\";\n                timing_type : ${type}_rising;\n"
            append L "                rise_constraint (\"vio_3x2\") {\n                    $cidx\n                    values([join $rows {, }]);\n                }\n            }\n"
        }
        append L "        }\n"
    }
    # max_capacitance: the load at which Q's slower edge (sharpest clock) reaches max_transition
    set maxtr $::hv::max_transition
    set mc [lindex $loads end]; set prev_t 0.0; set prev_c 0.0
    foreach cl $loads j {0 1 2 3 4 5 6} {
        set t [expr {max([dict get $res sr_0_$j], [dict get $res sf_0_$j]) * 1e9}]
        if {$t >= $maxtr} { set mc [expr {$j == 0 ? $cl : $prev_c + ($maxtr - $prev_t) / ($t - $prev_t) * ($cl - $prev_c)}]; break }
        set prev_t $t; set prev_c $cl
    }
    append L "        pin (\"$q\") {\n            direction : output;\n            function : \"IQ\";\n            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n            max_capacitance : [format %.5g $mc];\n"
    append L "            timing () {\n                related_pin : \"$clk\";\n                timing_type : rising_edge;\n                timing_sense : non_unate;\n"
    foreach {grp key} {cell_rise dr rise_transition sr cell_fall df fall_transition sf} {
        append L "                $grp (\"del_7x7\") {\n                    $idx1\n                    $idx2\n                    [seq_values $res $key 1e9]\n                }\n"
    }
    append L "            }\n"
    if {$rst ne ""} {
        # the clear arc: at each point the slower of the two clock states (dxw, sxw)
        for {set i 0} {$i < 7} {incr i} {
            for {set j 0} {$j < 7} {incr j} {
                set w [expr {[dict exists $res dxh_${i}_$j] && (![dict exists $res dx_${i}_$j]
                    || [dict get $res dxh_${i}_$j] > [dict get $res dx_${i}_$j]) ? "xh" : "x"}]
                foreach k {d s} {
                    if {[dict exists $res ${k}${w}_${i}_$j]} { dict set res ${k}xw_${i}_$j [dict get $res ${k}${w}_${i}_$j] }
                }
            }
        }
        append L "            timing () {\n                related_pin : \"$rst\";\n                timing_type : clear;\n                timing_sense : positive_unate;\n"
        foreach {grp key} {cell_fall dxw fall_transition sxw} {
            append L "                $grp (\"del_7x7\") {\n                    $idx1\n                    $idx2\n                    [seq_values $res $key 1e9]\n                }\n"
        }
        append L "            }\n"
    }
    append L "            internal_power () {\n                related_pin : \"$clk\";\n"
    foreach {grp key} {rise_power er fall_power ef} {
        append L "                $grp (\"pwr_7x7\") {\n                    $idx1\n                    $idx2\n                    [seq_values $res $key [expr {-$vdd * 1e12}] $half]\n                }\n"
    }
    append L "            }\n"
    if {$rst ne ""} {
        append L "            internal_power () {\n                related_pin : \"$rst\";\n"
        append L "                fall_power (\"pwr_7x7\") {\n                    $idx1\n                    $idx2\n                    [seq_values $res ex [expr {-$vdd * 1e12}] $half]\n                }\n            }\n"
    }
    append L "        }\n    }\n}\n"
    set file $dir/${cell}__$corner.lib
    spit $file $L
    list $file [dict get $res _wall_s]
}

# The specify block of a flop from its tt Liberty: CLK -> Q (and the clear arc)
# and setup/hold (recovery/removal), each at its stated point (lib/hulvet/views.tcl).
proc ::hv::seq_specify {libfile cell} {
    lassign [seq_pins $cell] clk d q rst
    set lines {}
    foreach g [timing_groups [slurp $libfile]] {
        lassign $g pin rel type sense chunk
        switch $type {
            rising_edge {
                lappend lines "        (posedge $clk => ($q +: $d)) = ([specify_delay $chunk cell_rise], [specify_delay $chunk cell_fall]);"
            }
            clear {
                set f [specify_delay $chunk cell_fall]
                lappend lines "        (negedge $rst => ($q +: 1'b0)) = ($f, $f);"
            }
            setup_rising - hold_rising - recovery_rising - removal_rising { dict set con $type [specify_limit $chunk] }
        }
    }
    lappend lines "        \$setuphold(posedge $clk, $d, [dict get $con setup_rising], [dict get $con hold_rising]);"
    if {$rst ne ""} {
        lappend lines "        \$recrem(posedge $rst, posedge $clk, [dict get $con recovery_rising], [dict get $con removal_rising]);"
    }
    join $lines \n
}

# The committed views of a flop (lib/hulvet/views.tcl dispatches here on kind seq).
proc ::hv::write_views_seq {cell into} {
    set rd [ensure_ref $cell]
    file copy -force $rd/$cell.lef $into/$cell.lef
    if {![file exists $rd/${cell}_pex.spice] || [file mtime $rd/${cell}_pex.spice] < [file mtime $rd/$cell.gds]} {
        check_ext $rd $cell
    }
    set rec [cell_record $cell]
    set maxcap [dict get $rec top_load_pf]
    foreach corner [dict keys $::T::corners] {
        lassign [characterize_seq $rd $cell $corner $maxcap] file wall
        file copy -force $file $into/[file tail $file]
        puts [format "%-16s %-14s %5.1f s in ngspice" $cell $corner $wall]
        spit [build_dir char_times $cell.$corner] $wall
    }
    set vfile [file join [cells_dir] $cell $cell.v]
    set spec [seq_specify $into/${cell}__tt_025C_1v80.lib $cell]
    set v [slurp $vfile]
    regsub {(// BEGIN generated delays[^\n]*\n).*?([ \t]*// END generated delays)} $v "\\1$spec\n\\2" v
    spit $into/$cell.v $v
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell corner maxcap
    lassign [::hv::characterize_seq [file normalize $dir] $cell $corner $maxcap] file wall
    puts "$file ([format %.1f $wall] s in ngspice)"
}
