# Benches of a clocked cell (record kind seq), extracted with R and C, ONE ngspice
# session per corner:
#   function  (every corner) a fixed sequence that stores 0 and 1, holds through
#             idle cycles (D toggling while CLK is high, the clock stopped low and
#             stopped high) and, where the cell has a reset, clears while CLK is
#             high and while it is low (held across an edge, released while CLK
#             is high: Q stays 0 until the next edge); Q is sampled
#             before every clock edge and compared with the cell's Verilog model
#             run in Icarus on the same sequence.
#   energy    (tt) energy per clock cycle at 0% data activity (D held 0, D held 1:
#             their mean) and 50% (a fixed-seed shuffle of 16 toggles in 32
#             cycles), after 4 warm-up cycles: CLK from hu_buf_2, D from hu_inv_1,
#             counting every supply: the cell's, the drivers' and the ideal sources
#             that drive the drivers (VDD x the charge they deliver), and the
#             source holding RESET_B high where there is one; CLK -> Q
#             at the cell's pins (mean of the first rise and fall of Q).
#   margin    (ss) the lowest clock frequency that still holds: after storing 0
#             (1), one clock period T at 50% duty with D held; the value is lost
#             when Q crosses VDD/2 before the next edge. Periods 10 ns .. 100 us, decades.
# Alone: tclsh lib/check/seqsim.tcl DIR CELL CORNER [LAB]
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] ext.tcl]
source [file join [file dirname [info script]] seqlib.tcl]

namespace eval ::hv {
    variable seq_periods_ns {10 100 1000 10000 100000}
    variable seq_drivers {hu_buf_2 hu_inv_1}
}

# The function sequence: events {t_ns pin value} and the sample times (ns, just
# before each rising edge and at the end), for clock period P.
proc ::hv::seq_sequence {pins P {glitch {0.15 0.35}}} {
    lassign $pins clk d q rst
    set ev {}; set samples {}
    set t 0.0
    # cycle list: {D value, what happens} ; each cycle starts with CLK low
    set cycles {1 0 0 1 1 0 1 idle_low 0 idle_high 1 glitch 0 glitch 1 0}
    # a reset: cleared while CLK is high (released while it is low), then cleared
    # while CLK is low, held low across a rising edge with D = 1 and released while
    # CLK is high: Q must stay 0 until the next edge (an async clear, not a sync one)
    if {$rst ne ""} { set cycles [concat $cycles {1 clear 1 clear_low 1 1}] }
    set dv 0; set rv 1
    lappend ev [list 0 $clk 0] [list 0 $d 0]
    if {$rst ne ""} { lappend ev [list 0 $rst 1] }
    foreach c $cycles {
        set len $P
        switch -- $c {
            0 - 1 { set dv $c; lappend ev [list [expr {$t + 0.1 * $P}] $d $dv] }
            idle_low { set len [expr {4 * $P}] }
            idle_high {}
            glitch {}
            clear {}
            clear_low {}
        }
        # the clock: low for the first half, high for the second (idle_low: low
        # for 3.5 P; idle_high: the high phase lasts 3.5 P)
        set rise [expr {$t + ($c eq "idle_low" ? 3.5 * $P : 0.5 * $P)}]
        lappend samples [expr {$rise - 0.05 * $P}]
        lappend ev [list $rise $clk 1]
        if {$c eq "idle_high"} { set len [expr {4 * $P}] }
        set fall [expr {$t + $len}]
        if {$c eq "glitch"} {
            # D flips and returns while CLK is high: the flop must ignore it
            lappend ev [list [expr {$rise + [lindex $glitch 0] * $P}] $d [expr {1 - $dv}]] [list [expr {$rise + [lindex $glitch 1] * $P}] $d $dv]
        }
        if {$c eq "clear"} {
            lappend ev [list [expr {$rise + 0.2 * $P}] $rst 0] [list [expr {$fall + 0.3 * $P}] $rst 1]
        }
        if {$c eq "clear_low"} {
            # 0.4 P to clear before the sample, RESET_B released 0.45 P after the edge
            # (a clear and a removal slower than the kit's dfrtp_1 at ss still pass)
            lappend ev [list [expr {$t + 0.05 * $P}] $rst 0] [list [expr {$rise + 0.45 * $P}] $rst 1]
        }
        lappend ev [list $fall $clk 0]
        set t $fall
    }
    lappend samples [expr {$t + 0.4 * $P}]
    list $ev $samples [expr {$t + 0.5 * $P}]
}

