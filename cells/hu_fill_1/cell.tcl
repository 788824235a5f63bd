# hu_fill_1: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {fill: rails, wells and implants, no device}
    kind        fill
    kit         sky130_fd_sc_hd__fill_1
    sites       1
    pins {}
}
