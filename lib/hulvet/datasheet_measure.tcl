# The measured section of the datasheets (lib/hulvet/datasheet.tcl): each lab or
# lab-less cell ("unit") measured at every graded corner beside its kit twin on the
# lab's own bench, in its own folder under build/datasheet/, and kept there with the
# key of its inputs (this file is one of them; the page layout in datasheet.tcl is not).
namespace eval ::ds {}
# Each unit is measured in its own folder, on copies of the extracted netlists
# (the kit's twins are shared between labs with different benches).
proc ::ds::workdir {unit who dir cell} {
    set wd [::hv::build_dir datasheet [string map {: _} $unit] $who]
    file delete -force $wd; file mkdir $wd
    foreach f [list $cell.mag ${cell}_pex.spice $cell.spice] {
        if {[file exists $dir/$f]} { file copy $dir/$f $wd/$f }
    }
    return $wd
}

proc ::ds::corners {} { dict keys $::T::corners }

# logic and tie: the lab's arc on its bench (::hv::measure), ours and the twin
proc ::ds::measure_logic {unit lab} {
    set cell [dict get $lab cell]
    set rd [::hv::ensure_ref $cell]; ::hv::check_ext $rd $cell
    set kit [dict get $lab kit]
    set todo [list $cell [workdir $unit ours $rd $cell] $cell {}]
    if {$kit ne ""} { lappend todo $kit [workdir $unit kit [::hv::kit_dir $kit] $kit] $kit [dict get $lab kit_pins] }
    set rows {}
    foreach corner [corners] {
        foreach {who dir c pm} $todo {
            set f [::hv::measure $lab $dir $c $corner "" $pm]
            lappend rows [dict merge $f [dict create corner $corner who $who area [::hv::cell_area $dir/$c.mag]]]
        }
    }
    return $rows
}

# clocked cells: lib/check/seqsim.tcl's bench of the lab, energy at every corner
# clocked cells: lib/check/seqsim.tcl's bench of the lab at every corner, ours and
# the twin, each session its own process (in parallel). At tt one session holds the
# function and the energy; at another corner the energy runs in a session of its
# own (margin sweep off) and the function with the hold-period sweep in another: in
# one transient the energy copies ride along the sweep's 100 us and made the TSPC
# flop's ss session take over 17 CPU minutes instead of 16 s.
proc ::ds::measure_seq {unit lab} {
    set jobs {}
    foreach corner [corners] {
        foreach who {ours kit} {
            if {$corner eq "tt_025C_1v80"} { lappend jobs [list $who $corner all] } else { lappend jobs [list $who $corner energy] [list $who $corner margin] }
        }
    }
    set ::ds::session_log ""
    ::hv::pool [lmap j $jobs {list tclsh [file join $::hv::root lib hulvet datasheet.tcl] --seqsession $unit {*}$j}] \
        {apply {{cmd text clean} { append ::ds::session_log $text }}}
    set rows {}
    foreach corner [corners] {
        foreach who {ours kit} {
            set parts [expr {$corner eq "tt_025C_1v80" ? {all} : {margin energy}}]
            set r {}
            foreach part $parts {
                set f [session_file $unit $who $corner $part]
                if {![file exists $f]} { ::hv::fail "the $who $corner $part session of $unit measured nothing: $::ds::session_log" }
                set s [::hv::slurp $f]
                if {$r eq ""} { set r $s; continue }
                # the energy session adds its energy and CLK->Q; both verdicts count
                foreach k {clkq_ps e0_fj e50_fj e0_cell_fj e50_cell_fj h0_fj h1_fj e50_fj h0_cell_fj h1_cell_fj e50_cell_fj} {
                    if {[dict exists $s $k]} { dict set r $k [dict get $s $k] }
                }
                dict set r ok [expr {[dict get $r ok] && [dict get $s ok]}]
                dict set r bad [concat [dict get $r bad] [dict get $s bad]]
            }
            lappend rows $r
        }
    }
    return $rows
}

proc ::ds::session_file {unit who corner part} {
    ::hv::build_dir datasheet [string map {: _} $unit] ${who}_${corner}_$part.row
}

