* ==============================================================================
* decoder.sp : row decoder with replica wordline
* ==============================================================================
* Floorplan assumed for the wire estimates: the decoder is a column beside the
* array, one row every 8.8 um, with the predecoders at its foot next to the
* sequencer in four rows of the same pitch. A line PREAi_N reaches rows i, i+4,
* i+8 and i+12 and runs the full 140.8 um; a line PREBj_N reaches rows 4j to
* 4j+3 and runs 35.2(j+1) um. Wire is 0.2 fF/um. WLEN is the late input of every predecode NAND3, so an address
* that settles while WLEN is low cannot glitch a wordline.

.subckt decoder A0 A1 A2 A3 SEL0 SEL1 WLEN SAE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WLR RWL VDD VSS

* address complements
Xinv_a0 A0 A0_N VDD VSS dec_inv
Xinv_a1 A1 A1_N VDD VSS dec_inv
Xinv_a2 A2 A2_N VDD VSS dec_inv
Xinv_a3 A3 A3_N VDD VSS dec_inv

* predecoder on A1..A0, gated by WLEN
Xprea0 A0_N A1_N WLEN PREA0_N VDD VSS dec_nand3
Xprea1 A0   A1_N WLEN PREA1_N VDD VSS dec_nand3
Xprea2 A0_N A1   WLEN PREA2_N VDD VSS dec_nand3
Xprea3 A0   A1   WLEN PREA3_N VDD VSS dec_nand3

* predecoder on A3..A2, gated by WLEN
Xpreb0 A2_N A3_N WLEN PREB0_N VDD VSS dec_nand3
Xpreb1 A2   A3_N WLEN PREB1_N VDD VSS dec_nand3
Xpreb2 A2_N A3   WLEN PREB2_N VDD VSS dec_nand3
Xpreb3 A2   A3   WLEN PREB3_N VDD VSS dec_nand3

* row select
Xrow0  PREA0_N PREB0_N ROW0  VDD VSS dec_nor2
Xrow1  PREA1_N PREB0_N ROW1  VDD VSS dec_nor2
Xrow2  PREA2_N PREB0_N ROW2  VDD VSS dec_nor2
Xrow3  PREA3_N PREB0_N ROW3  VDD VSS dec_nor2
Xrow4  PREA0_N PREB1_N ROW4  VDD VSS dec_nor2
Xrow5  PREA1_N PREB1_N ROW5  VDD VSS dec_nor2
Xrow6  PREA2_N PREB1_N ROW6  VDD VSS dec_nor2
Xrow7  PREA3_N PREB1_N ROW7  VDD VSS dec_nor2
Xrow8  PREA0_N PREB2_N ROW8  VDD VSS dec_nor2
Xrow9  PREA1_N PREB2_N ROW9  VDD VSS dec_nor2
Xrow10 PREA2_N PREB2_N ROW10 VDD VSS dec_nor2
Xrow11 PREA3_N PREB2_N ROW11 VDD VSS dec_nor2
Xrow12 PREA0_N PREB3_N ROW12 VDD VSS dec_nor2
Xrow13 PREA1_N PREB3_N ROW13 VDD VSS dec_nor2
Xrow14 PREA2_N PREB3_N ROW14 VDD VSS dec_nor2
Xrow15 PREA3_N PREB3_N ROW15 VDD VSS dec_nor2

* column select lines, gated by SAE
* SAE pulls the select line of a read down, so its wordline falls three
* stages after SAE (select gate, driver NAND2, driver inverter) instead of
* through the sequencer's window gate, WLEN and the predecode.
Xinv_sel0  SEL0   SEL0_N VDD VSS dec_inv
Xinv_sel1  SEL1   SEL1_N VDD VSS dec_inv
Xgate_sel0 SEL0_N SAE SELD0 VDD VSS dec_selgate
Xgate_sel1 SEL1_N SAE SELD1 VDD VSS dec_selgate

