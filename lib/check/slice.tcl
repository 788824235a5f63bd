# Check and measure a CCS adder of 4-bit slices (lab ccs4, cells/hu_ccs4; lab
# ccs16, cells/hu_ccs16: four slices chained): function against the Verilog
# model, the document's worst-case figures (ccs_tg_adder_4bit eq. 26-29) and the
# lowest working supply. The netlist is an argument, so the same bench runs on
# the extracted adder, on a stand-in (the schematic with each cell bound to its
# own extracted R+C netlist) and on the kit-cell adders labs/ccsN/kit_ccsN.spice.
# Numbers (load, slew, periods, swings, vector sets) come from labs/ccsW/bench.tcl,
# W the adder's width (its A inputs).
#
# Alone:
#   tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER [--vectors all|carry|lean] [--dict]
#       function check; prints PASS/FAIL, vector count, wall time
#   tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER --worst [--dict]
#       worst-case tPLH, tPHL, tp, Pav, PDP, EDP at the corner's own VDD
#   tclsh lib/check/slice.tcl NETLIST CELL VERILOG tt_025C_1v80 --vmin
#       lowest working supply (tt models, 25 C)
#   tclsh lib/check/slice.tcl NETLIST CELL VERILOG CORNER --settle [--vectors ...]
#       slowest settling time into the swing band over a vector set (sets period_ns)
#   tclsh lib/check/slice.tcl --standin SCHEMATIC OUT [PEXROOT]
#       writes the stand-in: the schematic's instances bound to PEXROOT/CELL/CELL_pex.spice
#       (PEXROOT defaults to build/cells)
#   tclsh lib/check/slice.tcl --report OURS KIT VERILOG [OUT] [STANDIN]
#       measures both netlists at every corner and writes reports/ccsW.md
# --dict prints the result as one line `HV_DICT {...}` (slice_parallel reads it).
# Vector k sets input i (Verilog inputs in sorted order: A0.. B.. CIN) to bit i of k.
if {![namespace exists ::hv]} { source [file join [file dirname [file normalize [info script]]] .. hulvet base.tcl] }
source [file join [file dirname [file normalize [info script]]] truth.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# The Verilog module the netlist is checked against: CELL if the file has one,
# else the file's only module (kit_ccs4 is checked against hu_ccs4.v).
proc ::hv::slice_module {vfile cell} {
    set v [slurp $vfile]
    if {![regexp "module\\s+$cell\\M" $v]} {
        if {![regexp {module\s+(\w+)} $v -> cell]} { fail "[file tail $vfile] has no module" }
    }
    return $cell
}
proc ::hv::slice_ins {vfile cell} {
    dict get [verilog_ports $vfile [slice_module $vfile $cell]] inputs
}
# Bits of the adder: its A inputs.
proc ::hv::slice_width {ins} { llength [lsearch -all -regexp $ins {^A\d+$}] }

# The bench of the lab of a W-bit adder (labs/ccsW/bench.tcl).
proc ::hv::slice_bench {{width 4}} {
    set f [file join $::hv::root labs ccs$width bench.tcl]
    if {![file exists $f]} { fail "no bench for a $width-bit adder (labs/ccs$width/bench.tcl)" }
    set bench {}
    source $f
    return $bench
}
proc ::hv::slice_outs {width} {
    concat COUT [lmap i [lseq_n $width] {string cat S $i}]
}
proc ::hv::lseq_n {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# Files the deck includes: the netlist, the definitions of the subcircuits it
# uses but does not define (a kit adder of kit_ccs4 slices: labs/*/NAME.spice),
# and the kit's cell library by path when they use kit cells (never copied into
# the repository).
proc ::hv::slice_includes {netlist} {
    set inc [slice_sources $netlist]
    if {[regexp {sky130_fd_sc_hd__} [join [lmap f $inc {slurp $f}]]]} {
        lappend inc [pdk]/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    return $inc
}
proc ::hv::slice_sources {netlist} {
    set files [list $netlist]; set todo [list $netlist]
    while {[llength $todo]} {
        set todo [lassign $todo f]
        set text [regsub -all {\n\+} [slurp $f] { }]
        set defined [lmap {- n} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {set n}]
        foreach {- c} [regexp -all -inline -line {^X\S+[ \t][^\n]*[ \t](\S+)[ \t]*$} $text] {
            if {$c in $defined || [string match sky130_* $c]} continue
            set def [lindex [glob -nocomplain [file join $::hv::root labs * $c.spice]] 0]
            if {$def ne "" && $def ni $files} { lappend files $def; lappend todo $def }
        }
    }
    return $files
}

# Truth table from the Verilog (Icarus): every vector of a small adder, else the
# vectors of the sequence `ks` only (a 16-bit adder has 2^33).
proc ::hv::slice_truth {vfile cell dir {ks {}}} {
    set cell [slice_module $vfile $cell]
    if {[llength [slice_ins $vfile $cell]] <= 12} { return [truth_table $vfile $cell $dir] }
    truth_vectors $vfile $cell $dir $ks
}

# ---------------------------------------------------------------- stand-in
# The schematic's instances connect by position in the schematic cells' port
# order; the extracted cells' .subckt lines list their ports in another order.
# Re-order every instance by pin name, and include each cell's _pex netlist.
proc ::hv::slice_standin {schem out {pexroot ""}} {
    if {$pexroot eq ""} { set pexroot [build_dir cells] }
    set text [regsub -all {\n\+} [slurp $schem] { }]
    set cells [lsort -unique [lmap {- c} [regexp -all -inline -line {^X\S+[ \t][^\n]*[ \t](\S+)[ \t]*$} $text] {set c}]]
    set deck "* stand-in for the extracted slice: [file tail $schem] with each cell bound to its own\n"
    append deck "* extracted R+C netlist (no wiring between cells). Written by lib/check/slice.tcl --standin.\n"
    foreach c $cells {
        set pex [file join $pexroot $c ${c}_pex.spice]
        if {![file exists $pex]} { fail "no $pex: tclsh lib/hulvet/build_cell.tcl $c && tclsh lib/check/ext.tcl build/cells/$c $c" }
        append deck ".include $pex\n"
    }
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(.*\S)\s+(\S+)\s*$} $line -> name nodes c]} {
            set sp [subckt_ports [file join [cells_dir] $c $c.spice] $c]
            if {[llength $sp] != [llength $nodes]} { fail "$name: [llength $nodes] nodes for [llength $sp] pins of $c" }
            set map {}
            foreach p $sp n $nodes { dict set map $p $n }
            set pp [subckt_ports [file join $pexroot $c ${c}_pex.spice] $c]
            append deck "$name [join [lmap p $pp {dict get $map $p}]] $c\n"
        } else {
            append deck $line \n
        }
    }
    spit $out $deck
    return $out
}