# One session of a clocked cell's unit: who ours|kit, part all|energy|margin.
proc ::ds::seq_session {unit who corner part} {
    lassign [split $unit :] what name
    set lab [expr {$what eq "lab" ? [::hv::lab $name] : [lab_of $name]}]
    set cell [dict get $lab cell]
    set b [dict get $lab bench]
    switch -- $part {
        all    { set b [dict merge $b {energy_every_corner 1}] }
        energy { set b [dict merge $b {energy_every_corner 1 margin_max_ns 0}] }
    }
    set vfile [file join [::hv::cells_dir] $cell $cell.v]
    if {$who eq "ours"} {
        set rd [::hv::ensure_ref $cell]; ::hv::check_ext $rd $cell
        set c $cell; set pm {}
    } else {
        set c [dict get $lab kit]; set rd [::hv::kit_dir $c]
        set pm {}
        foreach {a k} [dict get $lab kit_pins] { dict set pm $a $k }
    }
    set dir [workdir $unit ${who}_${corner}_$part $rd $c]
    set f [::hv::seq_measure $dir $c $corner $b $vfile $pm [::hv::seq_pins $cell]]
    set f [dict merge $f [dict create corner $corner who $c area [::hv::cell_area $dir/$c.mag]]]
    ::hv::spit [session_file $unit $who $corner $part] $f
}

# the pulse lab: the pair (pgen + latch) as a flop, and the kit flop it replaces
proc ::ds::measure_pulse {unit lab} {
    dict set lab bench [dict merge [dict get $lab bench] {energy_every_corner 1}]
    set b [dict get $lab bench]
    set rd [::hv::ensure_ref hu_pgen_1]; ::hv::check_ext $rd hu_pgen_1
    set wd [workdir $unit ours $rd hu_pgen_1]
    set fig [::hv::pulse_measure $lab $wd]
    set area [expr {[::hv::cell_area $rd/hu_pgen_1.mag] + [::hv::cell_area [::hv::ensure_ref [dict get $lab partner]]/[dict get $lab partner].mag]}]
    set kit sky130_fd_sc_hd__dfxtp_1
    set kd [workdir $unit kit [::hv::kit_dir $kit] $kit]
    set rows {}
    foreach corner [corners] {
        lappend rows [dict merge [dict get $fig $corner] [dict create corner $corner who "hu_pgen_1 + [dict get $lab partner]" area $area]]
        set f [::hv::seq_measure $kd $kit $corner $b [::hv::pulse_pair_model] {} {CLK D Q {}}]
        lappend rows [dict merge $f [dict create corner $corner who $kit area [::hv::cell_area $kd/$kit.mag]]]
    }
    list $rows [dict get $fig margin]
}

# a block: its lab's worst case (lib/check/slice.tcl), the kit-cell adder beside it
proc ::ds::measure_block {unit lab} {
    set cell [dict get $lab cell]
    set rd [::hv::ensure_ref $cell]; ::hv::check_ext $rd $cell
    set vfile [file join [::hv::cells_dir] $cell $cell.v]
    set kitnet [file join [dict get $lab dir] [dict get $lab kit].spice]
    set rows {}
    foreach corner [corners] {
        set f [::hv::slice_worst $rd/${cell}_pex.spice $cell $vfile $corner]
        lappend rows [dict merge $f [dict create corner $corner who $cell area [::hv::cell_area $rd/$cell.mag]]]
        set f [::hv::slice_worst $kitnet [dict get $lab kit] $vfile $corner]
        lappend rows [dict merge $f [dict create corner $corner who "[dict get $lab kit] (kit cells)" area [lindex [::hv::slice_cell_area $kitnet] 0]]]
    }
    return $rows
}

# tap, fill, decap: the current between the rails (and a decap's capacitance),
# ours and the record's kit twin, extracted alike
proc ::ds::measure_nologic {cell} {
    set rec [::hv::cell_record $cell]
    set rd [::hv::ensure_ref $cell]; ::hv::check_ext $rd $cell
    set todo [list $cell [workdir cell:$cell ours $rd $cell]]
    set kit [::hv::getdef $rec kit ""]
    if {$kit ne ""} { lappend todo $kit [workdir cell:$cell kit [::hv::kit_dir $kit] $kit] }
    set rows {}
    foreach corner [corners] {
        foreach {who dir} $todo {
            lassign [::hv::check_tapdc $dir $who 1e-12 $corner] ok devs i
            set r [dict create corner $corner who $who area [::hv::cell_area $dir/$who.mag] devices $devs rail_a $i]
            if {[dict get $rec kind] eq "decap"} { dict set r cap_ff [decap_cap $dir $who $corner] }
            lappend rows $r
        }
    }
    return $rows
}

# a decap's capacitance between the rails: the charge of a 0 -> VDD ramp of VPWR
# over VDD (as cells/hu_decap_4/measure_cap.tcl's C_avg)
proc ::ds::decap_cap {dir cell corner} {
    set net $dir/${cell}_pex.spice
    set vdd [dict get [::hv::corner $corner] vdd]
    set nl "Vfull f_vdd 0 PWL(0 0 0.5n 0 1.5n $vdd)\n[::hv::instance f $net $cell [::hv::rails_map f f_vdd]]\n"
    set res [::hv::run_bench $dir decap_cap $corner [list $net] [list [dict create netlist $nl meas [list ".meas tran q_full INTEG i(vfull) FROM=0.5n TO=3n"] stop 3]]]
    expr {abs([dict get $res q_full]) / $vdd * 1e15}
}

