# hu_fill_2: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {fill: rails, wells and implants, no device}
    kind        fill
    kit         sky130_fd_sc_hd__fill_2
    sites       2
    pins {}
}
