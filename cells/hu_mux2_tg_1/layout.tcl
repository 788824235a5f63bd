# hu_mux2_tg_1 (CCS_MUX role): X = S ? A1 : A0, two transmission gates and the
# select inverter inside the cell. All six devices at the 0.42 um minimum width; 8 sites.
#
# Topology (split gate columns, the classic TG-mux cross):
#   inverter strip  VGND/VPWR -[S]- SB
#   TG strip        A0 -[a]- X -[b]- A1      (same nets on the nfet and pfet rows)
#   column a: nfet gate SB (bottom half), pfet gate S (top half)  -> TG0 passes A0 when S=0
#   column b: nfet gate S  (bottom half), pfet gate SB (top half) -> TG1 passes A1 when S=1
# A0, X, A1 are straight li1 verticals (they are the pins). The gate nets cross
# them below: column a's SB half by a poly arm under A0 to a contact beside the
# inverter drain; S and SB reach the other gate halves on met1 (S track low,
# SB track high), dropping on li1 pads boxed between the verticals.


set W 0.42
set ylo 0.93                    ;# low gate-contact row (licon.14: 0.19 to ndiff)
set yhi 1.405                   ;# high gate-contact row (licon.9 + psdm.5a: 0.235 to pdiff)
set ymS $ylo                    ;# S met1 track
set ymB 1.81                    ;# SB met1 track
set py1 [expr {$T::n_bot - 0.13}]
set py2 [expr {$T::p_top + 0.13}]

hu::begin hu_mux2_tg_1

# --- select inverter: S -> SB ----------------------------------------------
hu::input_inverter $W $W $ylo
hu::via1 0.435 $ylo
# S strip over the gate contact; the port label goes above the cuts (Magic
# clips a label to the li tile under it, and the cut splits the strip)
hu::li 0.35 0.715 0.52 1.665
hu::pin S input 0.35 1.015 0.52 1.665
hu::dcon n 0.905 $T::ncon_y
hu::dcon p 0.905 $T::pcon_y
hu::li 0.82 0.255 0.99 2.125            ;# SB: inverter drains
hu::via1 0.905 $ymB                     ;# SB up to its met1 track
# SB contact beside the drain, feeding column a's nfet half by a poly arm
hu::pcon 1.14 $ylo
hu::li 0.82 [expr {$ylo - 0.165}] 1.225 [expr {$ylo + 0.165}]

# --- transmission gates ------------------------------------------------------
set xA0 1.48; set xa 1.745; set xX 2.16; set xb 2.425; set xA1 2.84; set xr 3.26
hu::fets n 1.355 2.965 $W [list $xa $xb]
hu::fets p 1.355 2.965 $W [list $xa $xb]
# column a: bottom half SB (arm to the contact at 1.14), top half S (pad, met1)
hu::rect poly $xa $py1 [expr {$xa + $T::L}] [expr {$ylo + 0.075}]
hu::rect poly 1.14 [expr {$ylo - 0.075}] [expr {$xa + $T::L}] [expr {$ylo + 0.075}]
hu::rect poly $xa [expr {$yhi - 0.135}] [expr {$xa + $T::L}] $py2
hu::gcon [expr {$xa + 0.075}] $yhi up 1
# column b: top half SB (pad, met1), bottom half S (arm under A1 to a contact
# beyond the strip: a second pad in the column would be 0.205 from the first)
hu::rect poly $xb [expr {$yhi - 0.135}] [expr {$xb + $T::L}] $py2
hu::gcon [expr {$xb + 0.075}] $yhi up 1
hu::rect poly $xb $py1 [expr {$xb + $T::L}] [expr {$ylo + 0.075}]
hu::rect poly $xb [expr {$ylo - 0.075}] $xr [expr {$ylo + 0.075}]
hu::gcon $xr $ylo right 1
# diffusion contacts and the three verticals (pins)
foreach {x net} [list $xA0 A0 $xX X $xA1 A1] {
    hu::dcon n $x $T::ncon_y
    hu::dcon p $x $T::pcon_y
    hu::pin $net [expr {$net eq "X" ? "output" : "input"}] \
        [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 2.125
}

# --- met1: S low track (inverter gate -> a top, b bottom), SB high track -----
hu::m1 0.435 $ymS $xr $ymS
hu::m1 [expr {$xa + 0.075}] $ymS [expr {$xa + 0.075}] $yhi
hu::m1 0.905 $ymB [expr {$xb + 0.075}] $ymB
hu::m1 [expr {$xb + 0.075}] $yhi [expr {$xb + 0.075}] $ymB

hu::finish
