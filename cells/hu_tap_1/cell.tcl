# hu_tap_1: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {well tap: p+ tap to VGND, n+ tap in the nwell to VPWR}
    kind        tap
    sites       2
    pins {}
}