# The Verilog model on the same sequence (Icarus): Q at each sample, 0/1/x.
proc ::hv::seq_model {vfile cell pins ev samples dir} {
    need iverilog
    lassign $pins clk d q rst
    set ins [list $clk $d {*}[expr {$rst eq "" ? {} : [list $rst]}]]
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach i $ins { append tb "reg $i;\n" }
    append tb "wire $q;\n$cell dut ([join [lmap x [concat $ins $q] {string cat .$x ( $x )}] {, }]);\n"
    set all {}
    foreach e $ev { lappend all [list [lindex $e 0] "[lindex $e 1] = [lindex $e 2];"] }
    foreach s $samples { lappend all [list $s "\$display(\"S %b\", $q);"] }
    set all [lsort -real -index 0 $all]
    append tb "initial begin\n"
    set now 0.0
    foreach a $all {
        lassign $a tm act
        set dt [expr {$tm - $now}]
        append tb [format "  #%.4f %s\n" $dt $act]
        set now $tm
    }
    append tb "  \$finish;\nend\nendmodule\n"
    spit $dir/tbseq_$cell.v $tb
    set log [run iverilog -o $dir/tbseq_$cell.vvp $dir/tbseq_$cell.v $vfile]
    if {$::hv::rc} { fail "the Verilog model of $cell does not compile: $log" }
    set out [run vvp -n $dir/tbseq_$cell.vvp]
    set vals [lmap {- v} [regexp -all -inline -line {^S (\S+)$} $out] {set v}]
    if {[llength $vals] != [llength $samples]} { fail "the Verilog model of $cell gave [llength $vals] of [llength $samples] samples" }
    return $vals
}

# PWL of one pin from the events (edges of ramp tr ns).
proc ::hv::seq_events_pwl {ev pin vdd tr} {
    set pts {}
    foreach e [lsort -real -index 0 [lsearch -all -inline -index 1 $ev $pin]] {
        lassign $e t - v
        if {![llength $pts]} { lappend pts 0 [expr {$v * $vdd}]; set prev $v; continue }
        if {$v == $prev} continue
        lappend pts ${t}n [expr {$prev * $vdd}] [expr {$t + $tr}]n [expr {$v * $vdd}]
        set prev $v
    }
    return "PWL([join $pts])"
}

# 32 cycles with exactly 16 toggles of D, shuffled by a fixed seed.
proc ::hv::seq_random_bits {seed n toggles} {
    expr {srand($seed)}
    set t [concat [lrepeat $toggles 1] [lrepeat [expr {$n - $toggles}] 0]]
    for {set i [expr {$n - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int(rand() * ($i + 1))}]
        set x [lindex $t $i]; lset t $i [lindex $t $j]; lset t $j $x
    }
    set v 0; set bits {}
    foreach x $t { set v [expr {$v ^ $x}]; lappend bits $v }
    return $bits
}

# Driver netlists (built and extracted once).
proc ::hv::seq_driver_nets {} {
    variable seq_drivers
    lmap c $seq_drivers { ref_pex $c }
}

