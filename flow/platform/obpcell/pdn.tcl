# Power grid: the cells' met1 rails joined by met1 follow-pins (0.48 um, as drawn in the
# cells), met4 vertical and met5 horizontal straps; block power pins on met5.
# VPB/VNB (well and substrate) are tied to VPWR/VGND through the taps.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND

define_pdn_grid -name grid -voltage_domains CORE -pins {met5}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# VPWR and VGND straps side by side (-spacing), so that a core of 7.2 um fits a pair
add_pdn_stripe -grid grid -layer met4 -width 1.60 -spacing 1.70 -pitch 27.60 -offset 2.30
add_pdn_stripe -grid grid -layer met5 -width 1.60 -spacing 1.70 -pitch 24.48 -offset 2.04
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
