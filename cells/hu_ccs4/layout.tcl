# hu_ccs4: 4-bit transmission-gate conditional carry-select slice (lab ccs4),
# hand-placed from our built cells and wired above them (ccs_tg_adder_4bit 4.4-4.6).
# Schematic: cells/hu_ccs4/hu_ccs4.spice (23 cells), unchanged.
#
# Rows: one per bit, bit 0 at the bottom; rows 1 and 3 flipped (mirrored about x)
# so that neighbouring rows share a rail (VGND at y 0, 4.76, 9.52; VPWR at 2.38,
# 7.14) and their n-wells merge. Slice 33.58 x 9.52 um (4 x 2.38).
# The same columns in every row (x of each cell's origin, um):
#   tap 0 | XOR 0.92 | AND 11.50 | OR 14.72 | tap 18.86 | CLA0 19.78 | CLA1 24.38 | CCS 28.98 | tap 32.66
# (the CLA1, CCS and right tap columns, the buffer and the row-0 fill follow the
# mux cells' widths: the defaults give these numbers; lab ccs_sweep varies them)
# Row 0 has no CLA muxes: fill 19.78-25.76 (8 + 4 + 1 sites), then the CIN
# select buffer hu_buf_2 at 25.76, next to the CCS mux it starts the CINB line at.
# Taps: 0, 18.86 and 32.66 keep every diffusion within 2 x tap_pitch runs (as
# the placer's rule in lib/hulvet/arrays.tcl).
#
# Change to the plan, with its reason: within a row the XOR3 comes first, not
# last. A_i and B_i feed the XOR, AND and OR, so with the XOR at the left edge
# their met2 tracks stay short and S_i leaves at the same (left) edge, while the
# carry path (AND/OR -> CLA -> CCS) still runs left to right. The XOR's carry
# input C_{i-1} then comes from the CCS column of the row below; that long
# horizontal goes on met4, as the document routes its long horizontals.
#
# Metals (the cells use li1 and met1 only; pins are li1):
#   met1  the cells' rails; via pads only.
#   met2  horizontal nets inside a row; short vertical stubs to pin pads; two
#         vertical power straps over the right tap joining the rails (VPWR x 32.88,
#         VGND x 33.35).
#         Track heights in the row's own frame (flipped rows mirror them):
#           0.55  A_i (edge -> XOR.A, AND.A, OR.A); C0_i (CLA0.X -> CCS.A0)
#           0.95  P_i (OR.X -> CLA A1 pins)
#           1.45  B_i (edge -> XOR.B, AND.B, OR.B)
#           1.85  S_i (XOR.X -> edge); G_i (AND.X -> CLA A0 pins); C1_i (CLA1.X -> CCS.A1)
#   met3  vertical nets between rows: CINB (x 29.415, BUF.X -> all CCS selects),
#         C0 chain (CLA0.X -> next CLA0.S, x 22.37 then 20.21, joined by a met3
#         jog), C1 chain (x 26.97 then 24.81), carry C_i -> XOR_{i+1}.C (x 10.655),
#         and in row 0 a short met3 bridge where P0 crosses G0.
#   met4  one horizontal per row: C_i from the CCS column (x 31.14) to x 10.655;
#         in row 0 also CIN from x 10.655 to the buffer input.
# Pins: A0..A3, B0..B3, S0..S3 on met2 at the left edge (x 0) at their row's
# track; CIN on met3 at the bottom edge and COUT on met3 at the top edge, both
# centred at x 10.655, so a second slice stacked on top (same orientation) joins
# COUT to its CIN by abutment; VPWR and VGND on the met2 straps. No VPB / VNB
# pins: the slice's own taps tie every n-well to VPWR and the p-well to VGND,
# so they are the same nets (hu_ccs4.spice says so too).

hu::subcells {hu_tap_1 hu_fill_1 hu_fill_2 hu_fill_4 hu_fill_8 hu_buf_2 hu_and2_1 hu_or2_1 hu_mux2_tg_2 hu_mux2_tg_1 hu_xor3_tg_1}

