* ==============================================================================
* simgard.sp : Simgard macro top level
* ==============================================================================

.subckt simgard CLK RST_N EN SLEEP WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDA VSS

* sequencer
Xsequencer CLK RST_N EN SLEEP WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 WLR RBLR READ PCH_N WLEN WDEN SAE SAE_ROW SLEEP_N
+ A0 A1 A2 A3 SEL0 SEL1 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS sequencer

* row decoder
Xdecoder A0 A1 A2 A3 SEL0 SEL1 WLEN SAE_ROW
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 WLR RWL VDD VSS decoder

* replica column, its read cells at the far end of the replica row
Xreplica RWL READ RBLR PCH_N VDD VDDA VSSA VSS replica_column

* cell array
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDA VSSA VSS array

* column periphery
Xcolumn PCH_N WDEN SAE SEL0 SEL1 D0 D1 D2 D3 D4 D5 D6 D7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VDDA VSS column

* retention switch
Xretention SLEEP_N VSSA VDDA VSS retention_switch

* control wires across the array width, 96 um at 0.2 fF/um
* SEL0 and SEL1 also run 140.8 um up the decoder, inside its block
Cpch_n  PCH_N  VSS 19.2f
Csae_row SAE_ROW VSS 19.2f
Cwden   WDEN   VSS 19.2f
Csel0   SEL0   VSS 19.2f
Csel1   SEL1   VSS 19.2f
Csleep  SLEEP_N VSS 19.2f

* decoder inputs along the array height, 140.8 um
Ca0     A0     VSS 28.16f
Ca1     A1     VSS 28.16f
Ca2     A2     VSS 28.16f
Ca3     A3     VSS 28.16f
Cwlen   WLEN   VSS 28.16f
Cwlr    WLR    VSS 28.16f

* The replica column stands beside the far end of the array, with the
* threshold gate, the column's SAE driver and the SAE_ROW buffer at its foot:
* RBLR's route is short, READ runs 96 um out to it, SAE 24 um to the column's
* driver, and SAE_ROW (Csae_row above) 96 um back to the decoder's select gates.
Cread   READ   VSS 19.2f
Crblr_route RBLR VSS 4.8f
Csae    SAE    VSS 4.8f

* write data, 48 um from the sequencer to each write driver
Cd0     D0     VSS 9.6f
Cd1     D1     VSS 9.6f
Cd2     D2     VSS 9.6f
Cd3     D3     VSS 9.6f
Cd4     D4     VSS 9.6f
Cd5     D5     VSS 9.6f
Cd6     D6     VSS 9.6f
Cd7     D7     VSS 9.6f

.ends simgard