# One instance of the cell driven through hu_buf_2 (CLK) and hu_inv_1 (D) from
# ideal sources; its own supplies. dbits: D before each of the n cycles.
proc ::hv::seq_driven {n net cell pinmap pins vdd P dbits load tr} {
    lassign $pins clk d q rst
    set text "V${n}_vc ${n}_vc 0 $vdd\nV${n}_vd ${n}_vd 0 $vdd\n"
    # clock source: period P, rising at P/2 of each cycle
    set cyc [llength $dbits]
    append text "V${n}_cs ${n}_cs 0 PULSE(0 $vdd [expr {0.5 * $P}]n ${tr}n ${tr}n [expr {0.5 * $P - $tr}]n ${P}n)\n"
    # data source: inverted (hu_inv_1 inverts it back), changes at 0.1 P of each cycle
    set pts [list 0 [expr {(1 - [lindex $dbits 0]) * $vdd}]]
    set prev [lindex $dbits 0]
    set k 0
    foreach b $dbits {
        if {$b != $prev} {
            set t [expr {$k * $P + 0.1 * $P}]
            lappend pts ${t}n [expr {(1 - $prev) * $vdd}] [expr {$t + $tr}]n [expr {(1 - $b) * $vdd}]
            set prev $b
        }
        incr k
    }
    append text "V${n}_ds ${n}_ds 0 PWL([join $pts])\n"
    append text "X${n}_cb ${n}_cs ${n}_clk ${n}_vd ${n}_vd 0 0 hu_buf_2_drv\n"
    append text "X${n}_di ${n}_ds ${n}_d ${n}_vd ${n}_vd 0 0 hu_inv_1_drv\n"
    set map [rails_map $n ${n}_vc]
    dict set map [pin_as $pinmap $clk] ${n}_clk; dict set map [pin_as $pinmap $d] ${n}_d; dict set map [pin_as $pinmap $q] ${n}_q
    if {$rst ne ""} { append text "V${n}_rb ${n}_rb 0 $vdd\n"; dict set map [pin_as $pinmap $rst] ${n}_rb }
    append text "C${n}_q ${n}_q 0 ${load}f\n[instance $n $net $cell $map]\n"
    return $text
}
proc ::hv::pin_as {pinmap p} { expr {$pinmap ne "" && [dict exists $pinmap $p] ? [dict get $pinmap $p] : $p} }

# Driver subcircuits with fixed port order (A out VPWR VPB VGND VNB), so the
# bench does not depend on the extracted port order.
proc ::hv::seq_driver_wrappers {nets} {
    set t ""
    foreach c {hu_buf_2 hu_inv_1} out {X Y} netf $nets {
        set map [dict create A a $out y VPWR vp VPB vb VGND vg VNB vn]
        append t ".subckt ${c}_drv a y vp vb vg vn\n[instance w $netf $c $map]\n.ends\n"
    }
    return $t
}

