* ==============================================================================
* cell_hold.sp : lone-cell hold current in retention
* ==============================================================================
* One cell in each state with VSSA held at vdda - vret, the wordline at 0 and
* both bitlines at VDDA, each cell on its own supply and bitline sources. The
* states come from .nodeset and are checked after the transient settles; a
* cell found in the wrong state turns cell_leak_na into a failing value.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.32 vdda=1.32
* VDDA - VSSA that the VSSA clamp settles to at ff_hot (VSSA 0.403 V)
.param vret=0.917

.include ../build/xschem/bitcell_lean.spice

.options method=gear reltol=1e-4

* retention source and wordline
Vret     VSSR   0  {vdda-vret}
Vwl      WLO    0  0

* cell holding Q = 0
Vdda0    VDDA0  0  {vdda}
Vbl0     BL0    0  {vdda}
Vblb0    BLB0   0  {vdda}
x0       WLO BL0 BLB0 VDDA0 VSSR 0 bitcell_lean

* cell holding Q = 1
Vdda1    VDDA1  0  {vdda}
Vbl1     BL1    0  {vdda}
Vblb1    BLB1   0  {vdda}
x1       WLO BL1 BLB1 VDDA1 VSSR 0 bitcell_lean

.nodeset v(x0.q)={vdda-vret} v(x0.qb)={vdda} v(x0.s0)={vdda} v(x0.s1)={vdda-vret}
.nodeset v(x1.q)={vdda} v(x1.qb)={vdda-vret} v(x1.s0)={vdda-vret} v(x1.s1)={vdda}

.control
set num_threads=1
save v(VSSR) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) i(Vdda0) i(Vbl0) i(Vblb0) i(Vdda1) i(Vbl1) i(Vblb1)
tran 0.1n 20n

* current drawn from VDDA and both bitlines, 10 ns to 20 ns
let draw0 = -(i(Vdda0) + i(Vbl0) + i(Vblb0))
let draw1 = -(i(Vdda1) + i(Vbl1) + i(Vblb1))
meas tran leak0 avg draw0 from=10n to=20n
meas tran leak1 avg draw1 from=10n to=20n
meas tran vssa  avg v(VSSR) from=10n to=20n

* stored states at the end, each node by comparison of Q and QB
meas tran q0  find v(x0.q)  at=20n
meas tran qb0 find v(x0.qb) at=20n
meas tran q1  find v(x1.q)  at=20n
meas tran qb1 find v(x1.qb) at=20n
let state_errors = (q0 gt qb0) + (q1 lt qb1)
let cell_leak_na = (leak0 + leak1) / 2 * 1e9
if state_errors gt 0
  let cell_leak_na = 1e6
end
print state_errors
print cell_leak_na
print vssa
.endc

.end