# ---------------------------------------------------------------- vectors
# Bits of vector k as A, B, CIN (by pin name, from the truth table's input order).
proc ::hv::slice_abc {ins k} {
    set a 0; set b 0
    for {set i 0} {$i < [slice_width $ins]} {incr i} {
        set a [expr {$a | ((($k >> [lsearch $ins A$i]) & 1) << $i)}]
        set b [expr {$b | ((($k >> [lsearch $ins B$i]) & 1) << $i)}]
    }
    list $a $b [expr {($k >> [lsearch $ins CIN]) & 1}]
}
proc ::hv::slice_k {ins a b c} {
    set k [expr {$c << [lsearch $ins CIN]}]
    for {set i 0} {$i < [slice_width $ins]} {incr i} {
        set k [expr {$k | ((($a >> $i) & 1) << [lsearch $ins A$i]) | ((($b >> $i) & 1) << [lsearch $ins B$i])}]
    }
    return $k
}
proc ::hv::slice_hex {ins k} {
    set w [expr {([slice_width $ins] + 3) / 4}]
    format "A=%0${w}X B=%0${w}X CIN=%d" {*}[slice_abc $ins $k]
}

# Longest carry ripple of (a, b, cin): the number of propagate bits (a^b) a carry
# passes through after the bit that makes it (CIN, or a generate bit a&b).
# Returns {length source}: source -1 is CIN, else the generate bit; length -1: no carry.
proc ::hv::slice_ripple {a b c {width 4}} {
    set best -1; set src -2
    set cur [expr {$c ? 0 : -1}]; set cs -1
    if {$c} { set best 0; set src -1 }
    for {set i 0} {$i < $width} {incr i} {
        set x [expr {($a >> $i) & 1}]; set y [expr {($b >> $i) & 1}]
        if {$x && $y} { set cur 0; set cs $i } elseif {$x ^ $y} { if {$cur >= 0} { incr cur } } else { set cur -1 }
        if {$cur > $best} { set best $cur; set src $cs }
    }
    list $best $src
}

# The vector sequences.
# `all`: 0 .. 2^n-1 in order (a small adder only).
# `carry`: every vector whose carry ripples through at least 2 bits (128 of the
# 4-bit slice, the worst case A=F B=1 CIN=0 among them), each entered from and
# left to its predecessor: the same vector with the carry's source switched off
# (CIN=0, or the generate bit's B cleared, or both its A and B when a lower carry
# would still reach it), so the ripple happens in both directions. Vectors that
# share a predecessor follow each other (pred, v1, pred, v2, pred, ...): every
# pred -> v and v -> pred transition is there, in 356 steps instead of 384.
# `lean` (an adder of 4-bit slices, any width; W bits, F = all ones):
#   F+1 and back         the worst case: bit 0's generate through all W bits, both ways
#   CIN of F+0 up, down  the full ripple from CIN, both ways: every slice's carry
#                        select (CCS muxes) switches between its C0 and C1 chains
#   0+F CIN=1, CIN=0     every A and B input switches; CIN falls through B's propagates
#   A..A+A..A, 5..5+5..5+1  a generate at every odd, then every even bit (every AND)
# `lean-carry`: the carry ripples of `lean` only (its first two rows), for ss.
proc ::hv::slice_vectors {ins mode} {
    set n [llength $ins]
    set W [slice_width $ins]
    if {$mode in {all carry} && $n > 12} { fail "--vectors $mode enumerates 2^$n vectors: a $W-bit adder takes --vectors lean" }
    if {$mode eq "all"} { set s {}; for {set k 0} {$k < (1 << $n)} {incr k} { lappend s $k }; return $s }
    if {$mode in {lean lean-carry}} { return [lmap abc [slice_lean_abc $W [expr {$mode eq "lean-carry"}]] {slice_k $ins {*}$abc}] }
    if {$mode ne "carry"} { fail "--vectors all|carry|lean|lean-carry, not $mode" }
    set groups {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        lassign [slice_abc $ins $k] a b c
        lassign [slice_ripple $a $b $c $W] len src
        if {$len < 2} continue
        if {$src == -1} { set p [slice_k $ins $a $b 0] } else {
            # carry into the source bit
            set cin $c
            for {set i 0} {$i < $src} {incr i} {
                set x [expr {($a >> $i) & 1}]; set y [expr {($b >> $i) & 1}]
                set cin [expr {($x & $y) | ($cin & ($x ^ $y))}]
            }
            set m [expr {1 << $src}]
            set p [expr {$cin ? [slice_k $ins [expr {$a & ~$m}] [expr {$b & ~$m}] $c] : [slice_k $ins $a [expr {$b & ~$m}] $c]}]
        }
        dict lappend groups $p $k
    }
    set seq {}
    dict for {p vs} $groups {
        foreach v $vs { foreach s [list $p $v $p] { if {[lindex $seq end] ne $s} { lappend seq $s } } }
    }
    return $seq
}
proc ::hv::slice_lean_abc {W {carry_only 0}} {
    set F [expr {(1 << $W) - 1}]
    set rep {}
    foreach nib {5 10} { set x 0; for {set i 0} {$i < $W} {incr i 4} { set x [expr {$x | ($nib << $i)}] }; lappend rep $x }
    lassign $rep five ten
    set s [list {0 0 0} [list $F 0 0] [list $F 1 0] [list $F 0 0] [list $F 0 1] [list $F 0 0]]
    if {$carry_only} { return $s }
    lappend s [list 0 $F 1] [list 0 $F 0] [list $ten $ten 0] [list $five $five 1] {0 0 0}
    return $s
}