# Parameters (lab ccs_sweep builds sizing variants of the slice from this
# source; the defaults build hu_ccs4 itself):
#   HU_SLICE_NAME    slice name                                    (hu_ccs4)
#   HU_SLICE_CLA     CLA_MUX cell, drawn by cells/hu_mux2_tg_2/layout.tcl (hu_mux2_tg_2)
#   HU_SLICE_CLA_NF  its fingers per TG (HU_MUX_NF it was built with)   (2)
#   HU_SLICE_CCS     CCS_MUX cell                                  (hu_mux2_tg_1)
#   HU_SLICE_CCS_NF  its fingers per TG when drawn by hu_mux2_tg_2/layout.tcl;
#                    empty: the hu_mux2_tg_1 frame                 ("")
# The mux columns follow from the cells' widths (their FIXED_BBOX); the pin
# points from the mux frame (mux_pins below, the same arithmetic as the layout).
proc sparam {name def} {
    expr {[info exists ::env($name)] ? $::env($name) : $def}
}
set name   [sparam HU_SLICE_NAME hu_ccs4]
set CLA    [sparam HU_SLICE_CLA hu_mux2_tg_2]
set CLA_NF [sparam HU_SLICE_CLA_NF 2]
set CCS    [sparam HU_SLICE_CCS hu_mux2_tg_1]
set CCS_NF [sparam HU_SLICE_CCS_NF ""]
if {$CLA_NF eq ""} { error "the CLA_MUX must be a hu_mux2_tg_2 frame (HU_SLICE_CLA_NF)" }
set H $T::row_h
set NR 4

proc g5 {v} { expr {round($v / 0.005) * 0.005} }
proc mag_width {cell} {
    set f [open $cell.mag]; set t [read $f]; close $f
    if {![regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $t -> w h]} { error "$cell.mag has no FIXED_BBOX" }
    expr {$w * $::T::grid}
}
# Pin points of a mux (x from its origin): S, A0, X, A1, and whether A0 / A1
# are joined on met1 in the cell (more than one vertical: land with via1 only).
# nf "": the hu_mux2_tg_1 frame; else the hu_mux2_tg_2 frame with nf fingers
# (verticals from 1.48: outer gaps 0.68, inner 0.43; A0, X, A1 the middle three).
proc mux_pins {nf} {
    if {$nf eq ""} { return {S 0.435 A0 1.48 X 2.16 A1 2.84 join 0 frame tg1} }
    set xs {}; set x 1.48; set last [expr {2 * $nf}]
    for {set i 0} {$i <= $last} {incr i} {
        lappend xs [g5 $x]
        set x [expr {$x + ($i == 0 || $i == $last - 1 ? 0.68 : 0.43)}]
    }
    dict create S 0.435 A0 [lindex $xs [expr {$nf - 1}]] X [lindex $xs $nf] \
        A1 [lindex $xs [expr {$nf + 1}]] join [expr {$nf >= 3}] frame tg2
}
set PC [mux_pins $CLA_NF]
set PS [mux_pins $CCS_NF]

# columns (cell origin x): fixed up to the CLA muxes, then by the cells' widths
array set X {tap0 0.00 xor 0.92 and 11.50 or 14.72 tap1 18.86 cla0 19.78}
set X(cla1) [g5 [expr {$X(cla0) + [mag_width $CLA]}]]
set X(ccs)  [g5 [expr {$X(cla1) + [mag_width $CLA]}]]
set X(tap2) [g5 [expr {$X(ccs) + [mag_width $CCS]}]]
set X(buf)  [g5 [expr {$X(ccs) - [mag_width hu_buf_2]}]]
set W [g5 [expr {$X(tap2) + [mag_width hu_tap_1]}]]
# row 0: fill from the CLA0 column to the buffer, widest first
set fills {}
set x $X(cla0)
set nfill [expr {int(round(($X(buf) - $X(cla0)) / $T::site_w))}]
foreach n {8 4 2 1} {
    while {$nfill >= $n} { lappend fills hu_fill_$n $x; set x [g5 [expr {$x + $n * $T::site_w}]]; incr nfill -$n }
}

# y of a point at height ly in row r's own frame
proc Y {r ly} {
    set b [expr {$r * $::T::row_h}]
    expr {$r % 2 ? $b + $::T::row_h - $ly : $b + $ly}
}

