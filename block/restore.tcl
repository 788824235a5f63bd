# The restoring rule, in the OpenROAD session of block/flow.tcl (after link_design):
# a transmission-gate output (non-restoring) never drives a transmission-gate terminal.
# Read from the cells' own schematics (cells/*/CELL.spice), no cell named here:
#   pass input       an input pin on a transistor's source or drain (the driver charges
#                    the cell's output through it; the Liberty, characterized with ideal
#                    ramps, does not see that)
#   non-restoring    an output pin from which a chain of channels through internal nodes
#                    reaches another signal pin (a TG node: its drive is that pin's driver's)
#   register input   any input of a sequential cell (a TSPC flop's D wants a sharp edge:
#                    its Liberty limit is 0.65 ns, and a TG node's edge is its input's
#                    edge degraded, 1.55 ns at ss after ccs8's mux and xor3 chain; the
#                    resizer does not buffer a slew that comes in through the driver)
# Every net driven by a non-restoring output that reaches such inputs gets a buffer
# ($::HV_RESTORE_BUF) in front of those inputs; the net's other loads stay. Without it a
# ripple carry of hu_fa_tg_1 is one RC ladder of 2N pass gates that STA times as N ideal
# stages. hv_restore all: pass and register inputs (synthesized netlists); hv_restore seq:
# register inputs only (a hand netlist keeps its designed TG chains). Prints HV_RESTORE.
proc hv_tg_pins {} {
    set pass {}; set weak {}
    foreach f [glob -nocomplain $::HV_ROOT/cells/*/*.spice] {
        set h [open $f]; set d [read $h]; close $h
        if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $d -> cell pins]} continue
        set signal [lsearch -all -inline -not -regexp $pins {^(VPWR|VGND|VPB|VNB)$}]
        # channel graph: drain <-> source of every transistor
        set chan [dict create]
        foreach t [regexp -all -inline -line {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S+} $d] {
            lassign $t - dr g s
            dict lappend chan $dr $s
            dict lappend chan $s $dr
        }
        foreach p $signal {
            if {![dict exists $chan $p]} continue
            # a pin on a channel: as an input it is a pass input
            lappend pass "$cell/$p"
            # as an output: non-restoring when a chain of channels through internal nodes
            # reaches another signal pin (the output is then driven from that pin)
            set seen [list $p]; set todo [list $p]
            while {[llength $todo]} {
                set todo [lassign $todo n]
                foreach m [dict get $chan $n] {
                    if {$m in $seen || $m in {VPWR VGND}} continue
                    lappend seen $m
                    if {$m in $signal} { lappend weak "$cell/$p"; set todo {}; break }
                    if {[dict exists $chan $m]} { lappend todo $m }
                }
            }
        }
    }
    list [lsort -unique $pass] [lsort -unique $weak]
}
proc hv_restore {mode} {
    lassign [hv_tg_pins] pass weak
    set block [ord::get_db_block]
    set buf [[ord::get_db] findMaster $::HV_RESTORE_BUF]
    if {$buf eq "NULL"} { error "restore: no master $::HV_RESTORE_BUF" }
    set n 0
    foreach net [$block getNets] {
        set drivers {}; set sinks {}
        foreach it [$net getITerms] {
            set key "[[[$it getInst] getMaster] getName]/[[$it getMTerm] getName]"
            if {[$it isOutputSignal]} {
                if {$key in $weak} { lappend drivers $it }
            } elseif {[$it isInputSignal] && (($mode eq "all" && $key in $pass) ||
                                               [[[$it getInst] getMaster] isSequential])} { lappend sinks $it }
        }
        if {![llength $drivers] || ![llength $sinks]} continue
        set name "restore_$n"
        set inst [odb::dbInst_create $block $buf $name]
        set out [odb::dbNet_create $block "${name}_x"]
        foreach it $sinks { $it disconnect; $it connect $out }
        [$inst findITerm A] connect $net
        [$inst findITerm X] connect $out
        incr n
    }
    puts "HV_RESTORE $n buffers ($::HV_RESTORE_BUF) between transmission-gate outputs and [expr {$mode eq "all" ? "transmission-gate or register" : "register"}] inputs"
}