# PWL of input bit `bit` over the vector sequence, `period` ns per step, `tr` 0-100%.
proc ::hv::slice_pwl {seq bit period tr vdd} {
    set prev -1; set pts {}
    set j 0
    foreach k $seq {
        set v [expr {($k >> $bit) & 1}]
        if {$prev == -1} { set pts [list 0 [expr {$v * $vdd}]] } elseif {$v != $prev} {
            set t [expr {$j * $period}]
            lappend pts ${t}n [expr {$prev * $vdd}] [format %.4fn [expr {$t + $tr}]] [expr {$v * $vdd}]
        }
        set prev $v; incr j
    }
    return "PWL([join $pts])"
}

# The adder with its inputs on PWL sources (0-100% edge = slew/0.8), every output
# on load_ff, its own supply Vs. Only the nodes the bench reads are saved.
proc ::hv::slice_dut {netlist cell truth seq vdd b period {p s}} {
    lassign $truth ins outs rows
    set tr [expr {[dict get $b slew_ns] / 0.8}]
    set map [rails_map $p ${p}_vdd]
    set text "V$p ${p}_vdd 0 $vdd\n"
    set save [list v$p#branch]
    foreach i $ins {
        dict set map $i ${p}_$i
        append text "V${p}_$i ${p}_$i 0 [slice_pwl $seq [lsearch $ins $i] $period $tr $vdd]\n"
        lappend save v(${p}_$i)
    }
    foreach o $outs {
        dict set map $o ${p}_$o
        append text "C${p}_$o ${p}_$o 0 [dict get $b load_ff]f\n"
        lappend save v(${p}_$o)
    }
    append text "[instance $p $netlist $cell $map]\n.save [join $save]\n"
    # KLU sparse solver: the same answers, half the matrix factor time of the default
    append text ".option klu\n"
    # 1 Tohm from every node to ground: a net with no DC path (a floating scrap of
    # metal, only capacitors) made the operating point singular and the whole run
    # void. 1.8 pA a node at most: settled values move by 2 uV (64 vectors, measured)
    append text ".option rshunt=1e12\n"
}

# What ngspice said when a run ended without its measures (the run's log): one line.
proc ::hv::slice_ngspice_error {log} {
    if {![file exists $log]} { return "ngspice left no log" }
    set t [slurp $log]
    if {[regexp {singular matrix:\s+check node (\S+)} $t -> node]} {
        set why "singular matrix at node $node (a net with no path to a supply or input)"
    } elseif {[regexp -line {(Timestep too small[^\n]*)} $t -> why]} {
    } elseif {[regexp -line {^Error: ((?!measure)[^\n]*)} $t -> why]} {
    } elseif {[regexp -line {(doAnalyses:[^\n]*)} $t -> why]} {
    } else { set why "it stopped before the end of the transient" }
    return "ngspice: [string trim $why] (see $log)"
}

# ---------------------------------------------------------------- function
proc ::hv::slice_fn_fragment {netlist cell truth seq vdd b period} {
    lassign $truth ins outs rows
    set meas {}
    set j 0
    foreach k $seq {
        set t [expr {($j + 0.98) * $period}]
        foreach o $outs { lappend meas ".meas tran f_${o}_$j FIND v(s_$o) AT=[format %.4f $t]n" }
        incr j
    }
    # settled values only: the simulator's reltol and chgtol of the function runs are
    # the bench's fn_reltol and fn_chgtol (run_bench sets reltol 1e-4; a later .option wins)
    dict create netlist "[slice_dut $netlist $cell $truth $seq $vdd $b $period].option reltol=[dict get $b fn_reltol] chgtol=[dict get $b fn_chgtol]\n" \
        meas $meas stop [expr {[llength $seq] * $period}] tmax [dict get $b tmax_ns]
}

# Each step's outputs near the end of the step must be within `swing` of the rail
# Icarus gives for that vector. A run that ended early (no value from some step
# on) is one line naming ngspice's error (`why`, from the run's log).
proc ::hv::slice_fn_verdict {res truth seq vdd swing {why ""}} {
    lassign $truth ins outs rows
    set bad {}; set j 0; set first ""
    foreach k $seq {
        set want [dict get $rows $k]
        foreach o $outs {
            set key [string tolower f_${o}_$j]
            if {![dict exists $res $key]} { if {$first eq ""} { set first $j }; continue }
            set v [dict get $res $key]; set w [dict get $want $o]
            if {!($w eq "1" ? $v >= (1 - $swing) * $vdd : ($w eq "0" ? $v <= $swing * $vdd : 0))} {
                lappend bad [format "step %d %s: %s = %.3f V, want %s" $j [slice_hex $ins $k] $o $v $w]
            }
        }
        incr j
    }
    if {$first ne ""} { set bad [linsert $bad 0 "no value from step $first on: $why"] }
    list [expr {![llength $bad]}] $bad
}

proc ::hv::slice_dir {netlist corner what} {
    set d [build_dir slice [file rootname [file tail $netlist]]_${what}_$corner.[pid]]
    file mkdir $d
    return $d
}

# A run of the bench in one ngspice session; a run that measured nothing fails
# with ngspice's own error.
proc ::hv::slice_run {dir tag corner netlist frag} {
    if {[catch {run_bench $dir $tag $corner [slice_includes $netlist] [list $frag]} res]} {
        fail "[slice_ngspice_error $dir/bench_${tag}_$corner.log]"
    }
    return $res
}

# One ngspice session: every step of the sequence in one transient.
proc ::hv::slice_function {netlist cell vfile corner mode} {
    set ins [slice_ins $vfile $cell]
    set b [slice_bench [slice_width $ins]]
    set dir [slice_dir $netlist $corner fn]
    set seq [slice_vectors $ins $mode]
    set truth [slice_truth $vfile $cell $dir $seq]
    set vdd [dict get [corner $corner] vdd]
    set period [dict get $b [expr {[string match ss* $corner] ? "period_ss_ns" : "period_ns"}]]
    set res [slice_run $dir fn $corner $netlist [slice_fn_fragment $netlist $cell $truth $seq $vdd $b $period]]
    lassign [slice_fn_verdict $res $truth $seq $vdd [dict get $b swing] [slice_ngspice_error $dir/bench_fn_$corner.log]] ok bad
    dict create ok $ok bad $bad steps [llength $seq] unique [llength [lsort -unique $seq]] \
        period_ns $period wall_s [dict get $res _wall_s]
}

# Settling: a vector set (all of a small adder) at a long period; for each step and
# output, the last time the output crosses the edge of its final rail's band, from
# the step's start.
proc ::hv::slice_settle {netlist cell vfile corner {mode ""}} {
    set ins [slice_ins $vfile $cell]
    set b [slice_bench [slice_width $ins]]
    if {$mode eq ""} { set mode [expr {[llength $ins] <= 12 ? "all" : "lean"}] }
    set dir [slice_dir $netlist $corner settle]
    set seq [slice_vectors $ins $mode]
    set truth [slice_truth $vfile $cell $dir $seq]
    lassign $truth ins outs rows
    set vdd [dict get [corner $corner] vdd]
    set P [dict get $b settle_probe_ns]
    set sw [dict get $b swing]
    set meas {}; set j 0
    foreach k $seq {
        set want [dict get $rows $k]
        foreach o $outs {
            set w [dict get $want $o]
            set th [expr {$w eq "1" ? (1 - $sw) * $vdd : $sw * $vdd}]
            lappend meas [format ".meas tran z_%s_%d WHEN v(s_%s)=%.4f CROSS=LAST FROM=%.4fn TO=%.4fn" \
                $o $j $o $th [expr {$j * $P}] [expr {($j + 1) * $P}]]
        }
        incr j
    }
    set frag [dict create netlist "[slice_dut $netlist $cell $truth $seq $vdd $b $P].option reltol=[dict get $b fn_reltol] chgtol=[dict get $b fn_chgtol]\n" \
        meas $meas stop [expr {[llength $seq] * $P}] tmax [dict get $b tmax_ns]]
    set res [slice_run $dir settle $corner $netlist $frag]
    set worst 0.0; set at ""
    dict for {key v} $res {
        if {![regexp {^z_(\w+)_(\d+)$} $key -> o j]} continue
        set t [expr {$v - $j * $P * 1e-9}]
        if {$t > $worst} { set worst $t; set at "[slice_hex $ins [lindex $seq $j]] after [slice_hex $ins [lindex $seq [expr {$j - 1}]]], [string toupper $o]" }
    }
    dict create settle_ns [expr {$worst * 1e9}] at $at probe_ns $P steps [llength $seq] wall_s [dict get $res _wall_s]
}

# ---------------------------------------------------------------- worst case
# A=all ones B=1 CIN=0 and back: B0 rises at t1 (A=F.. B=0 -> B=1: COUT rises,
# every sum falls) and falls at t1 + T/2 (the reverse). Figures (eq. 26-29):
#   tPLH, tPHL  50% of B0 to 50% of the output (COUT: PLH on B0 rise; sums: PHL on B0 rise)
#   tp   = (tPLH + tPHL) / 2 for COUT and for the slowest sum; the adder's tp is the larger
#   Pav  = VDD / T * integral of the adder's supply current over T (one rise, one fall)
#   PDP  = Pav * tp, EDP = PDP * tp
proc ::hv::slice_worst {netlist cell vfile corner} {
    set ins [slice_ins $vfile $cell]
    set W [slice_width $ins]
    set b [slice_bench $W]
    set dir [slice_dir $netlist $corner worst]
    set vdd [dict get [corner $corner] vdd]
    set T [dict get $b worst_T_ns]
    set h [expr {$T / 2.0}]
    # three steps of T/2: the reverse vector (settles from the operating point), the
    # worst case, the reverse again; the window is the last two
    set F [expr {(1 << $W) - 1}]
    set k0 [slice_k $ins $F 0 0]; set k1 [slice_k $ins $F 1 0]
    set seq [list $k0 $k1 $k0]
    set truth [slice_truth $vfile $cell $dir $seq]
    lassign $truth ins outs rows
    set t1 $h; set t2 [expr {2 * $h}]; set t3 [expr {3 * $h}]
    set m [expr {$vdd / 2.0}]
    set meas [list ".meas tran w_q INTEG i(vs) FROM=${t1}n TO=${t3}n"]
    set wouts [slice_outs $W]
    # 50% crossing times by WHEN (last crossing within the half: glitches before it count as delay)
    foreach o $wouts {
        lappend meas ".meas tran w_${o}_r WHEN v(s_$o)=$m CROSS=LAST FROM=${t1}n TO=${t2}n" \
                     ".meas tran w_${o}_f WHEN v(s_$o)=$m CROSS=LAST FROM=${t2}n TO=${t3}n" \
                     ".meas tran f_${o}_0 FIND v(s_$o) AT=[expr {$t2 - 0.01}]n" \
                     ".meas tran f_${o}_1 FIND v(s_$o) AT=[expr {$t3 - 0.01}]n"
    }
    lappend meas ".meas tran w_in_r WHEN v(s_B0)=$m RISE=1" ".meas tran w_in_f WHEN v(s_B0)=$m FALL=1"
    set frag [dict create netlist [slice_dut $netlist $cell $truth $seq $vdd $b $h] meas $meas stop $t3 tmax [dict get $b worst_tmax_ns]]
    set res [slice_run $dir worst $corner $netlist $frag]
    foreach k {w_in_r w_in_f w_q} {
        if {![dict exists $res $k]} { fail "worst case: $k not measured; [slice_ngspice_error $dir/bench_worst_$corner.log]" }
    }
    set tin_r [dict get $res w_in_r]; set tin_f [dict get $res w_in_f]
    set fig [dict create corner $corner vdd $vdd T_ns $T wall_s [dict get $res _wall_s] \
        load_ff [dict get $b load_ff] slew_ns [dict get $b slew_ns]]
    # settled values: the worst case's and the reverse's outputs at the end of
    # each half, judged by the function check's band (kept with the figures: make
    # test's gates:function judges the reference's again at the band's edge)
    set ends [dict filter $res key f_*]
    dict set fig settled [lindex [slice_fn_verdict $ends $truth [list $k1 $k0] $vdd [dict get $b swing]] 0]
    dict set fig ends [list [list $k1 $k0] $ends]
    # per output: tPLH, tPHL in ps
    set best_sum ""; set best_tp -1
    foreach o $wouts {
        set r [getdef $res [string tolower w_${o}_r] ""]; set f [getdef $res [string tolower w_${o}_f] ""]
        if {$r eq "" || $f eq ""} { fail "worst case: $o did not switch" }
        # COUT rises on B0 rise (PLH), the sums fall on it (PHL)
        set d_up [expr {($r - $tin_r) * 1e12}]; set d_dn [expr {($f - $tin_f) * 1e12}]
        if {$o eq "COUT"} { set plh $d_up; set phl $d_dn } else { set plh $d_dn; set phl $d_up }
        dict set fig ${o}_tplh_ps $plh
        dict set fig ${o}_tphl_ps $phl
        dict set fig ${o}_tp_ps [expr {($plh + $phl) / 2}]
        if {$o ne "COUT" && ($plh + $phl) / 2 > $best_tp} { set best_tp [expr {($plh + $phl) / 2}]; set best_sum $o }
    }
    dict set fig slowest_sum $best_sum
    set tp [expr {max([dict get $fig COUT_tp_ps], $best_tp)}]
    dict set fig tp_ps $tp
    dict set fig tp_output [expr {[dict get $fig COUT_tp_ps] >= $best_tp ? "COUT" : $best_sum}]
    set q [expr {-[dict get $res w_q]}]
    set pav [expr {$vdd * $q / ($T * 1e-9)}]
    dict set fig energy_fj [expr {$vdd * $q * 1e15}]
    dict set fig pav_uw [expr {$pav * 1e6}]
    dict set fig pdp_j [expr {$pav * $tp * 1e-12}]
    dict set fig edp_js [expr {$pav * $tp * $tp * 1e-24}]
    return $fig
}

# ---------------------------------------------------------------- lowest supply
# tt models, 25 C; VDD from 1.8 V down in 0.1 V steps (alterparam vdd; reset; tran
# in one session). Vectors: the worst case and its reverse plus a few carry
# vectors (the CIN ripple and a 2-bit ripple), vmin_period_ns each; a wider adder
# repeats each 4-bit pattern in every slice (the worst case keeps B=1). A supply
# works when every output at the end of every step is within vmin_swing of the
# rail Icarus gives. The lowest supply is the last of the unbroken run of working
# supplies from 1.8 V down.
proc ::hv::slice_vmin {netlist cell vfile} {
    set corner tt_025C_1v80
    set ins [slice_ins $vfile $cell]
    set W [slice_width $ins]
    set b [slice_bench $W]
    set dir [slice_dir $netlist $corner vmin]
    set P [dict get $b vmin_period_ns]
    set seq {}
    foreach {a bb c} {15 0 0  15 1 0  15 0 0  0 0 0  15 0 1  0 0 0  15 0 1  15 0 0  6 2 0  0 0 0  5 10 1  10 5 0  15 15 1  0 0 0} {
        set ra 0; set rb 0
        for {set i 0} {$i < $W} {incr i 4} { set ra [expr {$ra | ($a << $i)}]; set rb [expr {$rb | ($bb << $i)}] }
        if {$a == 15 && $bb == 1} { set rb 1 }
        lappend seq [slice_k $ins $ra $rb $c]
    }
    set truth [slice_truth $vfile $cell $dir $seq]
    lassign $truth ins outs rows
    set tr [expr {[dict get $b slew_ns] / 0.8}]
    # PWL levels in {vdd}: alterparam re-scales the inputs with the supply
    set map [rails_map s s_vdd]
    set text ".param vdd=1.8\nVs s_vdd 0 {vdd}\n"
    set save {}
    foreach i $ins {
        dict set map $i s_$i
        set pwl [slice_pwl $seq [lsearch $ins $i] $P $tr 1]
        regsub -all { 1(?= |\))} $pwl { {vdd}} pwl
        append text "Vs_$i s_$i 0 $pwl\n"
    }
    foreach o $outs { dict set map $o s_$o; append text "Cs_$o s_$o 0 [dict get $b load_ff]f\n"; lappend save v(s_$o) }
    append text "[instance s $netlist $cell $map]\n.save [join $save]\n.option klu rshunt=1e12\n"
    set vs [dict get $b vmin_supplies]
    set ctl ""
    foreach v $vs {
        set tag [format %02d [expr {round($v * 10)}]]
        append ctl "alterparam vdd=$v\nreset\ntran 10p [expr {[llength $seq] * $P}]n 0 [expr {$P / 20.0}]n\n"
        set j 0
        foreach k $seq {
            foreach o $outs {
                set lo [string tolower $o]
                append ctl "meas tran m_$lo FIND v(s_$lo) AT=[expr {($j + 0.98) * $P}]n\necho HU v${tag}_${lo}_$j \$&m_$lo\n"
            }
            incr j
        }
        append ctl "destroy all\n"
    }
    set res [run_control $dir vmin $corner [slice_includes $netlist] $text $ctl]
    set sw [dict get $b vmin_swing]
    set lowest ""; set broken 0; set per {}
    foreach v $vs {
        set tag [format %02d [expr {round($v * 10)}]]
        set ok 1; set j 0
        foreach k $seq {
            foreach o $outs {
                set key [string tolower v${tag}_${o}_$j]
                set w [dict get $rows $k $o]
                if {![dict exists $res $key]} { set ok 0; continue }
                set x [dict get $res $key]
                if {!($w ? $x >= (1 - $sw) * $v : $x <= $sw * $v)} { set ok 0 }
            }
            incr j
        }
        lappend per $v $ok
        if {$ok && !$broken} { set lowest $v } elseif {!$ok} { set broken 1 }
    }
    dict create vmin $lowest per $per period_ns $P steps [llength $seq] wall_s [dict get $res _wall_s]
}