# ---- placement: the .mag with its uses, written before magic loads it ----
set uses {}
proc place {cell inst x r} {
    global uses
    set f [open $cell.mag]; set t [read $f]; close $f
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $t -> w h
    set tx [expr {round($x / $::T::grid)}]
    if {$r % 2} {
        set tr "1 0 $tx 0 -1 [expr {round(($r + 1) * $::T::row_h / $::T::grid)}]"
    } else {
        set tr "1 0 $tx 0 1 [expr {round($r * $::T::row_h / $::T::grid)}]"
    }
    append uses "use $cell $inst\ntimestamp 0\ntransform $tr\nbox 0 0 $w $h\n"
}
for {set r 0} {$r < $NR} {incr r} {
    place hu_tap_1     XTAP${r}_0 $X(tap0) $r
    place hu_xor3_tg_1 XSUM$r     $X(xor)  $r
    place hu_and2_1    XG$r       $X(and)  $r
    place hu_or2_1     XP$r       $X(or)   $r
    place hu_tap_1     XTAP${r}_1 $X(tap1) $r
    if {$r == 0} {
        set k 0
        foreach {fc fx} $fills { place $fc XFILL0_$k $fx 0; incr k }
        place hu_buf_2  XBUF     $X(buf)   0
    } else {
        place $CLA XCLA0$r $X(cla0) $r
        place $CLA XCLA1$r $X(cla1) $r
    }
    place $CCS XCCS$r     $X(ccs)  $r
    place hu_tap_1     XTAP${r}_2 $X(tap2) $r
}
set f [open $name.mag w]
puts -nonewline $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n$uses<< end >>\n"
close $f

load $name -silent
units microns

# ---- wiring helpers in a row's frame (x absolute, y in the row's frame) ----
# via stack from li1 (a pin) or a metal up to `to` at (x, ly) of row r
proc stk {r x ly from to {dir h}} { hu::vias $x [Y $r $ly] $from $to $dir }
# met2 wire in row r
proc m2 {r x1 y1 x2 y2} { hu::wire metal2 0.14 $x1 [Y $r $y1] $x2 [Y $r $y2] }
# met3 / met4 wires in absolute coordinates
proc m3 {x1 y1 x2 y2} { hu::wire metal3 0.40 $x1 $y1 $x2 $y2 }
proc m4 {x1 y1 x2 y2} { hu::wire metal4 0.40 $x1 $y1 $x2 $y2 }

# pin points (x absolute, y in the cell's frame); h/v = pad orientation.
# Each li1 pin gets mcon + via1 where its met1 pad keeps 0.14 from the cell's
# other met1 (found by scanning each cell's GDS). Pins whose cell already carries
# them on met1 (XOR3 A and C strips, the mux S pad, the mux2_tg_2 X strip) get
# via1 straight on that met1 over the cell's own mcon: a second mcon would
# overlap it (Magic's "can't overlap between subcells") or sit < 0.19 (mcon.2).
set xB   1.35;  set xA 5.525;  set xS 8.00;  set xC 10.655  ;# XOR B, A, X, C
set aA  11.93;  set aB 12.88;  set aX 13.89                  ;# AND
set oA  15.15;  set oB 16.14;  set oX 17.94                  ;# OR
# CLA0, CLA1, CCS, BUF: from the columns (default 20.21 21.94 22.37 22.80 |
# 24.81 26.54 26.97 27.40 | 29.415 30.46 31.14 31.82 | 26.19 28.47). The CLA
# select lands on its li strip at x 0.43, the CCS select on its met1 via at 0.435.
foreach {v col k} {c0S cla0 S c0A0 cla0 A0 c0X cla0 X c0A1 cla0 A1
                   c1S cla1 S c1A0 cla1 A0 c1X cla1 X c1A1 cla1 A1} {
    set $v [g5 [expr {$X($col) + [dict get $PC $k] - ($k eq "S" ? 0.005 : 0)}]]
}
foreach {v k} {sS S sA0 A0 sX X sA1 A1} { set $v [g5 [expr {$X(ccs) + [dict get $PS $k]}]] }
set bA [g5 [expr {$X(buf) + 0.43}]]; set bX [g5 [expr {$X(buf) + 2.71}]]
# CCS data landings (row frame y): the hu_mux2_tg_1 frame below its S track
# (A0, X at 0.55) and above its SB track end (A1 at 1.83); the hu_mux2_tg_2
# frame between its S and SB tracks at 1.37 (A0, A1) and X on its met1 track
if {[dict get $PS frame] eq "tg1"} {
    set sA0y 0.55; set sA1y 1.83; set sXy 0.55; set sXfrom li
    set sAfrom li
} else {
    set sA0y 1.37; set sA1y 1.37; set sXy 0.515; set sXfrom metal1
    set sAfrom [expr {[dict get $PS join] ? "metal1" : "li"}]
}
set cAfrom [expr {[dict get $PC join] ? "metal1" : "li"}]
# met4 height of the carry C_r in row r's frame: below the XOR.C landing in
# upright rows, above it (towards the next row) in flipped ones
proc m4y {r} { expr {$r % 2 ? 0.20 : 1.90} }

