* ==============================================================================
* block.sp : metering test block
* ==============================================================================

.subckt blk IN0 IN1 CLK A0 B0 B1 Y0 Q0 VDD VSS
Xone   A0 IN0 VDD VSS inv
Xtwo   A1 B1 IN0 IN1 VDD VSS pair
Xthree B0 A1 VDD VSS chain
Xfour  Q0 IN1 CLK VDD VSS latch
Xfive  Y0 A0 B0 IN1 VDD pass
Cwire  A1 VSS 2f
.ends blk
