# hu_tap_1: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {well tap: p+ tap to VGND, n+ tap in the nwell to VPWR}
    kind        tap
    kit         sky130_fd_sc_hd__tapvpwrvgnd_1
    sites       2
    pins {}
}
