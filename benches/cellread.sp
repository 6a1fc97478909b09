* ==============================================================================
* cellread.sp : lean cell read current into a held bitline
* ==============================================================================
* Two lean cells read with both bitlines held at VDDA by sources, VSSA at 0,
* the wordline raised to VDD through a kit buffer at 0.2 ns. The states come
* from .nodeset at the operating point with the wordline low. iread_ua is the
* current that the cell holding Q = 1 sinks from BLB (QB and S0 at 0, through
* N7 and N5); iread_q0_ua is the BL current of the cell holding Q = 0. Both
* are averaged over 1.5 ns to 2 ns, once the read bump of the S nodes has
* settled, and checked against the first half of the window. A cell found in
* the wrong state at the end, or a current that still moves, prints 1e6.
*
* Supplies and models come from the sign-off header (corner parameters vdd and
* vdda); run with: signoff sim signoff/simgard.toml cellread --corner tt

.include ../build/xschem/bitcell_lean.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
Vvdda    VDDA    0  {vdda}
Vbench   VBENCH  0  {vdd}

* wordline through a kit buffer on the bench supply
Vwl_src  WL_SRC  0  PWL(0 0 0.2n 0 0.25n {vdd})
Xdrive_wl  WL  WL_SRC  VBENCH 0 sg13g2_buf_1

* cell holding Q = 1: reads on BLB
Vbl1     BL1     0  {vdda}
Vblb1    BLB1    0  {vdda}
x1       WL BL1 BLB1 VDDA 0 0 bitcell_lean

* cell holding Q = 0: reads on BL
Vbl0     BL0     0  {vdda}
Vblb0    BLB0    0  {vdda}
x0       WL BL0 BLB0 VDDA 0 0 bitcell_lean

.nodeset v(x1.q)={vdda} v(x1.s1)={vdda} v(x1.qb)=0 v(x1.s0)=0
.nodeset v(x0.q)=0 v(x0.s1)=0 v(x0.qb)={vdda} v(x0.s0)={vdda}

.control
set num_threads=1
save v(x1.q) v(x1.qb) v(x1.s0) v(x1.s1) v(x0.q) v(x0.qb) v(x0.s0) v(x0.s1) i(Vblb1) i(Vbl0) v(WL) v(VBENCH)
tran 10p 2n

* read currents, both halves of the window
meas tran i1_early avg i(Vblb1) from=1.0n to=1.5n
meas tran i1_late  avg i(Vblb1) from=1.5n to=2.0n
meas tran i0_early avg i(Vbl0)  from=1.0n to=1.5n
meas tran i0_late  avg i(Vbl0)  from=1.5n to=2.0n

* stored states and the wordline at the end: Q and S1 against QB and S0
let last = length(v(WL)) - 1
let q1  = v(x1.q)[last]
let qb1 = v(x1.qb)[last]
let s01 = v(x1.s0)[last]
let s11 = v(x1.s1)[last]
let q0  = v(x0.q)[last]
let qb0 = v(x0.qb)[last]
let s00 = v(x0.s0)[last]
let s10 = v(x0.s1)[last]
let wl_end = v(WL)[last]

let state_errors = (q1 le qb1) + (s11 le s01) + (q0 ge qb0) + (s10 ge s00)
let iread_ua    = -i1_late * 1e6
let iread_q0_ua = -i0_late * 1e6
* settled: the two halves within 1%; the wordline at its rail
let moving = (abs(i1_late - i1_early) gt 0.01 * abs(i1_late)) + (abs(i0_late - i0_early) gt 0.01 * abs(i0_late))
let wl_low = wl_end lt 0.95 * v(VBENCH)[0]
if state_errors gt 0
  echo "cell read failed: a cell is in the wrong state"
  let iread_ua    = 1e6
  let iread_q0_ua = 1e6
end
if (moving gt 0) | (wl_low gt 0)
  echo "cell read failed: the read current has not settled or the wordline is low"
  let iread_ua    = 1e6
  let iread_q0_ua = 1e6
end
print state_errors
print iread_ua
print iread_q0_ua
.endc

.end
