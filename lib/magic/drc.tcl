# magic script: full-style DRC of each of HU_TOP (one or more .mag in the current
# dir, space separated; one Magic start for all), flattened results written per
# top as one line per error: rule|x1 y1 x2 y2 into TOP.drc
units microns
drc style drc(full)
foreach top $env(HU_TOP) {
    load $top
    select top cell
    expand
    drc check
    drc catchup
    set f [open $top.drc w]
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts $f "$why|$b" }
    }
    close $f
}
quit -noprompt