for {set r 0} {$r < $NR} {incr r} {
    # -- inputs, sum: XOR, AND, OR
    stk $r $xB 1.45 li metal2
    stk $r $xA 1.02 metal1 metal2
    stk $r $xS 1.85 li metal2
    stk $r $xC 1.02 metal1 metal3
    stk $r $aA 1.00 li metal2
    stk $r $aB 1.07 li metal2
    stk $r $aX 1.85 li metal2
    stk $r $oA 0.90 li metal2
    stk $r $oB 1.03 li metal2
    stk $r $oX 0.55 li metal2
    # A_r
    m2 $r 0 0.55 $oA 0.55
    m2 $r $xA 0.55 $xA 1.02
    m2 $r $aA 0.55 $aA 1.00
    m2 $r $oA 0.55 $oA 0.90
    # B_r
    m2 $r 0 1.45 $oB 1.45
    m2 $r $aB 1.45 $aB 1.07
    m2 $r $oB 1.45 $oB 1.03
    # S_r
    m2 $r 0 1.85 $xS 1.85
    foreach {p y} {A 0.55 B 1.45 S 1.85} {
        set yy [Y $r $y]
        hu::block_port $p$r metal2 0 [expr {$yy - 0.07}] 0.14 [expr {$yy + 0.07}] [expr {$p eq "S" ? "output" : "input"}]
    }
    # -- CCS mux: select CINB (met3 column), data pads, output up to met3
    stk $r $sS 0.93 metal1 metal3
    stk $r $sA0 $sA0y $sAfrom metal2 [expr {$sA0y == 0.55 ? "h" : "v"}]
    stk $r $sA1 $sA1y $sAfrom metal2 v
    stk $r $sX $sXy $sXfrom metal3
    # data wires arrive at 0.515 / 0.55 (A0) and 1.85 (A1): on to the landings
    if {$sA0y != 0.55} { m2 $r $sA0 [expr {$r ? 0.515 : 0.55}] $sA0 $sA0y }
    if {$sA1y != 1.83} { m2 $r $sA1 1.85 $sA1 $sA1y }
    # carry C_r: met3 to its met4 height, met4 to x 10.655, met3 up to XOR_{r+1}.C
    set y4 [Y $r [m4y $r]]
    m3 $sX [Y $r $sXy] $sX $y4
    hu::vias $sX $y4 metal3 metal4
    m4 $sX $y4 $xC $y4
    hu::vias $xC $y4 metal3 metal4
    if {$r < $NR - 1} {
        m3 $xC $y4 $xC [Y [expr {$r + 1}] 1.02]
    } else {
        # COUT: met3 from the met4 via to the top edge, 0.60 wide for met3.6
        hu::rect metal3 [expr {$xC - 0.30}] [expr {$y4 - 0.20}] [expr {$xC + 0.30}] [expr {$NR * $H}]
        hu::block_port COUT metal3 [expr {$xC - 0.20}] [expr {$NR * $H - 0.20}] [expr {$xC + 0.20}] [expr {$NR * $H}] output
    }
    if {$r > 0} {
        # -- CLA muxes
        foreach {xs xa0 xa1} [list $c0S $c0A0 $c0A1 $c1S $c1A0 $c1A1] {
            stk $r $xs 1.40 li metal3
            stk $r $xa0 1.37 $cAfrom metal2 v
            stk $r $xa1 1.37 $cAfrom metal2 v
        }
        # G_r -> CLA A0 pins
        m2 $r $aX 1.85 $c1A0 1.85
        m2 $r $c0A0 1.85 $c0A0 1.37
        m2 $r $c1A0 1.85 $c1A0 1.37
        # P_r -> CLA A1 pins
        m2 $r $oX 0.55 $oX 0.95
        m2 $r $oX 0.95 $c1A1 0.95
        m2 $r $c0A1 0.95 $c0A1 1.37
        m2 $r $c1A1 0.95 $c1A1 1.37
        # C0_r: CLA0.X (low pad) -> CCS.A0
        stk $r $c0X 0.515 metal1 metal2
        m2 $r $c0X 0.515 $sA0 0.515
        # C1_r: CLA1.X -> up to the 1.85 track -> CCS.A1
        stk $r $c1X 1.37 li metal2 v
        m2 $r $c1X 1.37 $c1X 1.85
        m2 $r $c1X 1.85 $sA1 1.85
        if {$r < $NR - 1} {
            # launch both chains to row r+1: up, jog left above this row's S pads, up
            set yj [expr {$r == 1 ? 4.40 : 7.30}]
            foreach {xx yx xs} [list $c0X [Y $r 0.515] $c0S $c1X [Y $r 1.85] $c1S] {
                hu::vias $xx $yx metal2 metal3
                m3 $xx $yx $xx $yj
                m3 $xx $yj $xs $yj
                m3 $xs $yj $xs [Y [expr {$r + 1}] 1.40]
            }
        }
    }
}

