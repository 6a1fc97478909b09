* mos_count test deck
.lib models.lib mos_tt
.include blocks.sp
Vvdd vdd 0 1.2
Xdrive_a a a_src vdd 0 inverter
Xdrive_wl wl wl_src vdd 0 inverter
Xdut a y wl vdd 0 top
Xload y 0 vdd 0 cell
.end
