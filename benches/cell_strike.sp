* ==============================================================================
* cell_strike.sp : lone-cell 25 fC strikes, awake and in retention
* ==============================================================================
* Twenty independent cells: strikes on Q, QB, S0, S1 and the Q-QB pair in both
* states, once with VSSA at VSS and once at the retention bias, plus a 10 fC
* Q-S0 pair. A node at 1 is pulled toward VSS (off NMOS drain), a node at 0 is
* pushed toward VDDA (off PMOS drain). Cell nodes are written with wrdata for
* the measurement script, which also checks each stored state just before the
* strike. States come from .nodeset and 1 ns of settling, because .ic does not
* reach the internal node of the MIM capacitor.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vdda=1.2
* a fixed probe between the hot and cold retention rows' limits (840 and
* 920 mV); the mismatch bench holds each corner group at its own limit
.param vret=0.86

.include ../build/xschem/bitcell_lean.spice

.options method=gear reltol=1e-4

* supplies, bitlines and wordline
Vvdda   VDDA  0  {vdda}
Vbl     BLH   0  {vdda}
Vwl     WLO   0  0
Vret    VSSR  0  {vdda-vret}

* strike start; 25 fC is 0.5556 mA times the 45 ps between the time constants
.param tstrike=1n

* awake, VSSA at VSS
xa0q       WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0q_q        VDDA        xa0q.q      EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa0qb      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0qb_qb      xa0qb.qb    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa0s0      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0s0_s0      xa0s0.s0    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa0s1      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0s1_s1      VDDA        xa0s1.s1    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa0pair    WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0pair_q     VDDA        xa0pair.q   EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
Ia0pair_qb    xa0pair.qb  0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa1q       WLO BLH BLH VDDA 0    0 bitcell_lean
Ia1q_q        xa1q.q      0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa1qb      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia1qb_qb      VDDA        xa1qb.qb    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa1s0      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia1s0_s0      VDDA        xa1s0.s0    EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa1s1      WLO BLH BLH VDDA 0    0 bitcell_lean
Ia1s1_s1      xa1s1.s1    0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
xa1pair    WLO BLH BLH VDDA 0    0 bitcell_lean
Ia1pair_q     xa1pair.q   0           EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)
Ia1pair_qb    VDDA        xa1pair.qb  EXP(0 0.5556m {tstrike} 5p {tstrike} 50p)

* retention, VSSA at vdda - vret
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

* stretch case, 10 fC on the Q-S0 pair in the state Q = 0
xa0qs0     WLO BLH BLH VDDA 0    0 bitcell_lean
Ia0qs0_q      VDDA        xa0qs0.q    EXP(0 0.2222m {tstrike} 5p {tstrike} 50p)
Ia0qs0_s0     xa0qs0.s0   0           EXP(0 0.2222m {tstrike} 5p {tstrike} 50p)

* initial states
.nodeset v(xa0q.q)=0 v(xa0q.qb)={vdda} v(xa0q.s0)={vdda} v(xa0q.s1)=0
.nodeset v(xa0qb.q)=0 v(xa0qb.qb)={vdda} v(xa0qb.s0)={vdda} v(xa0qb.s1)=0
.nodeset v(xa0s0.q)=0 v(xa0s0.qb)={vdda} v(xa0s0.s0)={vdda} v(xa0s0.s1)=0
.nodeset v(xa0s1.q)=0 v(xa0s1.qb)={vdda} v(xa0s1.s0)={vdda} v(xa0s1.s1)=0
.nodeset v(xa0pair.q)=0 v(xa0pair.qb)={vdda} v(xa0pair.s0)={vdda} v(xa0pair.s1)=0
.nodeset v(xa1q.q)={vdda} v(xa1q.qb)=0 v(xa1q.s0)=0 v(xa1q.s1)={vdda}
.nodeset v(xa1qb.q)={vdda} v(xa1qb.qb)=0 v(xa1qb.s0)=0 v(xa1qb.s1)={vdda}
.nodeset v(xa1s0.q)={vdda} v(xa1s0.qb)=0 v(xa1s0.s0)=0 v(xa1s0.s1)={vdda}
.nodeset v(xa1s1.q)={vdda} v(xa1s1.qb)=0 v(xa1s1.s0)=0 v(xa1s1.s1)={vdda}
.nodeset v(xa1pair.q)={vdda} v(xa1pair.qb)=0 v(xa1pair.s0)=0 v(xa1pair.s1)={vdda}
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
.nodeset v(xa0qs0.q)=0 v(xa0qs0.qb)={vdda} v(xa0qs0.s0)={vdda} v(xa0qs0.s1)=0

