# hu_mux2i_1: Y = !(S ? A1 : A0), restoring: two stacks from the rails gated
# by S and Sb, the select inverter inside; 10 devices, Wn 0.52, Wp 0.78.
# One unbroken strip per row, gates S A0 Sb A1 S (a common Euler path; the
# first S column is the inverter's nfet and the A0 stack's pfet, the last the
# A1 stack's nfet and the inverter's pfet):
#   nfet: Sb   | S | VGND | A0 | c  | Sb | Y | A1 | d    | S | VGND
#   pfet: VPWR | S | a    | A0 | Y  | Sb | b | A1 | VPWR | S | Sb
# Columns are spaced unevenly so that Sb climbs on li1 left of the first S
# pad and Y between the Sb and A1 pads; upright pads (hu::gpad) in the one
# contact row. Sb crosses to its pfet contact and S joins its pads on met1.
hu::begin hu_mux2i_1
set gy 1.03
set gates {0.44 0.985 1.465 2.15 2.625}
hu::fets n 0.175 3.035 0.52 $gates
hu::fets p 0.175 3.035 0.78 $gates
foreach g $gates { hu::gate $g }
hu::gpad 0.64 $gy 0.865 1.195              ;# S (left)
hu::gpad 1.12 $gy 0.865 1.195              ;# A0
hu::gpad 1.60 $gy 0.865 1.535              ;# Sb, up into the Sb channel
hu::gpad 2.28 $gy 0.865 1.535              ;# A1
hu::gpad 2.81 $gy 0.865 1.40               ;# S (right)
# rails
foreach x {0.785 2.91} { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
foreach x {0.30 2.44} { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }
# nfet cuts on vertical strips sit at y 0.42 so the strips keep li.5 clear of the rail
# Sb: inverter drain (nfet end) up the left edge, along a channel at y 1.45 to
# its gate pad; over met1 to the inverter's pfet drain at the right end
hu::cut ndc 0.30 0.42
hu::li 0.215 0.255 0.385 1.535
hu::li 0.215 1.365 1.685 1.535
hu::via1 1.60 $gy
hu::dcon p 2.91 $T::pcon_y
hu::li 2.825 1.665 2.995 2.0
hu::via1 2.91 1.75
hu::m1 1.60 $gy 1.60 1.75
hu::m1 1.60 1.75 2.91 1.75
# Y: nfet drain between Sb and A1, up between their pads, along a channel at
# y 1.79 to the pfet drain between A0 and Sb
hu::cut ndc 1.94 0.42
hu::li 1.855 0.255 2.025 1.875
hu::li 1.215 1.705 2.025 1.875
hu::dcon p 1.30 $T::pcon_y
# S: both pads on met1 at y 0.60
hu::via1 0.64 $gy
hu::via1 2.81 $gy
hu::m1 0.64 $gy 0.64 0.60
hu::m1 2.81 $gy 2.81 0.60
hu::m1 0.64 0.60 2.81 0.60
hu::pin A0 input 1.035 1.025 1.205 1.195
hu::pin A1 input 2.195 1.115 2.365 1.535
hu::pin S input 2.725 1.115 2.895 1.40
hu::pin Y output 1.855 0.60 2.025 0.86
hu::finish
