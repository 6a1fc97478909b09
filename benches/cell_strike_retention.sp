* ==============================================================================
* cell_strike_retention.sp : lone-cell 25 fC strikes in retention
* ==============================================================================
* States come from .nodeset and 1 ns of settling, because .ic does not reach
* the internal node of the MIM capacitor. The measurement script fails a run
* whose cell is not in its stored state just before the strike.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.08 vdda=1.08
* VDDA - VSSA at the cold retention row's limit; the hot row sets its own
.param vret=0.92

.include ../build/xschem/bitcell_lean.spice

.options method=gear reltol=1e-4

* supplies, bitlines and wordline
Vvdda   VDDA  0  {vdda}
Vbl     BLH   0  {vdda}
Vwl     WLO   0  0
Vret    VSSR  0  {vdda-vret}

* strike start; 25 fC is 0.5556 mA times the 45 ps between the time constants
.param tstrike=1n
* end of the run; a longer one tells a slow recovery from a flip
.param tstop=4n
.tran 5p {tstop}

* cells, a node at 1 pulled toward VSS, a node at 0 pushed toward VDDA
xr0q       WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir0q_q        VDDA        xr0q.q      EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr0qb      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir0qb_qb      xr0qb.qb    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr0s0      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir0s0_s0      xr0s0.s0    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr0s1      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir0s1_s1      VDDA        xr0s1.s1    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr0pair    WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir0pair_q     VDDA        xr0pair.q   EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
Ir0pair_qb    xr0pair.qb  0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr1q       WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir1q_q        xr1q.q      0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr1qb      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir1qb_qb      VDDA        xr1qb.qb    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr1s0      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir1s0_s0      VDDA        xr1s0.s0    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr1s1      WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir1s1_s1      xr1s1.s1    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xr1pair    WLO BLH BLH VDDA VSSR 0 bitcell_lean
Ir1pair_q     xr1pair.q   0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
Ir1pair_qb    VDDA        xr1pair.qb  EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)

* initial states
.nodeset v(xr0q.q)={vdda-vret} v(xr0q.qb)={vdda} v(xr0q.s0)={vdda} v(xr0q.s1)={vdda-vret}
.nodeset v(xr0qb.q)={vdda-vret} v(xr0qb.qb)={vdda} v(xr0qb.s0)={vdda} v(xr0qb.s1)={vdda-vret}
.nodeset v(xr0s0.q)={vdda-vret} v(xr0s0.qb)={vdda} v(xr0s0.s0)={vdda} v(xr0s0.s1)={vdda-vret}
.nodeset v(xr0s1.q)={vdda-vret} v(xr0s1.qb)={vdda} v(xr0s1.s0)={vdda} v(xr0s1.s1)={vdda-vret}
.nodeset v(xr0pair.q)={vdda-vret} v(xr0pair.qb)={vdda} v(xr0pair.s0)={vdda} v(xr0pair.s1)={vdda-vret}
.nodeset v(xr1q.q)={vdda} v(xr1q.qb)={vdda-vret} v(xr1q.s0)={vdda-vret} v(xr1q.s1)={vdda}
.nodeset v(xr1qb.q)={vdda} v(xr1qb.qb)={vdda-vret} v(xr1qb.s0)={vdda-vret} v(xr1qb.s1)={vdda}
.nodeset v(xr1s0.q)={vdda} v(xr1s0.qb)={vdda-vret} v(xr1s0.s0)={vdda-vret} v(xr1s0.s1)={vdda}
.nodeset v(xr1s1.q)={vdda} v(xr1s1.qb)={vdda-vret} v(xr1s1.s0)={vdda-vret} v(xr1s1.s1)={vdda}
.nodeset v(xr1pair.q)={vdda} v(xr1pair.qb)={vdda-vret} v(xr1pair.s0)={vdda-vret} v(xr1pair.s1)={vdda}

.control
set num_threads=1
save v(VDDA) v(VSSR) v(xr0q.q) v(xr0q.qb) v(xr0q.s0) v(xr0q.s1) v(xr0qb.q) v(xr0qb.qb) v(xr0qb.s0) v(xr0qb.s1) v(xr0s0.q) v(xr0s0.qb) v(xr0s0.s0) v(xr0s0.s1) v(xr0s1.q) v(xr0s1.qb) v(xr0s1.s0) v(xr0s1.s1) v(xr0pair.q) v(xr0pair.qb) v(xr0pair.s0) v(xr0pair.s1) v(xr1q.q) v(xr1q.qb) v(xr1q.s0) v(xr1q.s1) v(xr1qb.q) v(xr1qb.qb) v(xr1qb.s0) v(xr1qb.s1) v(xr1s0.q) v(xr1s0.qb) v(xr1s0.s0) v(xr1s0.s1) v(xr1s1.q) v(xr1s1.qb) v(xr1s1.s0) v(xr1s1.s1) v(xr1pair.q) v(xr1pair.qb) v(xr1pair.s0) v(xr1pair.s1)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cell_strike_retention.dat v(VDDA) v(VSSR) v(xr0q.q) v(xr0q.qb) v(xr0q.s0) v(xr0q.s1) v(xr0qb.q) v(xr0qb.qb) v(xr0qb.s0) v(xr0qb.s1) v(xr0s0.q) v(xr0s0.qb) v(xr0s0.s0) v(xr0s0.s1) v(xr0s1.q) v(xr0s1.qb) v(xr0s1.s0) v(xr0s1.s1) v(xr0pair.q) v(xr0pair.qb) v(xr0pair.s0) v(xr0pair.s1) v(xr1q.q) v(xr1q.qb) v(xr1q.s0) v(xr1q.s1) v(xr1qb.q) v(xr1qb.qb) v(xr1qb.s0) v(xr1qb.s1) v(xr1s0.q) v(xr1s0.qb) v(xr1s0.s0) v(xr1s0.s1) v(xr1s1.q) v(xr1s1.qb) v(xr1s1.s0) v(xr1s1.s1) v(xr1pair.q) v(xr1pair.qb) v(xr1pair.s0) v(xr1pair.s1)
.endc

.end
