# magic script: full-style DRC of HU_TOP (a .mag in the current dir), flattened
# results written as one line per error: rule|x1 y1 x2 y2
units microns
load $env(HU_TOP)
select top cell
expand
drc style drc(full)
drc check
drc catchup
set f [open $env(HU_TOP).drc w]
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts $f "$why|$b" }
}
close $f
quit -noprompt
