* ==============================================================================
* column.sp : precharge, write, read mux and sense of 8 bits
* ==============================================================================
* Bit b uses columns 2b (SEL0) and 2b+1 (SEL1). Wire loads assume a 12 um bit
* slice (two 6 um columns), so a control line across the 8 slices is 96 um at
* 0.2 fF/um and a read line from the mux to its amplifier is 12 um.

.subckt column PCH_N WDEN SAE SEL0 SEL1 D0 D1 D2 D3 D4 D5 D6 D7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDA VSS

* select, write enable and SAE drivers
Xcontrol SEL0 SEL1 WDEN SAE SEL0_N SEL1_N WSEL0 WSEL1 WDEN_N SAE_DRIVE VDD VSS col_control

* control wires, 96 um each
Csel0n      SEL0_N    VSS 19.2f
Csel1n      SEL1_N    VSS 19.2f
Cwsel0      WSEL0     VSS 19.2f
Cwsel1      WSEL1     VSS 19.2f
Cwdenn      WDEN_N    VSS 19.2f
Csaedrive   SAE_DRIVE VSS 19.2f

* precharge and equalise
Xprecharge0   PCH_N BL0   BLB0   VDDA precharge
Xprecharge1   PCH_N BL1   BLB1   VDDA precharge
Xprecharge2   PCH_N BL2   BLB2   VDDA precharge
Xprecharge3   PCH_N BL3   BLB3   VDDA precharge
Xprecharge4   PCH_N BL4   BLB4   VDDA precharge
Xprecharge5   PCH_N BL5   BLB5   VDDA precharge
Xprecharge6   PCH_N BL6   BLB6   VDDA precharge
Xprecharge7   PCH_N BL7   BLB7   VDDA precharge
Xprecharge8   PCH_N BL8   BLB8   VDDA precharge
Xprecharge9   PCH_N BL9   BLB9   VDDA precharge
Xprecharge10  PCH_N BL10  BLB10  VDDA precharge
Xprecharge11  PCH_N BL11  BLB11  VDDA precharge
Xprecharge12  PCH_N BL12  BLB12  VDDA precharge
Xprecharge13  PCH_N BL13  BLB13  VDDA precharge
Xprecharge14  PCH_N BL14  BLB14  VDDA precharge
Xprecharge15  PCH_N BL15  BLB15  VDDA precharge

* bit 0
Xwrite0  WSEL0 WSEL1 WDEN_N D0 BL0 BLB0 BL1 BLB1 VDD VSS write_driver
Xmux0    SEL0_N SEL1_N BL0 BLB0 BL1 BLB1 RBL0 RBLB0 VDD read_mux
Xsense0  SAE_DRIVE RBL0 RBLB0 RESET_N0 SET_N0 VDD VSS strongarm
Xlatch0  SET_N0 RESET_N0 DOUT0 VDD VSS sr_latch
Crbl0    RBL0  VSS 2.4f
Crblb0   RBLB0 VSS 2.4f

* bit 1
Xwrite1  WSEL0 WSEL1 WDEN_N D1 BL2 BLB2 BL3 BLB3 VDD VSS write_driver
Xmux1    SEL0_N SEL1_N BL2 BLB2 BL3 BLB3 RBL1 RBLB1 VDD read_mux
Xsense1  SAE_DRIVE RBL1 RBLB1 RESET_N1 SET_N1 VDD VSS strongarm
Xlatch1  SET_N1 RESET_N1 DOUT1 VDD VSS sr_latch
Crbl1    RBL1  VSS 2.4f
Crblb1   RBLB1 VSS 2.4f

* bit 2
Xwrite2  WSEL0 WSEL1 WDEN_N D2 BL4 BLB4 BL5 BLB5 VDD VSS write_driver
Xmux2    SEL0_N SEL1_N BL4 BLB4 BL5 BLB5 RBL2 RBLB2 VDD read_mux
Xsense2  SAE_DRIVE RBL2 RBLB2 RESET_N2 SET_N2 VDD VSS strongarm
Xlatch2  SET_N2 RESET_N2 DOUT2 VDD VSS sr_latch
Crbl2    RBL2  VSS 2.4f
Crblb2   RBLB2 VSS 2.4f

* bit 3
Xwrite3  WSEL0 WSEL1 WDEN_N D3 BL6 BLB6 BL7 BLB7 VDD VSS write_driver
Xmux3    SEL0_N SEL1_N BL6 BLB6 BL7 BLB7 RBL3 RBLB3 VDD read_mux
Xsense3  SAE_DRIVE RBL3 RBLB3 RESET_N3 SET_N3 VDD VSS strongarm
Xlatch3  SET_N3 RESET_N3 DOUT3 VDD VSS sr_latch
Crbl3    RBL3  VSS 2.4f
Crblb3   RBLB3 VSS 2.4f

* bit 4
Xwrite4  WSEL0 WSEL1 WDEN_N D4 BL8 BLB8 BL9 BLB9 VDD VSS write_driver
Xmux4    SEL0_N SEL1_N BL8 BLB8 BL9 BLB9 RBL4 RBLB4 VDD read_mux
Xsense4  SAE_DRIVE RBL4 RBLB4 RESET_N4 SET_N4 VDD VSS strongarm
Xlatch4  SET_N4 RESET_N4 DOUT4 VDD VSS sr_latch
Crbl4    RBL4  VSS 2.4f
Crblb4   RBLB4 VSS 2.4f

* bit 5
Xwrite5  WSEL0 WSEL1 WDEN_N D5 BL10 BLB10 BL11 BLB11 VDD VSS write_driver
Xmux5    SEL0_N SEL1_N BL10 BLB10 BL11 BLB11 RBL5 RBLB5 VDD read_mux
Xsense5  SAE_DRIVE RBL5 RBLB5 RESET_N5 SET_N5 VDD VSS strongarm
Xlatch5  SET_N5 RESET_N5 DOUT5 VDD VSS sr_latch
Crbl5    RBL5  VSS 2.4f
Crblb5   RBLB5 VSS 2.4f

* bit 6
Xwrite6  WSEL0 WSEL1 WDEN_N D6 BL12 BLB12 BL13 BLB13 VDD VSS write_driver
Xmux6    SEL0_N SEL1_N BL12 BLB12 BL13 BLB13 RBL6 RBLB6 VDD read_mux
Xsense6  SAE_DRIVE RBL6 RBLB6 RESET_N6 SET_N6 VDD VSS strongarm
Xlatch6  SET_N6 RESET_N6 DOUT6 VDD VSS sr_latch
Crbl6    RBL6  VSS 2.4f
Crblb6   RBLB6 VSS 2.4f

* bit 7
Xwrite7  WSEL0 WSEL1 WDEN_N D7 BL14 BLB14 BL15 BLB15 VDD VSS write_driver
Xmux7    SEL0_N SEL1_N BL14 BLB14 BL15 BLB15 RBL7 RBLB7 VDD read_mux
Xsense7  SAE_DRIVE RBL7 RBLB7 RESET_N7 SET_N7 VDD VSS strongarm
Xlatch7  SET_N7 RESET_N7 DOUT7 VDD VSS sr_latch
Crbl7    RBL7  VSS 2.4f
Crblb7   RBLB7 VSS 2.4f

.ends column