# Run the benches of DIR/CELL at CORNER. opts: the lab's bench (load_ff, slew_ns,
# period_ns, seed). Returns a dict: ok bad [clkq_ps e0_fj e50_fj] [fmin_mhz held_ns].
proc ::hv::seq_measure {dir cell corner opts {vfile ""} {pinmap ""} {pins ""}} {
    variable seq_periods_ns
    set net $dir/${cell}_pex.spice
    if {$pins eq ""} { set pins [seq_pins $cell] }
    lassign $pins clk d q rst
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set P [dict get $opts period_ns]
    set load [dict get $opts load_ff]
    set tr [expr {[dict get $opts slew_ns] / 0.8}]
    set h [expr {$vdd / 2}]
    set drv [seq_driver_nets]
    set text [seq_driver_wrappers $drv]
    set meas {}
    # --- function (ideal sources, the cell's own pins)
    lassign [seq_sequence $pins $P [getdef $opts glitch {0.15 0.35}]] ev samples stop
    set map [rails_map f f_vdd]
    append text "Vf_vdd f_vdd 0 $vdd\n"
    foreach p [list $clk $d {*}[expr {$rst eq "" ? {} : [list $rst]}]] {
        append text "Vf_$p f_$p 0 [seq_events_pwl $ev $p $vdd $tr]\n"
        dict set map [pin_as $pinmap $p] f_$p
    }
    dict set map [pin_as $pinmap $q] f_$q
    append text "Cf_q f_$q 0 ${load}f\n[instance f $net $cell $map]\n"
    set k 0
    foreach s $samples { lappend meas ".meas tran fs_$k FIND v(f_$q) AT=${s}n"; incr k }
    set tend $stop
    # energy and CLK->Q are graded at tt; a datasheet (opts energy_every_corner 1)
    # measures them at every corner on the same bench
    set energy_here [expr {$corner eq "tt_025C_1v80" || [getdef $opts energy_every_corner 0]}]
    if {$energy_here} {
        # --- energy: 4 warm-up cycles, then 32 measured
        set bits [seq_random_bits [dict get $opts seed] 32 16]
        set warm 4
        foreach {n dbits} [list h0 [lrepeat 36 0] h1 [lrepeat 36 1] e50 [concat {0 1 0 1} $bits]] {
            append text [seq_driven $n $net $cell $pinmap $pins $vdd $P $dbits $load $tr]
            set t0 [expr {$warm * $P}]; set t1 [expr {($warm + 32) * $P}]
            foreach src [expr {$rst eq "" ? {vc vd} : {vc vd rb}}] { lappend meas ".meas tran ${n}_$src INTEG i(v${n}_$src) FROM=${t0}n TO=${t1}n" }
            foreach src {cs ds} { lappend meas ".meas tran ${n}_$src INTEG par('max(-i(v${n}_$src),0)') FROM=${t0}n TO=${t1}n" }
            set tend [expr {max($tend, $t1 + 0.1)}]
        }
        # CLK -> Q at the cell's pins in the 50% run: the first Q rise and fall after warm-up
        set tw [expr {$warm * $P}]
        lappend meas ".meas tran cq_r TRIG v(e50_clk) VAL=$h RISE=[expr {[first_edge $bits 1] + 1}] TD=${tw}n TARG v(e50_$q) VAL=$h RISE=1 TD=${tw}n" \
                     ".meas tran cq_f TRIG v(e50_clk) VAL=$h RISE=[expr {[first_edge $bits 0] + 1}] TD=${tw}n TARG v(e50_$q) VAL=$h FALL=1 TD=${tw}n"
    }
    # energy: a 10 ps step bound instead of the 2 ps default (72 ns of three driven
    # flops took 44 s, now 13 s); against 2 ps, measured on hu_dfxtp_tspc_1 at tt:
    # CLK->Q within 0.07%, each supply's charge per 32 cycles within 0.13% (the
    # clock source's own within 1.2%), far inside the 10% energy budget
    set tmax [expr {$energy_here ? 0.01 : ""}]
    if {$corner eq "ss_100C_1v60"} {
        # --- margin: for each period, store 0 / 1 at 1 ns, one period T, check Q
        # a static cell's bench may stop the sweep at its bound (margin_max_ns)
        set periods [lsearch -all -inline -not -exact [lmap T $seq_periods_ns {expr {$T <= [getdef $opts margin_max_ns 1e9] ? $T : "-"}}] -]
        foreach T $periods i [lsearch -all $periods *] {
            foreach val {0 1} {
                set n m${i}_$val
                set m [rails_map $n m_vdd]
                set r1 1.0; set f1 [expr {$r1 + 0.5 * $T}]; set r2 [expr {$r1 + $T}]
                append text "V${n}_clk ${n}_clk 0 PWL(0 0 ${r1}n 0 [expr {$r1 + $tr}]n $vdd ${f1}n $vdd [expr {$f1 + $tr}]n 0 ${r2}n 0 [expr {$r2 + $tr}]n $vdd)\n"
                append text "V${n}_d ${n}_d 0 [expr {$val * $vdd}]\n"
                dict set m [pin_as $pinmap $clk] ${n}_clk; dict set m [pin_as $pinmap $d] ${n}_d; dict set m [pin_as $pinmap $q] ${n}_q
                if {$rst ne ""} { dict set m [pin_as $pinmap $rst] m_vdd }
                append text "C${n}_q ${n}_q 0 ${load}f\n[instance $n $net $cell $m]\n"
                set from [expr {$r1 + 0.8}]; set to [expr {$r2 + 0.5 * $tr}]
                lappend meas ".meas tran ${n}_x [expr {$val ? "MIN" : "MAX"}] v(${n}_q) FROM=${from}n TO=${to}n"
                set tend [expr {max($tend, $r2 + 1.0)}]
            }
        }
        append text "Vm_vdd m_vdd 0 $vdd\n"
        # edges are breakpoints; between them only leakage moves (a datasheet
        # measures energy at ss in a run of its own: margin_max_ns 0)
        if {$tmax eq ""} { set tmax 20 }
    }
    set frag [dict create netlist $text meas $meas stop $tend]
    if {$tmax ne ""} { dict set frag tmax $tmax }
    set res [run_bench $dir seq_$cell $corner [concat [list $net] $drv] [list $frag]]
    # --- verdicts
    if {$vfile eq ""} { set vfile [file join [cells_dir] $cell $cell.v] }
    set want [seq_model $vfile [lindex [file split $vfile] end-1] [seq_pins [lindex [file split $vfile] end-1]] $ev $samples $dir]
    # Q at each sample, kept with the figures (make test's gates:function judges
    # the reference's again at the band's edge)
    set q_samples {}
    set k 0
    foreach s $samples w $want { lappend q_samples $s [getdef $res fs_$k ""] $w; incr k }
    set bad [seq_q_verdict $q_samples $vdd]
    set fig [dict create ok [expr {![llength $bad]}] bad $bad q_samples $q_samples wall_s [dict get $res _wall_s]]
    if {$energy_here} {
        # h0, h1: D held 0, held 1 (0% activity is their mean); e50: 50%
        foreach n {h0 h1 e50} {
            set e 0.0
            foreach src [expr {$rst eq "" ? {vc vd} : {vc vd rb}}] { set e [expr {$e - [getdef $res ${n}_$src] * $vdd}] }
            foreach src {cs ds} { set e [expr {$e + [getdef $res ${n}_$src] * $vdd}] }
            dict set fig ${n}_fj [expr {$e / 32 * 1e15}]
            # the cell's own supply alone (what its Liberty's power accounts for)
            dict set fig ${n}_cell_fj [expr {-[getdef $res ${n}_vc] * $vdd / 32 * 1e15}]
        }
        dict set fig e0_fj [expr {([dict get $fig h0_fj] + [dict get $fig h1_fj]) / 2}]
        dict set fig e0_cell_fj [expr {([dict get $fig h0_cell_fj] + [dict get $fig h1_cell_fj]) / 2}]
        if {[dict exists $res cq_r] && [dict exists $res cq_f]} {
            dict set fig clkq_ps [expr {([dict get $res cq_r] + [dict get $res cq_f]) / 2 * 1e12}]
        }
    }
    if {$corner eq "ss_100C_1v60"} {
        # the longest period that holds both values, and the first that loses one
        set held ""; set lost ""
        foreach T $periods i [lsearch -all $periods *] {
            set x0 [getdef $res m${i}_0_x ""]; set x1 [getdef $res m${i}_1_x ""]
            if {$x0 ne "" && $x1 ne "" && $x0 < $h && $x1 > $h} { if {$lost eq ""} { set held $T } } elseif {$lost eq ""} { set lost $T }
        }
        dict set fig held_ns $held
        dict set fig lost_ns $lost
        dict set fig fmin_mhz [expr {$held eq "" ? "" : 1e3 / $held}]
    }
    return $fig
}

