* ==============================================================================
* cells.sp : leaves of the metering test block
* ==============================================================================

.subckt inv Y A VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends inv

* two lines of two groups: an inverter to Y0, a NAND and an inverter to Y1
.subckt pair Y0 Y1 A B VDD VSS
XN0 Y0 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP0 Y0 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNA X A Z VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XNB Z B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPA X A VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XPB X B VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XN1 Y1 X VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 Y1 X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends pair

* an NMOS-only stage between two VDD stages
.subckt chain Y A VDD VSS
XP0 M A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 L M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 Y L VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN2 Y L VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends chain

* clock inverter inside, output stage to Q
.subckt latch Q D CLK VDD VSS
XNC CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPC CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XNQ Q CLKB N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XND N D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPQ Q D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends latch

* PMOS pass devices whose n-well is the only tie to VDD
.subckt pass OUT IN0 IN1 SEL_N VDD
XP0 IN0 SEL_N OUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XP1 IN1 SEL_N OUT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends pass