# ---- row 0: buffer, G0 / P0 to the CCS mux and up to row 1's CLA selects ----
# CIN: met3 from the bottom edge to XOR0.C, met4 on to the buffer input
hu::rect metal3 [expr {$xC - 0.20}] 0 [expr {$xC + 0.20}] 1.30
hu::block_port CIN metal3 [expr {$xC - 0.20}] 0 [expr {$xC + 0.20}] 0.20 input
hu::vias $xC 1.10 metal3 metal4
m4 $xC 1.10 $bA 1.10
stk 0 $bA 1.10 li metal4
# CINB: buffer output -> CCS0 select; met3 column through all CCS selects
stk 0 $bX 0.93 li metal2
m2 0 $bX 0.93 $sS 0.93
m3 $sS [Y 0 0.93] $sS [Y 3 0.93]
# G0: AND.X at 1.85 -> launch at x 20.21 -> down at 22.50 -> CCS0.A0 at 0.55
m2 0 $aX 1.85 22.50 1.85
m2 0 22.50 1.85 22.50 0.55
m2 0 22.50 0.55 $sA0 0.55
hu::vias $c0S 1.85 metal2 metal3
m3 $c0S 1.85 $c0S [Y 1 1.40]
# P0: OR.X at 0.55 -> met3 bridge over G0's drop -> 1.85 -> launch at 24.81 -> CCS0.A1
m2 0 $oX 0.55 21.50 0.55
m2 0 21.50 0.55 21.50 1.20
hu::vias 21.50 1.20 metal2 metal3
# (the bridge's right end stays 0.65 left of the CLA1 launch: met3.2 to its pad)
set xb2 [g5 [expr {min(23.50, $c1S - 0.65)}]]
m3 21.50 1.20 $xb2 1.20
hu::vias $xb2 1.20 metal2 metal3
m2 0 $xb2 1.20 $xb2 1.85
m2 0 $xb2 1.85 $sA1 1.85
hu::vias $c1S 1.85 metal2 metal3
m3 $c1S 1.85 $c1S [Y 1 1.40]

# ---- power: met2 straps over the right tap column, one via1 on each rail ----
set top [expr {$NR * $H}]
foreach {net xs} [list VPWR [g5 [expr {$X(tap2) + 0.22}]] VGND [g5 [expr {$X(tap2) + 0.69}]]] {
    hu::rect metal2 [expr {$xs - 0.13}] -0.16 [expr {$xs + 0.13}] [expr {$top + 0.16}]
    for {set k 0} {$k <= $NR} {incr k} {
        if {($k % 2 == 1) == ($net eq "VPWR")} {
            hu::pad via1 $xs [expr {$k * $H}] 0.26 0.26
        }
    }
    hu::block_port $net metal2 [expr {$xs - 0.13}] 0 [expr {$xs + 0.13}] $top inout \
        [expr {$net eq "VPWR" ? "power" : "ground"}]
}
units internal
property FIXED_BBOX "0 0 [hu::i $W] [hu::i $top]"
units microns
property LEFclass BLOCK
select top cell
save $name