.control
set num_threads=1
save v(VDDA) v(VSSR) v(xa0q.q) v(xa0q.qb) v(xa0q.s0) v(xa0q.s1) v(xa0qb.q) v(xa0qb.qb) v(xa0qb.s0) v(xa0qb.s1) v(xa0s0.q) v(xa0s0.qb) v(xa0s0.s0) v(xa0s0.s1) v(xa0s1.q) v(xa0s1.qb) v(xa0s1.s0) v(xa0s1.s1) v(xa0pair.q) v(xa0pair.qb) v(xa0pair.s0) v(xa0pair.s1) v(xa1q.q) v(xa1q.qb) v(xa1q.s0) v(xa1q.s1) v(xa1qb.q) v(xa1qb.qb) v(xa1qb.s0) v(xa1qb.s1) v(xa1s0.q) v(xa1s0.qb) v(xa1s0.s0) v(xa1s0.s1) v(xa1s1.q) v(xa1s1.qb) v(xa1s1.s0) v(xa1s1.s1) v(xa1pair.q) v(xa1pair.qb) v(xa1pair.s0) v(xa1pair.s1) v(xr0q.q) v(xr0q.qb) v(xr0q.s0) v(xr0q.s1) v(xr0qb.q) v(xr0qb.qb) v(xr0qb.s0) v(xr0qb.s1) v(xr0s0.q) v(xr0s0.qb) v(xr0s0.s0) v(xr0s0.s1) v(xr0s1.q) v(xr0s1.qb) v(xr0s1.s0) v(xr0s1.s1) v(xr0pair.q) v(xr0pair.qb) v(xr0pair.s0) v(xr0pair.s1) v(xr1q.q) v(xr1q.qb) v(xr1q.s0) v(xr1q.s1) v(xr1qb.q) v(xr1qb.qb) v(xr1qb.s0) v(xr1qb.s1) v(xr1s0.q) v(xr1s0.qb) v(xr1s0.s0) v(xr1s0.s1) v(xr1s1.q) v(xr1s1.qb) v(xr1s1.s0) v(xr1s1.s1) v(xr1pair.q) v(xr1pair.qb) v(xr1pair.s0) v(xr1pair.s1) v(xa0qs0.q) v(xa0qs0.qb) v(xa0qs0.s0) v(xa0qs0.s1)
tran 5p 6n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata cell_strike.dat v(VDDA) v(VSSR) v(xa0q.q) v(xa0q.qb) v(xa0q.s0) v(xa0q.s1) v(xa0qb.q) v(xa0qb.qb) v(xa0qb.s0) v(xa0qb.s1) v(xa0s0.q) v(xa0s0.qb) v(xa0s0.s0) v(xa0s0.s1) v(xa0s1.q) v(xa0s1.qb) v(xa0s1.s0) v(xa0s1.s1) v(xa0pair.q) v(xa0pair.qb) v(xa0pair.s0) v(xa0pair.s1) v(xa1q.q) v(xa1q.qb) v(xa1q.s0) v(xa1q.s1) v(xa1qb.q) v(xa1qb.qb) v(xa1qb.s0) v(xa1qb.s1) v(xa1s0.q) v(xa1s0.qb) v(xa1s0.s0) v(xa1s0.s1) v(xa1s1.q) v(xa1s1.qb) v(xa1s1.s0) v(xa1s1.s1) v(xa1pair.q) v(xa1pair.qb) v(xa1pair.s0) v(xa1pair.s1) v(xr0q.q) v(xr0q.qb) v(xr0q.s0) v(xr0q.s1) v(xr0qb.q) v(xr0qb.qb) v(xr0qb.s0) v(xr0qb.s1) v(xr0s0.q) v(xr0s0.qb) v(xr0s0.s0) v(xr0s0.s1) v(xr0s1.q) v(xr0s1.qb) v(xr0s1.s0) v(xr0s1.s1) v(xr0pair.q) v(xr0pair.qb) v(xr0pair.s0) v(xr0pair.s1) v(xr1q.q) v(xr1q.qb) v(xr1q.s0) v(xr1q.s1) v(xr1qb.q) v(xr1qb.qb) v(xr1qb.s0) v(xr1qb.s1) v(xr1s0.q) v(xr1s0.qb) v(xr1s0.s0) v(xr1s0.s1) v(xr1s1.q) v(xr1s1.qb) v(xr1s1.s0) v(xr1s1.s1) v(xr1pair.q) v(xr1pair.qb) v(xr1pair.s0) v(xr1pair.s1) v(xa0qs0.q) v(xa0qs0.qb) v(xa0qs0.s0) v(xa0qs0.s1)
.endc

.end