# ---------------------------------------------------------------- in parallel
# Runs of the bench, each its own process and one ngspice session (the models
# loaded once per run), `nproc` at a time in the order given (longest first):
# a check's function runs at tt and ss and its worst case go side by side.
# runs: list of {fn CORNER MODE}, {worst CORNER} or {vmin tt_025C_1v80}. Returns, in the same order,
# a list of {ok RESULT cpu_s wall_s} with ok 0 and RESULT the error line if the
# run failed. `progress` (optional) is called with the run and its wall seconds as each ends.
proc ::hv::slice_parallel {netlist cell vfile runs {progress ""}} {
    set cmds {}
    foreach r $runs {
        lassign $r what corner mode
        set cmd [list [info nameofexecutable] [file join $::hv::root lib check slice.tcl] $netlist $cell $vfile $corner --dict]
        lappend cmd {*}[expr {$what in {worst vmin} ? "--$what" : [list --vectors $mode]}]
        lappend cmds $cmd
    }
    variable slice_par [dict create]
    pool $cmds [list apply {{cmds runs progress cmd out clean} {
        set i [lsearch -exact $cmds $cmd]
        if {[regexp -line {^HV_DICT (.*)$} $out -> d]} { set r [list 1 $d] } elseif {[regexp -line {^FAIL (.*)$} $out -> e]} {
            set r [list 0 $e]
        } else { set r [list 0 "the run printed no result: [string range $out end-300 end]"] }
        lappend r $::hv::pool_last_cpu $::hv::pool_last_s
        dict set ::hv::slice_par $i $r
        if {$progress ne ""} { {*}$progress [lindex $runs $i] $::hv::pool_last_s }
    } ::hv} $cmds $runs $progress]
    lmap i [lseq_n [llength $runs]] { dict get $slice_par $i }
}

