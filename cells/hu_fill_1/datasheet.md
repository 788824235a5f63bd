# hu_fill_1

Filler, 1 site(s) (0.46 x 2.38 um): rails, nwell, implants, hvtp and areaid.standardc as in
every logic cell, nothing else, so that a gap between cells keeps its wells and implants
continuous (a bare gap gives nwell.2a). Tests (make test): no device, no current between
the rails at 1.8 V, Magic DRC clean abutting itself in flipped rows and, through lab tie,
beside a logic cell.
