# hu_decap_8: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {decap: MOS capacitors between the rails, no logic}
    kind        decap
    kit         sky130_fd_sc_hd__decap_8
    sites       8
    pins {}
}