# ---------------------------------------------------------------- area
# Sum of the instances' cell widths x row height, from the cells' LEF
# (ours: cells/CELL/CELL.lef, 2.38 um rows; kit: the kit's LEF, 2.72 um rows);
# an instance of a slice (hu_ccs4, kit_ccs4) counts the cells of its schematic.
proc ::hv::slice_cell_area {netlist} {
    set text [slurp $netlist]
    # a flat extracted adder has no cell instances: count its schematic's cells
    set sch [file join [cells_dir] [slice_subckt_name $netlist] [slice_subckt_name $netlist].spice]
    if {![regexp -line {^X\S+[ \t][^\n]*[ \t]hu_\S+[ \t]*$} $text] && [file exists $sch]} { set text [slurp $sch] }
    slice_area_of $text
}
proc ::hv::slice_area_of {text} {
    set kit [pdk]/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    set total 0.0; set n 0
    foreach {- c} [regexp -all -inline -line {^X\S+[ \t][^\n]*[ \t](\S+)[ \t]*$} $text] {
        if {[string match sky130_fd_sc_hd__* $c]} {
            if {![info exists ::hv::kitlef]} { set ::hv::kitlef [slurp $kit] }
            set at [string first "MACRO $c\n" $::hv::kitlef]
            if {$at < 0 || ![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [string range $::hv::kitlef $at [expr {$at + 2000}]] -> w h]} { fail "no $c in the kit LEF" }
        } elseif {[file exists [set lef [file join [cells_dir] $c $c.lef]]] && [regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp $lef] -> w h]} {
        } else {
            set sub [lindex [glob -nocomplain [file join [cells_dir] $c $c.spice] [file join $::hv::root labs * $c.spice]] 0]
            if {$sub eq ""} continue
            lassign [slice_area_of [slurp $sub]] a m
            set total [expr {$total + $a}]; incr n $m
            continue
        }
        set total [expr {$total + $w * $h}]; incr n
    }
    list $total $n
}

