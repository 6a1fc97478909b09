* blocks of the test macro
.subckt inverter a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ pull-down
XP y a vdd vdd sg13_lv_pmos w=0.6u
+ l=0.13u ng=1 m=1
.ends
.subckt cell bl blb wl vdd vss
Xleft q qb vdd vss inverter
Xright qb q vdd vss inverter
XA bl wl q vss sg13_lv_nmos w=0.2u l=0.13u ; access
XB blb wl qb vss sg13_lv_nmos w=0.2u l=0.13u
XC q vss cap_cmim w=1u l=1u
.ends
.subckt top a y wl vdd vss
Xbuffer a y vdd vss inverter
Xcell0 bl blb wl vdd vss cell
Xcell1 bl blb wl vdd vss cell
Xcell2 bl blb wl vdd vss cell
Cwire bl vss 1f
.ends top
