# magic script: read build/block/$HU_TOP.gds, full-style DRC of the whole block
# (hierarchy expanded), one line per error box into $HU_TOP.magic_drc (rule|box).
# Run in build/block:  HU_TOP=ccs8 magic -dnull -noconsole -rcfile .../sky130A.magicrc block/magic_drc.tcl </dev/null
units microns
gds read $env(HU_TOP).gds
load $env(HU_TOP)
select top cell
expand
drc style drc(full)
drc check
drc catchup
set f [open $env(HU_TOP).magic_drc w]
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes { puts $f "$why|$b"; incr n }
}
close $f
puts "HV_MAGIC_DRC $n"
quit -noprompt
