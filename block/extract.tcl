# magic script: extract build/block/$HU_TOP.gds for LVS into $HU_TOP_ext.spice
units microns
gds read $env(HU_TOP).gds
load $env(HU_TOP)
select top cell
extract all
ext2spice lvs
ext2spice -o $env(HU_TOP)_ext.spice
quit -noprompt
