# Power grid for the sky130hd comparison, the same shape as block/flow.tcl's for ccs8:
# met1 rails on the rows, met4 straps 1.6 um wide every 14.72 um (the platform's own
# grid wants a core wider than 28.8 um, more than an 8-bit adder at 45 % fills).
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 14.72 -offset 5.52
add_pdn_connect -grid grid -layers {met1 met4}
