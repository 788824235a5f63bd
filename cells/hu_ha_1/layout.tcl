# hu_ha_1: half adder as the kit builds it: n2 = NAND(A,B), Y = OAI21(A,B,n2)
# = !(A ^ B), SUM = !Y, COUT = !n2; 14 devices, Wn 0.52, Wp 0.78.
# The XNOR2 core of hu_xnor2_1 (::hu::xnor2_core) sits in the middle, each
# output inverter beside the core node it inverts: SUM's on the left next to
# Y, COUT's on the right next to n2, so both gate nets stay on li1. The pfet
# row is one strip (the inverters share the core's end VPWR contacts); the
# nfet row breaks on both sides of the core (its ends are q and n2, not VGND).
#   nfet: SUM | Y | VGND  ||  core  ||  VGND | N | COUT
#   pfet: SUM | Y | (core VPWR ... core VPWR) | N | COUT
# 11 sites: the two breaks cost the twelfth column of poly pitch the kit's
# 10 sites would need (datasheet).
hu::begin hu_ha_1
set dx 0.92
hu::xnor2_core $dx
set gy $T::gcon_y
# SUM inverter (gate Y at x 0.40)
hu::fets n 0.135 0.815 0.52 0.40
hu::fets p 0.135 1.10 0.78 0.40
hu::gate 0.40
hu::cut ndc 0.69 $T::ncon_y
hu::to_rail 0.69 $T::ncon_y
hu::gpad 0.60 $gy 0.865 1.665
hu::li 0.515 1.495 [expr {$dx + 0.69}] 1.665        ;# Y channel on to the pad
hu::cut ndc 0.26 0.42
hu::dcon p 0.26 $T::pcon_y
hu::li 0.175 0.255 0.345 2.0
# COUT inverter (gate n2 at x 4.46)
hu::fets n 4.195 4.875 0.52 4.46
hu::fets p 3.90 4.875 0.78 4.46
hu::gate 4.46
hu::cut ndc 4.32 $T::ncon_y
hu::to_rail 4.32 $T::ncon_y
hu::gpad 4.41 $gy 0.865 1.665
hu::li [expr {$dx + 2.48}] 1.495 4.495 1.665         ;# n2 channel on to the pad
hu::cut ndc 4.75 0.42
hu::dcon p 4.75 $T::pcon_y
hu::li 4.665 0.255 4.835 2.0
# pins: the core's input pads widened to a grid column, the outputs' strips
# widened at their labels
hu::pin B input 1.17 1.12 1.44 1.325
hu::pin A input 3.03 1.12 3.25 1.325
hu::pin SUM output 0.16 0.50 0.345 0.695
hu::pin COUT output 4.585 0.50 4.835 0.695
hu::finish
