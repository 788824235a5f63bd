# magic script: extract HU_CELL.mag in the current dir.
#   HU_CELL.spice      devices only, for LVS
#   HU_CELL_c.spice    devices + C (coupling and to ground), no R
#   HU_CELL_rc.spice   devices + R and C (extresist)
if {![file exists $env(HU_CELL).mag]} { puts "HU_ERROR no $env(HU_CELL).mag"; quit -noprompt }
load $env(HU_CELL)
select top cell
extract all
ext2spice lvs
ext2spice -o $env(HU_CELL).spice
# A block of placed cells (hu_ccs4): LVS above stays hierarchical; C and R+C come
# from a flattened copy (extresist works on one flat cell), renamed back after.
set flat ""
if {[llength [cellname list children $env(HU_CELL)]]} {
    set flat $env(HU_CELL)_flat
    flatten -dotoplabels $flat
    load $flat
    select top cell
    extract all
}
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $env(HU_CELL)_c.spice
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $env(HU_CELL)_rc.spice
if {$flat ne ""} {
    foreach f [list $env(HU_CELL)_c.spice $env(HU_CELL)_rc.spice] {
        if {![file exists $f]} continue
        set h [open $f]; set t [read $h]; close $h
        regsub -all -line "^(\\.(subckt|ends)\\s+)$flat\\M" $t "\\1$env(HU_CELL)" t
        set h [open $f w]; puts -nonewline $h $t; close $h
    }
}
quit -noprompt
