# hu_decap_4: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {decap: MOS capacitors between the rails, no logic}
    kind        decap
    kit         sky130_fd_sc_hd__decap_4
    sites       4
    pins {}
}
