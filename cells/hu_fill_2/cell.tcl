# hu_fill_2: the cell's facts, written once (hu::begin reads them).
set cell {
    function    {fill: rails, wells and implants, no device}
    kind        fill
    sites       2
    pins {}
}
