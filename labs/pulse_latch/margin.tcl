# Margin test of the pulsed latch (lab pulse_latch), on R+C extracted netlists:
#   pulse width  hu_pgen_1's P at 50% VDD, CLK from a real hu_inv_1, P loaded by
#                the latch's GATE (a real latch instance), at each corner
#   min write    the narrowest GATE pulse (50% VDD width, edges shaped like the
#                pgen's) that still writes hu_dlxtp_pulse_1 both ways at ss, D
#                from a real hu_inv_1 set up 0.3 ns before the pulse
#   margin       pulse width at ss >= margin_ratio x min write at ss (bench.tcl)
# Alone: tclsh labs/pulse_latch/margin.tcl [PGEN_PEX LATCH_PEX]
#   (default: the references' extractions, built if missing); exits 1 on FAIL.
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. .. lib hulvet base.tcl] }
foreach f {bench ext} { source [file join $::hv::root lib check $f.tcl] }

# P's width and peak at one corner. pgen, latch: {netlist cell}; inv: hu_inv_1 netlist.
proc ::hv::pulse_width {dir pgen latch inv corner} {
    set vdd [dict get [corner $corner] vdd]
    lassign $pgen pnet pcell; lassign $latch lnet lcell
    set r [rails_map X vdd]
    set text "VDD vdd 0 $vdd
VIN in 0 pulse(0 $vdd 0.5n 50p 50p 1.5n 3n)
[instance DRV $inv hu_inv_1 [dict merge $r {A in Y ckb}]]
[instance DRV2 $inv hu_inv_1 [dict merge $r {A ckb Y clk}]]
[instance PG $pnet $pcell [dict merge $r {CLK clk P p}]]
[instance LA $lnet $lcell [dict merge $r {GATE p D 0 Q q}]]
"
    set h [expr {$vdd / 2.0}]
    set meas [list \
        ".meas tran pw trig v(p) val=$h rise=2 targ v(p) val=$h fall=2" \
        ".meas tran pmax max v(p) from=3.4n to=4.5n" \
        ".meas tran tck when v(clk)=$h rise=2" \
        ".meas tran tp when v(p)=$h rise=2"]
    set res [run_bench $dir pgen $corner [list $pnet $lnet $inv] [list [dict create netlist $text meas $meas stop 6]]]
    # a pulse that never crosses half VDD has no width and no delay
    set crossed [expr {[dict exists $res pw] && [dict exists $res tp]}]
    dict create width_ps [expr {$crossed ? 1e12 * [dict get $res pw] : 0}] peak_v [getdef $res pmax 0] \
        delay_ps [expr {$crossed ? 1e12 * ([dict get $res tp] - [dict get $res tck]) : "none"}]
}

# Narrowest GATE pulse (ps, 50% width) that writes the latch both ways at corner.
# Every width of the sweep is an instance in the one deck.
proc ::hv::latch_min_write {dir latch inv corner {edge_ps 60}} {
    set vdd [dict get [corner $corner] vdd]
    lassign $latch lnet lcell
    set r [rails_map X vdd]
    set widths {}
    for {set w 10} {$w <= 200} {incr w 10} { lappend widths $w }
    for {set w 225} {$w <= 500} {incr w 25} { lappend widths $w }
    set e [expr {$edge_ps / 0.8}]
    # D: 0 until 1 ns, 1 from 1 ns to 3 ns, 0 after; pulses at 1.3 ns (write 1)
    # and 3.3 ns (write 0); a full-width pulse at 0.2 ns starts every latch at 0
    set text "VDD vdd 0 $vdd
VDI dn 0 pwl(0 $vdd 1n $vdd 1.05n 0 3n 0 3.05n $vdd 20n $vdd)
"
    set meas {}
    foreach w $widths {
        # 50% width w = top + edge; a pulse narrower than the edge is a full-swing triangle
        set pts [list 0 0 0.2n 0 0.275n $vdd 0.7n $vdd 0.775n 0]
        set tr [expr {min($e, $w)}]; set top [expr {$w - $tr}]
        foreach t0 {1300 3300} {
            lappend pts ${t0}p 0 [expr {$t0 + $tr}]p $vdd
            if {$top > 0} { lappend pts [expr {$t0 + $tr + $top}]p $vdd }
            lappend pts [expr {$t0 + 2 * $tr + $top}]p 0
        }
        append text "VG$w g$w 0 pwl($pts 20n 0)\n"
        append text "[instance D$w $inv hu_inv_1 [dict merge $r [list A dn Y d$w]]]\n"
        append text "[instance L$w $lnet $lcell [dict merge $r [list GATE g$w D d$w Q q$w]]]\nCQ$w q$w 0 2f\n"
        lappend meas ".meas tran one$w find v(q$w) at=2.8n" ".meas tran zero$w find v(q$w) at=4.8n"
    }
    set res [run_bench $dir minwrite $corner [list $lnet $inv] [list [dict create netlist $text meas $meas stop 5.5 tmax 0.02]]]
    # the narrowest width from which every wider one writes both ways
    set min ""
    foreach w [lreverse $widths] {
        set ok [expr {[getdef $res one$w 0] > 0.9 * $vdd && [getdef $res zero$w $vdd] < 0.1 * $vdd}]
        if {!$ok} { break }
        set min $w
    }
    if {$min eq ""} { fail "$lcell is not written even by a [lindex $widths end] ps GATE pulse at $corner" }
    return $min
}

