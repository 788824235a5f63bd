# hu_fill_8: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {fill: rails, wells and implants, no device}
    kind        fill
    sites       8
    pins {}
}
