* kit model stand-in: the device names that a kit model file defines
.lib mos_tt
.subckt sg13_lv_nmos d g s b
.ends
.subckt sg13_lv_pmos d g s b
.ends
.subckt cap_cmim plus minus
.ends
.endl mos_tt
