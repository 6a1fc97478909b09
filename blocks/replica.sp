* ==============================================================================
* replica.sp : replica bitline that times the sense enable
* ==============================================================================
* Every replica cell stores 0, so reading it pulls RBLR down through the same
* two paths as a real cell read at Q = 0 (N8 and N4, N6 and N1). The storage
* node gates are tied to VDDA in place of S0. The read cells sit at the far
* end of the replica row's wordline RWL, which rises in every access because
* the write window is timed from it; their source line SRC is held at VDD
* outside reads, so a write leaves RBLR precharged. The off cells' sources sit
* on VSSA like the array's: on VSS, they would leak from the precharged RBLR at
* the full supply through retention.

.subckt replica_column RWL READ RBLR PCH_N VDD VDDA VSSA VSS

* ------------------------------------------------------------------------------
* Source line of the read cells, low in reads only
* ------------------------------------------------------------------------------
* A write must leave RBLR high: discharged in a write, it would cross the
* threshold while PCH_N restores it. The inverter sinks 8 cells' read current.

Xsource SRC READ VDD VSS sg13g2_inv_4

* source line, 8 cells of 8.8 um
Csrc SRC VSS 14.08f

* ------------------------------------------------------------------------------
* Replica cells: 8 read, 8 off
* ------------------------------------------------------------------------------
* 8 cells in parallel make RBLR fall 8 times as fast as a bitline read by
* one cell, as many as a split wordline carries, so RWL has a real row's
* gate load. The gates after the threshold take most of the time to SAE. Access and pull-down sizes are the array cell's. Each S-node
* capacitor has its plate on SRC, so that it moves with the source line and
* draws no charge when SRC switches.

XN8_0  RBLR  RWL   Q0    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1 $ cell access
XN4_0  Q0    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1 $ cell Q pull-down
XN6_0  RBLR  RWL   S1_0  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1 $ cell access
XN1_0  S1_0  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 $ cell S-latch
XN5_0  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1 $ cell access onto the unused side, gate load only
XN7_0  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_0  S1_0  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1                  $ cell S-node capacitor, plate on SRC

XN8_1  RBLR  RWL   Q1    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_1  Q1    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_1  RBLR  RWL   S1_1  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_1  S1_1  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_1  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_1  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_1  S1_1  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_2  RBLR  RWL   Q2    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_2  Q2    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_2  RBLR  RWL   S1_2  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_2  S1_2  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_2  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_2  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_2  S1_2  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_3  RBLR  RWL   Q3    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_3  Q3    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_3  RBLR  RWL   S1_3  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_3  S1_3  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_3  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_3  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_3  S1_3  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_4  RBLR  RWL   Q4    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_4  Q4    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_4  RBLR  RWL   S1_4  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_4  S1_4  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_4  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_4  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_4  S1_4  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_5  RBLR  RWL   Q5    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_5  Q5    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_5  RBLR  RWL   S1_5  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_5  S1_5  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_5  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_5  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_5  S1_5  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_6  RBLR  RWL   Q6    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_6  Q6    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_6  RBLR  RWL   S1_6  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_6  S1_6  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_6  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_6  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_6  S1_6  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1

XN8_7  RBLR  RWL   Q7    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_7  Q7    VDDA  SRC   VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_7  RBLR  RWL   S1_7  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_7  S1_7  VDDA  SRC   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN5_7  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN7_7  VDDA  RWL   VDDA  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XC1_7  S1_7  SRC   cap_cmim w=3.8e-6 l=3.8e-6 m=1
* off cells, for the access junctions of a real bitline
XN8_8  RBLR  VSS   Q8    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1 $ wordline held off
XN4_8  Q8    VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_8  RBLR  VSS   S1_8   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_8  S1_8   VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_9  RBLR  VSS   Q9    VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_9  Q9    VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_9  RBLR  VSS   S1_9   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_9  S1_9   VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_10 RBLR  VSS   Q10   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_10 Q10   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_10 RBLR  VSS   S1_10  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_10 S1_10  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_11 RBLR  VSS   Q11   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_11 Q11   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_11 RBLR  VSS   S1_11  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_11 S1_11  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_12 RBLR  VSS   Q12   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_12 Q12   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_12 RBLR  VSS   S1_12  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_12 S1_12  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_13 RBLR  VSS   Q13   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_13 Q13   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_13 RBLR  VSS   S1_13  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_13 S1_13  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_14 RBLR  VSS   Q14   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_14 Q14   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_14 RBLR  VSS   S1_14  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_14 S1_14  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1
XN8_15 RBLR  VSS   Q15   VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN4_15 Q15   VDDA  VSSA  VSS sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
XN6_15 RBLR  VSS   S1_15  VSS sg13_lv_nmos w=0.25u l=0.2u  ng=1 m=1
XN1_15 S1_15  VDDA  VSSA  VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* Bitline loads
* ------------------------------------------------------------------------------
* The column's own cells hang on RBLR as on a read bitline: precharge, write
* driver held off, read mux selected into an amplifier input. The neighbour
* column of the mux and write driver stays at VDDA.

Xprecharge PCH_N RBLR RBLR_PAIR VDDA precharge
Xwrite     VSS VSS VDD VSS RBLR RBLR_PAIR VDDA VDDA VDD VSS write_driver
Xmux       VSS VDD RBLR RBLR_PAIR VDDA VDDA READ_LINE READ_PAIR VDD read_mux
XNIN       VSS READ_LINE VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 $ StrongARM input gate

* bitline wire, 140.8 um; read line, 12 um
Crblr      RBLR      VSS 28.16f
Cread      READ_LINE VSS 2.4f

.ends replica_column