* wordline drivers, WL[2r] on the even columns of row r and WL[2r+1] on the odd ones
Xdrv0   ROW0   SELD0 WL0   VDD VSS dec_wldriver
Xdrv1   ROW0   SELD1 WL1   VDD VSS dec_wldriver
Xdrv2   ROW1   SELD0 WL2   VDD VSS dec_wldriver
Xdrv3   ROW1   SELD1 WL3   VDD VSS dec_wldriver
Xdrv4   ROW2   SELD0 WL4   VDD VSS dec_wldriver
Xdrv5   ROW2   SELD1 WL5   VDD VSS dec_wldriver
Xdrv6   ROW3   SELD0 WL6   VDD VSS dec_wldriver
Xdrv7   ROW3   SELD1 WL7   VDD VSS dec_wldriver
Xdrv8   ROW4   SELD0 WL8   VDD VSS dec_wldriver
Xdrv9   ROW4   SELD1 WL9   VDD VSS dec_wldriver
Xdrv10  ROW5   SELD0 WL10  VDD VSS dec_wldriver
Xdrv11  ROW5   SELD1 WL11  VDD VSS dec_wldriver
Xdrv12  ROW6   SELD0 WL12  VDD VSS dec_wldriver
Xdrv13  ROW6   SELD1 WL13  VDD VSS dec_wldriver
Xdrv14  ROW7   SELD0 WL14  VDD VSS dec_wldriver
Xdrv15  ROW7   SELD1 WL15  VDD VSS dec_wldriver
Xdrv16  ROW8   SELD0 WL16  VDD VSS dec_wldriver
Xdrv17  ROW8   SELD1 WL17  VDD VSS dec_wldriver
Xdrv18  ROW9   SELD0 WL18  VDD VSS dec_wldriver
Xdrv19  ROW9   SELD1 WL19  VDD VSS dec_wldriver
Xdrv20  ROW10  SELD0 WL20  VDD VSS dec_wldriver
Xdrv21  ROW10  SELD1 WL21  VDD VSS dec_wldriver
Xdrv22  ROW11  SELD0 WL22  VDD VSS dec_wldriver
Xdrv23  ROW11  SELD1 WL23  VDD VSS dec_wldriver
Xdrv24  ROW12  SELD0 WL24  VDD VSS dec_wldriver
Xdrv25  ROW12  SELD1 WL25  VDD VSS dec_wldriver
Xdrv26  ROW13  SELD0 WL26  VDD VSS dec_wldriver
Xdrv27  ROW13  SELD1 WL27  VDD VSS dec_wldriver
Xdrv28  ROW14  SELD0 WL28  VDD VSS dec_wldriver
Xdrv29  ROW14  SELD1 WL29  VDD VSS dec_wldriver
Xdrv30  ROW15  SELD0 WL30  VDD VSS dec_wldriver
Xdrv31  ROW15  SELD1 WL31  VDD VSS dec_wldriver

* replica row, selected by WLEN alone
* A copy of the far row's path: REPL_N carries the far predecode line's wire
* and four NOR2 inputs (the replica row's two and two held like half-selected
* rows), the driver's select input falls with SAE like SELD0 and SELD1, and
* the wordline carries a split row's eight cells, the replica column's read
* cells at its far end (RWL). SAE therefore fires from the
* decoder's own stages, never ahead of the far wordline.
Xrepl_pre   VDD VDD WLEN REPL_N VDD VSS dec_nand3
Xrepl_row   REPL_N REPL_N REPL_ROW VDD VSS dec_nor2
Xrepl_half1 REPL_N VDD REPL_OFF1 VDD VSS dec_nor2
Xrepl_half2 REPL_N VDD REPL_OFF2 VDD VSS dec_nor2
Xrepl_sel   SAE REPL_SEL VDD VSS dec_inv
Xrepl_drv   REPL_ROW REPL_SEL RWL0 VDD VSS dec_wldriver
Crepl_n     REPL_N VSS 28.16f

* replica wordline, four 24 um segments of Metal1 0.16 um wide at 0.11 ohm/sq
Rrwl1 RWL0 RWL1 16.5
Rrwl2 RWL1 RWL2 16.5
Rrwl3 RWL2 RWL3 16.5
Rrwl4 RWL3 RWL  16.5
Crwl1 RWL1 VSS 4.8f
Crwl2 RWL2 VSS 4.8f
Crwl3 RWL3 VSS 4.8f
Crwl4 RWL  VSS 4.8f

* WLR buffer at the far end of the replica wordline, for the write window
Xrbuf1 RWL   WLR_N VDD VSS dec_inv
Xrbuf2 WLR_N WLR   VDD VSS dec_inv

* predecode wire, 140.8 um for A lines, 35.2(j+1) um for B lines
Cprea0 PREA0_N VSS 28.16f
Cprea1 PREA1_N VSS 28.16f
Cprea2 PREA2_N VSS 28.16f
Cprea3 PREA3_N VSS 28.16f
Cpreb0 PREB0_N VSS 7.04f
Cpreb1 PREB1_N VSS 14.08f
Cpreb2 PREB2_N VSS 21.12f
Cpreb3 PREB3_N VSS 28.16f

* input wire, 35.2 um each across the predecoders
Cwlen  WLEN VSS 7.04f
Ca0    A0   VSS 7.04f
Ca1    A1   VSS 7.04f
Ca2    A2   VSS 7.04f
Ca3    A3   VSS 7.04f
Ca0_n  A0_N VSS 7.04f
Ca1_n  A1_N VSS 7.04f
Ca2_n  A2_N VSS 7.04f
Ca3_n  A3_N VSS 7.04f

* select lines along the decoder, 140.8 um
Cseld0 SELD0 VSS 28.16f
Cseld1 SELD1 VSS 28.16f

.ends decoder