# ---------------------------------------------------------------- report
proc ::hv::slice_doc_line {pattern} {
    # the reference documents: $HULVET_DOCS, shared/docs in the repository, or beside it
    set doc ""
    foreach d [list [expr {[info exists ::env(HULVET_DOCS)] ? $::env(HULVET_DOCS) : ""}] \
                   [file join $::hv::root shared docs] [file join [file dirname $::hv::root] shared docs]] {
        if {$d ne "" && [file exists $d/ccs_tg_adder_4bit.txt]} { set doc $d/ccs_tg_adder_4bit.txt; break }
    }
    if {$doc eq ""} { return [list "" "(ccs_tg_adder_4bit.txt not found: set HULVET_DOCS)"] }
    set n 0
    foreach line [split [slurp $doc] \n] {
        incr n
        if {[regexp -- $pattern $line]} { return [list $n [string trim $line]] }
    }
    list "" "(not found)"
}

# Every figure of one netlist: the sessions side by side (slice_parallel).
proc ::hv::slice_measure_all {netlist cell vfile} {
    set ins [slice_ins $vfile $cell]
    set b [slice_bench [slice_width $ins]]
    set runs [list [list vmin tt_025C_1v80]]
    foreach corner [dict keys $::T::corners] {
        lappend runs [list fn $corner [getdef $b [expr {[string match ss* $corner] ? "vectors_ss" : "vectors_tt"}] ""]] [list worst $corner]
    }
    set r {}
    foreach run $runs res [slice_parallel $netlist $cell $vfile $runs] {
        lassign $run what corner
        lassign $res ok d
        if {!$ok} { fail "[file tail $netlist] $what $corner: $d" }
        if {$what eq "vmin"} { dict set r vmin $d } else { dict set r $corner $what $d }
    }
    dict set r area [slice_cell_area $netlist]
    return $r
}