# Where the measured pulse meets its limits (make test's gates job moves it just
# past and just inside each): its width at ss at least ratio x the narrowest pulse
# that writes the latch there, and a peak above 90% of VDD (a runt writes nothing).
proc ::hv::margin_verdict {fig ratio} {
    set ss [lindex [dict keys $::T::corners] end]
    set p [dict get $fig $ss]
    expr {[dict get $p width_ps] >= $ratio * [dict get $fig min_write_ps] && [dict get $p peak_v] > 0.9 * [dict get [corner $ss] vdd]}
}

# The whole margin test: {verdict text figures}.
proc ::hv::pulse_margin {dir pgen latch inv ratio} {
    set fig {}
    foreach corner [dict keys $::T::corners] {
        set p [pulse_width $dir $pgen $latch $inv $corner]
        dict set fig $corner $p
    }
    set ss [lindex [dict keys $::T::corners] end]
    set minw [latch_min_write $dir $latch $inv $ss]
    dict set fig min_write_ps $minw
    set pw [dict get $fig $ss width_ps]
    set peak [dict get $fig $ss peak_v]
    set ok [margin_verdict $fig $ratio]
    if {$pw == 0} { set pw 0.0 }
    set text [format "pulse at %s %.0f ps (peak %.2f V), latch written by >= %d ps: ratio %.2f, needs >= %.2f" \
        $ss $pw $peak $minw [expr {$pw / double($minw)}] $ratio]
    list [expr {$ok ? "PASS" : "FAIL"}] $text $fig
}

if {[info script] eq $::argv0} {
    set ratio 1.5
    if {[llength $argv] >= 2} {
        lassign $argv pnet lnet
    } else {
        foreach c {hu_pgen_1 hu_dlxtp_pulse_1} {
            set rd [::hv::ensure_ref $c]
            if {![file exists $rd/${c}_pex.spice]} { ::hv::check_ext $rd $c }
        }
        set pnet [::hv::build_dir cells hu_pgen_1 hu_pgen_1_pex.spice]
        set lnet [::hv::build_dir cells hu_dlxtp_pulse_1 hu_dlxtp_pulse_1_pex.spice]
    }
    set rd [::hv::ensure_ref hu_inv_1]
    if {![file exists $rd/hu_inv_1_pex.spice]} { ::hv::check_ext $rd hu_inv_1 }
    set dir [::hv::build_dir margin pulse_latch]
    file mkdir $dir
    lassign [::hv::pulse_margin $dir [list [file normalize $pnet] hu_pgen_1] [list [file normalize $lnet] hu_dlxtp_pulse_1] $rd/hu_inv_1_pex.spice $ratio] v text fig
    dict for {k f} $fig { puts "$k: $f" }
    puts "$v margin: $text"
    exit [expr {$v ne "PASS"}]
}