# The lab a cell is measured on: its own, or for a cell no lab grades (a variant
# added later) a stand-in built from its record: a clocked cell on the flops' bench
# (labs/tspc_dff, as reports/sequentials.md), a logic cell on lab inv's bench with
# its first input and first output as the arc.
proc ::ds::lab_of {cell} {
    set lab [::hv::cell_lab_of $cell]
    if {$lab ne ""} { return $lab }
    set k [kind $cell]
    if {$k ni {logic seq}} { return "" }
    set rec [::hv::cell_record $cell]
    set from [expr {$k eq "seq" ? "tspc_dff" : "inv"}]
    set bench {}
    source [file join $::hv::root labs $from bench.tcl]
    set lab [dict create name "$from (stand-in: no lab grades $cell)" cell $cell cells [list $cell] dir [file join $::hv::root labs $from] bench $bench]
    foreach key $::hv::record_keys { if {[dict exists $rec $key]} { dict set lab $key [dict get $rec $key] } }
    set ins {}; set outs {}
    foreach {n d x y} [dict get $rec pins] { if {$d eq "output"} { lappend outs $n } else { lappend ins $n } }
    dict set lab arc [expr {[llength $ins] && [llength $outs] ? [list [lindex [lsort $ins] 0] [lindex $outs 0]] : {}}]
    return $lab
}

proc ::ds::measure_unit {unit} {
    lassign [split $unit :] what name
    if {$what eq "cell"} {
        set lab [lab_of $name]
        if {$lab eq ""} { return [dict create kind nologic rows [measure_nologic $name]] }
    } else {
        set lab [::hv::lab $name]
    }
    set m [dict create lab $lab]
    if {[dict exists $lab block]} { return [dict merge $m [dict create kind block rows [measure_block $unit $lab]]] }
    if {[kind [dict get $lab cell]] eq "seq"} { return [dict merge $m [dict create kind seq rows [measure_seq $unit $lab]]] }
    if {[::hv::lab_is_pulse $lab]} {
        lassign [measure_pulse $unit $lab] rows margin
        return [dict merge $m [dict create kind pulse rows $rows margin $margin]]
    }
    dict merge $m [dict create kind logic rows [measure_logic $unit $lab]]
}

proc ::ds::unit_file {unit} { ::hv::build_dir datasheet [string map {: _} $unit].txt }

# The key of everything a unit's figures depend on: the builds of its cells, of the
# input drivers and of a block's subcells (their build keys: layout, record,
# template, drawing code), its Verilog models, its lab and bench, the kit twin's
# layout and the measuring code. A unit whose key is unchanged is not re-measured.
proc ::ds::unit_key {unit} {
    lassign [split $unit :] what name
    # the measuring code: every check and hulvet file but the datasheet's page layout
    set files [glob [file join $::hv::root lib check *.tcl] [file join $::hv::root tech *.tcl]]
    lappend files {*}[lsearch -all -inline -not [glob [file join $::hv::root lib hulvet *.tcl]] */datasheet.tcl]
    if {$what eq "cell"} {
        set cells [list $name]; set kits [list [::hv::getdef [::hv::cell_record $name] kit ""]]
        set lab [lab_of $name]
        if {$lab ne ""} { lappend files {*}[glob -type f [file join [dict get $lab dir] *]] }
    } else {
        set lab [::hv::lab $name]
        set cells [dict get $lab cells]; set kits [list [::hv::getdef $lab kit ""]]
        lappend files {*}[glob -type f [file join [dict get $lab dir] *]]
        if {[::hv::lab_is_pulse $lab]} { lappend kits sky130_fd_sc_hd__dfxtp_1 }
    }
    set builds {}
    foreach c [concat $cells hu_inv_1 hu_buf_2 hu_dfxtp_mstg_1] {
        set v [file join [::hv::cells_dir] $c $c.v]
        if {[file exists $v]} { lappend files $v }
        lappend builds [::hv::slurp [file join [::hv::ensure_ref $c] build.key]]
    }
    foreach k $kits {
        set m [::hv::pdk]/libs.ref/sky130_fd_sc_hd/mag/$k.mag
        if {[file exists $m]} { lappend files $m }
    }
    ::hv::hash [list [::hv::files_key $files] $builds]
}