# `standin`, if given, is measured too (row "stand-in"): our slice as a schematic
# whose cells are their own extracted R+C netlists, like for like with the kit's
# schematic adder.
proc ::hv::slice_report {ours kit vfile out {standin ""} {ours_area ""} {ours_label ""}} {
    set W [slice_width [slice_ins $vfile [slice_subckt_name $ours]]]
    set b [slice_bench $W]
    set F [format %X [expr {(1 << $W) - 1}]]
    set R [dict create ours [slice_measure_all $ours [slice_subckt_name $ours] $vfile]]
    set whos {ours}
    if {$standin ne ""} {
        dict set R stand-in [slice_measure_all $standin [slice_subckt_name $standin] $vfile]
        lappend whos stand-in
    }
    dict set R kit [slice_measure_all $kit [slice_subckt_name $kit] $vfile]
    lappend whos kit
    if {$ours_label eq ""} { set ours_label "[slice_subckt_name $ours] ([file tail $ours])" }
    # the layout's own area when its LEF lies beside the extracted netlist
    set lef [file join [file dirname $ours] [slice_subckt_name $ours].lef]
    if {$ours_area eq "" && [file exists $lef] && [regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp $lef] -> w h]} {
        set ours_area [format "%.2f (layout %s x %s um)" [expr {$w * $h}] $w $h]
    }
    set what [expr {$W == 4 ? "the 4-bit CCS slice" : "the $W-bit CCS adder ([expr {$W / 4}] 4-bit slices chained, ccs_tg_adder_4bit section 4.7)"}]
    set md "# Lab ccs$W: $what, measured\n\n"
    append md "Written by `tclsh lib/check/slice.tcl --report` ([clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]).\n\n"
    append md "Bench (labs/ccs$W/bench.tcl): every output loaded with [dict get $b load_ff] fF, inputs ideal PWL with [dict get $b slew_ns] ns 10-90% edges; "
    append md "worst case A=$F B=1 CIN=0 and its reverse (B0 toggles), period T = [dict get $b worst_T_ns] ns (one rise and one fall); "
    append md "tp = (tPLH + tPHL)/2 (eq. 26), Pav = VDD/T * integral of the adder's supply current over T (eq. 27), PDP = Pav*tp (eq. 28), EDP = PDP*tp (eq. 29). "
    append md "tp of an adder is the larger of COUT's (B0 edge to COUT) and the slowest sum's (B0 edge to that sum). "
    append md "tt = tt models, 25 C, 1.80 V (the 1.8 V figures); ss = ss models, 100 C, at its own corner voltage 1.60 V.\n\n"
    append md "- ours: $ours_label\n"
    if {$standin ne ""} { append md "- stand-in: [file tail $standin], the schematic cells/hu_ccs4/hu_ccs4.spice with each cell bound to its own extracted R+C netlist (no wiring between cells)\n" }
    append md "- kit: [file tail $kit], sky130_fd_sc_hd schematic cells (the kit's plain netlists: no wiring, no layout parasitics, not even junction areas; FIELD_NOTES: they run 25-35% faster than the kit's Liberty)\n\n"
    append md "| adder | corner | VDD V | tPLH ps | tPHL ps | tp ps (output) | COUT tp ps | slowest sum tp ps | E/cycle fJ | Pav uW | PDP J | EDP Js |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach who $whos {
        foreach corner [dict keys $::T::corners] {
            set w [dict get $R $who $corner worst]
            set o [dict get $w tp_output]
            append md [format "| %s | %s | %.2f | %.1f | %.1f | %.1f (%s) | %.1f | %.1f (%s) | %.1f | %.2f | %.3e | %.3e |\n" \
                $who $corner [dict get $w vdd] [dict get $w ${o}_tplh_ps] [dict get $w ${o}_tphl_ps] [dict get $w tp_ps] $o \
                [dict get $w COUT_tp_ps] [dict get $w [dict get $w slowest_sum]_tp_ps] [dict get $w slowest_sum] \
                [dict get $w energy_fj] [dict get $w pav_uw] [dict get $w pdp_j] [dict get $w edp_js]]
        }
    }
    append md "\n| adder | area um2 (cells) | lowest supply V (tt, 25 C) | function tt | function ss |\n|---|---|---|---|---|\n"
    foreach who $whos {
        set a [dict get $R $who area]
        set area [expr {[lindex $a 1] ? [format "%.2f (%d cells)" {*}$a] : "n/a"}]
        if {$who eq "ours" && $ours_area ne ""} { set area "$ours_area; cells alone $area" }
        set fr {}
        foreach corner [dict keys $::T::corners] {
            set f [dict get $R $who $corner fn]
            lappend fr [format "%s, %d steps (%d vectors) at %s ns, %.0f s" [expr {[dict get $f ok] ? "PASS" : "FAIL"}] \
                [dict get $f steps] [dict get $f unique] [dict get $f period_ns] [dict get $f wall_s]]
        }
        append md "| $who | $area | [dict get $R $who vmin vmin] | [join $fr { | }] |\n"
    }
    append md "\nOur cells' areas: sum of their LEF widths x 2.38 um rows; the kit's: sum of widths x 2.72 um rows (kit LEF).\n"
    append md "Lowest supply: VDD from 1.8 V down in 0.1 V steps, tt models, 25 C, [dict get $b vmin_period_ns] ns per vector, every output within [expr {round([dict get $b vmin_swing] * 100)}]% of its rail.\n\n"
    append md "## The document's 0.18 um figures (context only: another process, schematic/C-only extraction, unknown load and period)\n\nQuoted from shared/docs/ccs_tg_adder_4bit.txt:\n\n"
    set quotes [expr {$W == 4 ? {{^Worst Case Delay} {^Power Consumption} {^Lowest Voltage Supply} {^Area\s} {^Supply \(V\)} {^1\.8\s} {^1\.6\s} {^0\.8\s} {^Table 5}}
                              : {{^4\.7 Entire 16-bit Layout} {^The 16-bit layout can easily} {^Worst Case Delay} {^Power Consumption} {^Area\s} {^Supply Voltage} {^The worst-case delay happens}}}]
    foreach p $quotes {
        lassign [slice_doc_line $p] n line
        if {[string length $line] > 400} { set line "[string range $line 0 396]..." }
        append md "- line $n: `$line`\n"
    }
    if {$W == 4} {
        append md "\n(Table 5's Power column is in uW: 34.1 uW x 463 ps = 1.579e-14 J, its PD column.)\n"
    } else {
        append md "\n(The document gives the $W-bit adder's worst delay, power and area only: no PDP or EDP, no period or load. Its power is the 16-bit figure of Table 4, in uW; PDP = Pav x tp of its own figures would be 110 uW x 1.10 ns = 1.21e-13 J, EDP 1.33e-22 Js, computed here from the quoted lines, not given there.)\n"
    }
    append md "\n## Run times (wall, one ngspice session each)\n\n"
    foreach who $whos {
        foreach corner [dict keys $::T::corners] {
            append md [format "- %s %s: function %.1f s, worst case %.1f s\n" $who $corner \
                [dict get $R $who $corner fn wall_s] [dict get $R $who $corner worst wall_s]]
        }
        append md [format "- %s lowest-supply sweep (%d supplies): %.1f s\n" $who [expr {[llength [dict get $R $who vmin per]] / 2}] [dict get $R $who vmin wall_s]]
    }
    spit $out $md
    return $R
}