# The function band: Q at each sample (q_samples: time ns, volts, the model's
# 0/1/x) within 10% of VDD of the rail the model gives (x is not judged). The
# lines of the samples off their rail.
proc ::hv::seq_q_verdict {q_samples vdd} {
    set bad {}
    set k 0
    foreach {s v w} $q_samples {
        if {$v eq ""} { lappend bad "sample $k not measured" } elseif {$w in {0 1}} {
            if {($w && $v < 0.9 * $vdd) || (!$w && $v > 0.1 * $vdd)} {
                lappend bad [format "at %.2f ns Q = %.3f V, the model says %s" $s $v $w]
            }
        }
        incr k
    }
    return $bad
}

# the first measured cycle (0-based) whose edge changes the stored value to v (the
# warm-up leaves 1 stored)
proc ::hv::first_edge {bits v} {
    set prev 1
    set i 0
    foreach b $bits {
        if {$b == $v && $prev != $v} { return $i }
        set prev $b; incr i
    }
    fail "the random sequence never stores $v"
}

if {[info script] eq $::argv0} {
    lassign $argv dir cell corner
    set opts {period_ns 2 slew_ns 0.05 load_ff 6.7 seed 11}
    puts [::hv::seq_measure [file normalize $dir] $cell $corner $opts]
}
