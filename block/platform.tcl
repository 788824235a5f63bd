# hulvet OpenROAD platform: our own, from the template and the committed cell views.
# Needs `make tech` (build/tech/) and `tclsh block/merge.tcl` (build/block/) first.
set ::HV_ROOT [file normalize [file join [file dirname [info script]] ..]]
source $::HV_ROOT/tech/template.tcl
read_lef     $::HV_ROOT/build/tech/hulvet.tlef
read_lef     $::HV_ROOT/build/block/cells.lef
read_liberty $::HV_ROOT/build/block/hulvet_tt.lib
# cells the flow needs by role
set ::HV_TAP     hu_tap_1
set ::HV_FILL    {hu_fill_8 hu_fill_4 hu_fill_2 hu_fill_1}
set ::HV_TIE     {hu_tie_1 HI LO}
proc hv_tracks {} { source $::HV_ROOT/build/tech/tracks.tcl }
