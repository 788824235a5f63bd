# hu_decap_8: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {decap: MOS capacitors between the rails, no logic}
    kind        decap
    sites       8
    pins {}
}