proc ::hv::slice_subckt_name {netlist} {
    # the last .subckt of the file is the adder (the stand-in includes its cells first)
    set names [lmap {- n} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} [slurp $netlist]] {set n}]
    if {![llength $names]} { fail "[file tail $netlist] has no .subckt" }
    lindex $names end
}

# ---------------------------------------------------------------- command line
if {[info script] eq $::argv0} {
    if {[catch {
        if {[lindex $argv 0] eq "--standin"} {
            lassign $argv - schem out pexroot
            if {$pexroot ne ""} { set pexroot [file normalize $pexroot] }
            puts [::hv::slice_standin [file normalize $schem] [file normalize $out] $pexroot]
            exit 0
        }
        if {[lindex $argv 0] eq "--report"} {
            lassign $argv - ours kit vfile out standin
            if {$out eq ""} { set out [file join $::hv::root reports ccs[::hv::slice_width [::hv::slice_ins [file normalize $vfile] [::hv::slice_subckt_name [file normalize $ours]]]].md] }
            if {$standin ne ""} { set standin [file normalize $standin] }
            ::hv::slice_report [file normalize $ours] [file normalize $kit] [file normalize $vfile] [file normalize $out] $standin
            puts "wrote $out"
            exit 0
        }
        lassign $argv net cell vfile corner
        set net [file normalize $net]; set vfile [file normalize $vfile]
        if {$corner eq ""} { set corner tt_025C_1v80 }
        set b [::hv::slice_bench [::hv::slice_width [::hv::slice_ins $vfile $cell]]]
        set mode [::hv::getdef $b [expr {[string match ss* $corner] ? "vectors_ss" : "vectors_tt"}] ""]
        set what fn; set asdict 0; set smode ""
        set rest [lrange $argv 4 end]
        for {set i 0} {$i < [llength $rest]} {incr i} {
            switch -- [lindex $rest $i] {
                --vectors { set mode [lindex $rest [incr i]]; set smode $mode }
                --worst { set what worst } --vmin { set what vmin } --settle { set what settle }
                --dict { set asdict 1 }
                default { ::hv::fail "unknown option [lindex $rest $i]" }
            }
        }
        switch $what {
            fn {
                set r [::hv::slice_function $net $cell $vfile $corner $mode]
                if {$asdict} { puts "HV_DICT $r"; exit 0 }
                puts [format "%s %s function: %d steps (%d distinct vectors, --vectors %s) at %s ns, load %s fF; ngspice %.1f s" \
                    [expr {[dict get $r ok] ? "PASS" : "FAIL"}] $corner [dict get $r steps] [dict get $r unique] $mode \
                    [dict get $r period_ns] [dict get $b load_ff] [dict get $r wall_s]]
                foreach l [lrange [dict get $r bad] 0 9] { puts "  $l" }
                if {[llength [dict get $r bad]] > 10} { puts "  ... [llength [dict get $r bad]] wrong outputs in all" }
                exit [expr {![dict get $r ok]}]
            }
            worst {
                set r [::hv::slice_worst $net $cell $vfile $corner]
                if {$asdict} { puts "HV_DICT $r"; exit 0 }
                dict for {k v} $r { puts [format "  %-14s %s" $k [expr {[string is double -strict $v] && ![string is integer -strict $v] ? [format %.4g $v] : $v}]] }
                puts "[expr {[dict get $r settled] ? "PASS" : "FAIL"}] $corner worst case ngspice [dict get $r wall_s] s"
                exit [expr {![dict get $r settled]}]
            }
            vmin {
                set r [::hv::slice_vmin $net $cell $vfile]
                if {$asdict} { puts "HV_DICT $r"; exit 0 }
                puts "per supply (1 = works): [dict get $r per]"
                puts "[expr {[dict get $r vmin] ne "" ? "PASS" : "FAIL"}] lowest working supply [dict get $r vmin] V ([dict get $r steps] vectors, [dict get $r period_ns] ns each); ngspice [dict get $r wall_s] s"
                exit [expr {[dict get $r vmin] eq ""}]
            }
            settle {
                set r [::hv::slice_settle $net $cell $vfile $corner $smode]
                puts [format "%s slowest settling %.3f ns (%s) over %d steps, probe period %s ns; ngspice %.1f s" $corner \
                    [dict get $r settle_ns] [dict get $r at] [dict get $r steps] [dict get $r probe_ns] [dict get $r wall_s]]
            }
        }
    } e]} {
        puts "FAIL $e"
        exit 1
    }
}
