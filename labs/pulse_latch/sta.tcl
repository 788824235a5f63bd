# The pulsed pair (hu_pgen_1 driving hu_dlxtp_pulse_1's GATE) timed by OpenSTA
# as a flop. OpenSTA sees the pgen as a clock buffer (its Liberty has only the
# rising arc CLK -> P), so the SDC recipe declares P a generated clock whose
# falling edge is the pulse width after CLK's rise:
#   create_generated_clock -name pulse -source [get_ports CLK] -edges {1 1 3} \
#       -edge_shift {0 W 0} [get_pins pg/P]
# with W the pgen's narrowest measured pulse at that corner (its Liberty's
# pulse_width_ns table, or labs/pulse_latch/margin.tcl). The latch's
# min_pulse_width_high on GATE then makes a pulse too short to write it a
# reported min-pulse-width violation, and D's setup/hold are checked against
# the pulse's falling edge, as for any latch.
# Alone: tclsh labs/pulse_latch/sta.tcl CORNER [W_NS]   (prints the report; exits 1 on a violation)
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. .. lib hulvet base.tcl] }

# The narrowest pulse in a pgen Liberty's pulse_width_ns comment table (ns).
proc ::hv::pgen_lib_pulse {lib} {
    if {![regexp {pulse_width_ns[^\n]*\n(.*?)\*/} [slurp $lib] -> table]} { fail "$lib states no pulse_width_ns table" }
    tcl::mathfunc::min {*}[regexp -all -inline {[0-9.]+} $table]
}

# Run OpenSTA on the pair with pulse width w (ns): {violated report}.
proc ::hv::pulse_pair_sta {dir corner w {period 2.0}} {
    need sta
    file mkdir $dir
    spit $dir/pair.v "module pulse_pair (CLK, D, Q);\n  input CLK, D;\n  output Q;\n  wire P;\n  hu_pgen_1 pg (.CLK(CLK), .P(P));\n  hu_dlxtp_pulse_1 la (.D(D), .GATE(P), .Q(Q));\nendmodule\n"
    set libs [lmap c {hu_pgen_1 hu_dlxtp_pulse_1} { file join [cells_dir] $c ${c}__$corner.lib }]
    set s ""
    foreach l $libs { append s "read_liberty $l\n" }
    append s "read_verilog $dir/pair.v\nlink_design pulse_pair\n"
    append s "create_clock -name clk -period $period \[get_ports CLK\]\n"
    append s "create_generated_clock -name pulse -source \[get_ports CLK\] -edges {1 1 3} -edge_shift {0 $w 0} \[get_pins pg/P\]\n"
    append s "set_input_delay [expr {$period / 4.0}] -clock clk \[get_ports D\]\nset_output_delay 0 -clock clk \[get_ports Q\]\n"
    # the pulse that opens with the launching CLK edge belongs to that edge: data
    # launched by CLK is captured by the next pulse, as by a flop's next edge, and
    # (the default hold edge of a 2-cycle setup) the next data must not arrive
    # before that pulse closes: the pair's hold time is its pulse width
    append s "set_multicycle_path -setup 2 -from \[get_clocks clk\] -to \[get_clocks pulse\]\n"
    append s "set_load 0.005 \[get_ports Q\]\nset_input_transition 0.05 \[all_inputs\]\n"
    append s "report_check_types -min_pulse_width -verbose\nreport_checks -path_delay min_max -to \[get_pins la/D\]\nexit\n"
    spit $dir/pair_$corner.tcl $s
    set out [run sta -no_init -no_splash -exit $dir/pair_$corner.tcl]
    spit $dir/pair_$corner.txt $out
    if {[regexp -line {^.*(?:Error|Warning).*$} $out bad]} { fail "OpenSTA: $bad (see $dir/pair_$corner.txt)" }
    if {![regexp {la/GATE} $out]} { fail "OpenSTA checked no pulse width on la/GATE (see $dir/pair_$corner.txt)" }
    list [regexp {VIOLATED} $out] $out
}

if {[info script] eq $::argv0} {
    lassign $argv corner w
    if {$w eq ""} { set w [::hv::pgen_lib_pulse [file join [::hv::cells_dir] hu_pgen_1 hu_pgen_1__$corner.lib]] }
    lassign [::hv::pulse_pair_sta [::hv::build_dir sta pulse_pair] $corner $w] violated out
    puts $out
    puts "[expr {$violated ? "FAIL" : "PASS"}] pair at $corner with a $w ns pulse"
    exit $violated
}
