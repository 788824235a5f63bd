# hu_fill_4: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {fill: rails, wells and implants, no device}
    kind        fill
    kit         sky130_fd_sc_hd__fill_4
    sites       4
    pins {}
}
