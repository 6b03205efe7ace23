# Supplies of a WEFT block: 0.60 um Metal1 followpin rails and Metal4 straps of VDD
# and of VSS every 14.4 um, within the 15 um that the rails' current allows. The flow
# runs pdngen after this script, and vbn_straps.tcl after that.
#
# Every strap is centred on a Metal2 track and is 1.26 um wide, so its three Via1 cuts
# at a rail sit on the tracks where the cells put their own rail vias. A cell's via
# then either coincides with a strap's cut or lies a track beyond the strap's Metal2
# pad, at least 0.225 um from it (V1.b and M2.b), and never in between.
set strap_pitch 14.4
set strap_width 1.26
set strap_offset 6.24

# nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBN -pin_pattern {^VBN$}

# global_connect skips instances marked do-not-touch
set kept [get_cells *]
unset_dont_touch $kept
global_connect
set_dont_touch $kept

# rails and straps
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
  -spacing [expr {$strap_pitch / 2 - $strap_width}] -offset $strap_offset
add_pdn_connect -grid core -layers {Metal1 Metal4} -cut_pitch {0.48 0.48}

