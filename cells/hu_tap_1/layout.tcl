# hu_tap_1: p+ tap to VGND, n+ tap (in nwell) to VPWR. Two sites, so that the
# n tap keeps its nwell overlap inside the cell and taps may abut.
#
# Implants, bottom to top (full width): nsdm 0-0.38 | psdm 0.38-0.80 over the p
# tap | none | nsdm 1.58-2.00 over the n tap | psdm 2.00-2.38. At each row edge
# the tap carries the logic cells' implant there (nsdm at the VGND edge, psdm at
# the VPWR edge), as the kit's tapvpwrvgnd_1 does, so across a shared rail every
# cell, tap or not, meets the same type: a tap of one row meeting a tap of the
# flipped row corner to corner (tap | cell below, cell | tap above) leaves no
# nsdm or psdm touching only at a corner (nsdm.1/.2, psdm.1/.2 of the kit deck;
# the earlier bands, tap_psdm 0-0.67 and tap_nsdm 1.71-2.38, reached the edges).
# Each edge band is 0.38 on its own (a tap at a row's end); the psdm island ends
# 0.435 below the logic cells' psdm (1.235) beside it and the nsdm island 0.70
# above their nsdm (0.88), both more than nsdm.2/psdm.2's 0.38; each island is
# 0.42 high. So that the islands fit, each tap is the contact's 0.17 high (the
# kit's tap has no enclosure along one side either) and 0.42 wide: 0.125 on each
# side along x (licon.7 asks 0.12), 0.0714 um2 (nsd/psd.10b ask 0.0701), 0.125
# inside its island (nsd/psd enclosure).
# (tech/template.tcl's tap_nsdm/tap_psdm, one band each, are superseded here.)
hu::begin hu_tap_1
set c [expr {$::T::cut / 2.0}]
hu::rect psubdiff 0.25 [expr {0.59 - $c}] 0.67 [expr {0.59 + $c}]
hu::cut psc 0.46 0.59
hu::to_rail 0.46 0.59
hu::rect nsubdiff 0.25 [expr {1.79 - $c}] 0.67 [expr {1.79 + $c}]
hu::cut nsc 0.46 1.79
hu::to_rail 0.46 1.79
set W [hu::i $::hu::width]
set ::hu::hints [list \
    NSDM "0 [hu::i 0] $W [hu::i 0.38] 0 [hu::i 1.58] $W [hu::i 2.00]" \
    PSDM "0 [hu::i 0.38] $W [hu::i 0.80] 0 [hu::i 2.00] $W [hu::i $::T::row_h]" \
    HVTP "0 [hu::i [lindex $::T::hvtp 0]] $W [hu::i [lindex $::T::hvtp 1]]" \
    STDCELL "0 0 $W [hu::i $::T::row_h]"]
hu::finish
