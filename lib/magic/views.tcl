# magic script: from HU_CELL.mag in the current dir write HU_CELL.gds and HU_CELL.lef.
if {[catch {load $env(HU_CELL)} e] || [cellname list exists $env(HU_CELL)] == 0} {
    puts "HU_ERROR cannot load $env(HU_CELL).mag"; quit -noprompt
}
select top cell
gds write $env(HU_CELL).gds
lef write $env(HU_CELL).lef -hide
quit -noprompt
