# magic script: write HU_CELL.lef WITHOUT -hide (every met1/li1 shape as OBS, not one
# blanket rectangle) from build/cells/HU_CELL/HU_CELL.mag into the current directory.
# The committed views use `lef write -hide`, whose met1 OBS covers the li1 pins and
# leaves the router no access point (DRT-0073); see block/README.md.
if {[catch {load $env(HU_CELL)} e] || [cellname list exists $env(HU_CELL)] == 0} {
    puts "HU_ERROR cannot load $env(HU_CELL).mag"; quit -noprompt
}
select top cell
lef write $env(HU_DIR)/$env(HU_CELL).lef
quit -noprompt
