* ==============================================================================
* decoder.sp : row decoder timing, glitch and energy bench
* ==============================================================================
* The decoder drives its 16 wordlines loaded as the array loads them: 64 access
* gates and 19.2 fF of wire each, in four 24 um segments. Rows that the pattern
* selects carry real cells; the others carry sixteen access-device gates a
* segment as one kit device with m=16. The inputs come through kit buffers on
* a bench supply, and WLR drives two kit inputs. The pattern steps the address
* from 15 to 0, 15, 6 and 9 while WLEN is low, and pulses WLEN once for each.
* wl_high_v is the lowest far-end level of a selected wordline in the last
* 0.5 ns before WLEN falls. Energy counts the VDD supply only.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2 vdda=1.2
.csparam vdd={vdd}

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/dec_inv.spice
.include ../build/xschem/dec_nand3.spice
.include ../build/xschem/dec_nor2.spice
.include ../build/xschem/dec_wldriver.spice
.include ../build/xschem/dec_rload.spice
.include ../blocks/decoder.sp

.options method=gear reltol=1e-4

* supplies
Vvdd   VDD   0 {vdd}
Vvdda  VDDA  0 {vdda}
Vbench VBENCH 0 {vdd}

* bitlines held at the precharge level
Vbl    BL    0 {vdda}
Vblb   BLB   0 {vdda}

* address, changed while WLEN is low
Vin_a0 IN_A0 0 PWL(0 {vdd} 1.00n {vdd} 1.05n 0 5.00n 0 5.05n {vdd} 9.00n {vdd} 9.05n 0 13.00n 0 13.05n {vdd})
Vin_a1 IN_A1 0 PWL(0 {vdd} 1.00n {vdd} 1.05n 0 5.00n 0 5.05n {vdd} 9.00n {vdd} 9.05n {vdd} 13.00n {vdd} 13.05n 0)
Vin_a2 IN_A2 0 PWL(0 {vdd} 1.00n {vdd} 1.05n 0 5.00n 0 5.05n {vdd} 9.00n {vdd} 9.05n {vdd} 13.00n {vdd} 13.05n 0)
Vin_a3 IN_A3 0 PWL(0 {vdd} 1.00n {vdd} 1.05n 0 5.00n 0 5.05n {vdd} 9.00n {vdd} 9.05n 0 13.00n 0 13.05n {vdd})
Vin_wlen IN_WLEN 0 PWL(0 0 2.00n 0 2.05n {vdd} 3.50n {vdd} 3.55n 0 6.00n 0 6.05n {vdd} 7.50n {vdd} 7.55n 0 10.00n 0 10.05n {vdd} 11.50n {vdd} 11.55n 0 14.00n 0 14.05n {vdd} 15.50n {vdd} 15.55n 0)

* input buffers on the bench supply
Xbuf_a0   A0   IN_A0   VBENCH 0 sg13g2_buf_1
Xbuf_a1   A1   IN_A1   VBENCH 0 sg13g2_buf_1
Xbuf_a2   A2   IN_A2   VBENCH 0 sg13g2_buf_1
Xbuf_a3   A3   IN_A3   VBENCH 0 sg13g2_buf_1
Xbuf_wlen WLEN IN_WLEN VBENCH 0 sg13g2_buf_1

* decoder under test
Xdecoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 WLR VDD 0 decoder

* WLR load, two kit inputs and 24 um of wire
Xwlr_load1 WLR_LOAD1 WLR VBENCH 0 sg13g2_inv_1
Xwlr_load2 WLR_LOAD2 WLR VBENCH 0 sg13g2_inv_1
Cwlr       WLR 0 4.8f

* wordlines, four 24 um segments of Metal1 0.16 um wide at 0.11 ohm/sq
* row 0, real cells
Rwl0_1 WL0 WL0_1 16.5
Cwl0_1 WL0_1 0 4.8f
Xcell_0_0 WL0_1 BL BLB VDDA 0 0 bitcell
Xcell_0_1 WL0_1 BL BLB VDDA 0 0 bitcell
Xcell_0_2 WL0_1 BL BLB VDDA 0 0 bitcell
Xcell_0_3 WL0_1 BL BLB VDDA 0 0 bitcell
Rwl0_2 WL0_1 WL0_2 16.5
Cwl0_2 WL0_2 0 4.8f
Xcell_0_4 WL0_2 BL BLB VDDA 0 0 bitcell
Xcell_0_5 WL0_2 BL BLB VDDA 0 0 bitcell
Xcell_0_6 WL0_2 BL BLB VDDA 0 0 bitcell
Xcell_0_7 WL0_2 BL BLB VDDA 0 0 bitcell
Rwl0_3 WL0_2 WL0_3 16.5
Cwl0_3 WL0_3 0 4.8f
Xcell_0_8 WL0_3 BL BLB VDDA 0 0 bitcell
Xcell_0_9 WL0_3 BL BLB VDDA 0 0 bitcell
Xcell_0_10 WL0_3 BL BLB VDDA 0 0 bitcell
Xcell_0_11 WL0_3 BL BLB VDDA 0 0 bitcell
Rwl0_4 WL0_3 WL0_4 16.5
Cwl0_4 WL0_4 0 4.8f
Xcell_0_12 WL0_4 BL BLB VDDA 0 0 bitcell
Xcell_0_13 WL0_4 BL BLB VDDA 0 0 bitcell
Xcell_0_14 WL0_4 BL BLB VDDA 0 0 bitcell
Xcell_0_15 WL0_4 BL BLB VDDA 0 0 bitcell
* row 1, gate loads
Rwl1_1 WL1 WL1_1 16.5
Cwl1_1 WL1_1 0 4.8f
Xload1_1 0 WL1_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl1_2 WL1_1 WL1_2 16.5
Cwl1_2 WL1_2 0 4.8f
Xload1_2 0 WL1_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl1_3 WL1_2 WL1_3 16.5
Cwl1_3 WL1_3 0 4.8f
Xload1_3 0 WL1_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl1_4 WL1_3 WL1_4 16.5
Cwl1_4 WL1_4 0 4.8f
Xload1_4 0 WL1_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 2, gate loads
Rwl2_1 WL2 WL2_1 16.5
Cwl2_1 WL2_1 0 4.8f
Xload2_1 0 WL2_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl2_2 WL2_1 WL2_2 16.5
Cwl2_2 WL2_2 0 4.8f
Xload2_2 0 WL2_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl2_3 WL2_2 WL2_3 16.5
Cwl2_3 WL2_3 0 4.8f
Xload2_3 0 WL2_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl2_4 WL2_3 WL2_4 16.5
Cwl2_4 WL2_4 0 4.8f
Xload2_4 0 WL2_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 3, gate loads
Rwl3_1 WL3 WL3_1 16.5
Cwl3_1 WL3_1 0 4.8f
Xload3_1 0 WL3_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl3_2 WL3_1 WL3_2 16.5
Cwl3_2 WL3_2 0 4.8f
Xload3_2 0 WL3_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl3_3 WL3_2 WL3_3 16.5
Cwl3_3 WL3_3 0 4.8f
Xload3_3 0 WL3_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl3_4 WL3_3 WL3_4 16.5
Cwl3_4 WL3_4 0 4.8f
Xload3_4 0 WL3_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 4, gate loads
Rwl4_1 WL4 WL4_1 16.5
Cwl4_1 WL4_1 0 4.8f
Xload4_1 0 WL4_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl4_2 WL4_1 WL4_2 16.5
Cwl4_2 WL4_2 0 4.8f
Xload4_2 0 WL4_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl4_3 WL4_2 WL4_3 16.5
Cwl4_3 WL4_3 0 4.8f
Xload4_3 0 WL4_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl4_4 WL4_3 WL4_4 16.5
Cwl4_4 WL4_4 0 4.8f
Xload4_4 0 WL4_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 5, gate loads
Rwl5_1 WL5 WL5_1 16.5
Cwl5_1 WL5_1 0 4.8f
Xload5_1 0 WL5_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl5_2 WL5_1 WL5_2 16.5
Cwl5_2 WL5_2 0 4.8f
Xload5_2 0 WL5_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl5_3 WL5_2 WL5_3 16.5
Cwl5_3 WL5_3 0 4.8f
Xload5_3 0 WL5_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl5_4 WL5_3 WL5_4 16.5
Cwl5_4 WL5_4 0 4.8f
Xload5_4 0 WL5_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 6, real cells
Rwl6_1 WL6 WL6_1 16.5
Cwl6_1 WL6_1 0 4.8f
Xcell_6_0 WL6_1 BL BLB VDDA 0 0 bitcell
Xcell_6_1 WL6_1 BL BLB VDDA 0 0 bitcell
Xcell_6_2 WL6_1 BL BLB VDDA 0 0 bitcell
Xcell_6_3 WL6_1 BL BLB VDDA 0 0 bitcell
Rwl6_2 WL6_1 WL6_2 16.5
Cwl6_2 WL6_2 0 4.8f
Xcell_6_4 WL6_2 BL BLB VDDA 0 0 bitcell
Xcell_6_5 WL6_2 BL BLB VDDA 0 0 bitcell
Xcell_6_6 WL6_2 BL BLB VDDA 0 0 bitcell
Xcell_6_7 WL6_2 BL BLB VDDA 0 0 bitcell
Rwl6_3 WL6_2 WL6_3 16.5
Cwl6_3 WL6_3 0 4.8f
Xcell_6_8 WL6_3 BL BLB VDDA 0 0 bitcell
Xcell_6_9 WL6_3 BL BLB VDDA 0 0 bitcell
Xcell_6_10 WL6_3 BL BLB VDDA 0 0 bitcell
Xcell_6_11 WL6_3 BL BLB VDDA 0 0 bitcell
Rwl6_4 WL6_3 WL6_4 16.5
Cwl6_4 WL6_4 0 4.8f
Xcell_6_12 WL6_4 BL BLB VDDA 0 0 bitcell
Xcell_6_13 WL6_4 BL BLB VDDA 0 0 bitcell
Xcell_6_14 WL6_4 BL BLB VDDA 0 0 bitcell
Xcell_6_15 WL6_4 BL BLB VDDA 0 0 bitcell
* row 7, gate loads
Rwl7_1 WL7 WL7_1 16.5
Cwl7_1 WL7_1 0 4.8f
Xload7_1 0 WL7_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl7_2 WL7_1 WL7_2 16.5
Cwl7_2 WL7_2 0 4.8f
Xload7_2 0 WL7_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl7_3 WL7_2 WL7_3 16.5
Cwl7_3 WL7_3 0 4.8f
Xload7_3 0 WL7_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl7_4 WL7_3 WL7_4 16.5
Cwl7_4 WL7_4 0 4.8f
Xload7_4 0 WL7_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 8, gate loads
Rwl8_1 WL8 WL8_1 16.5
Cwl8_1 WL8_1 0 4.8f
Xload8_1 0 WL8_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl8_2 WL8_1 WL8_2 16.5
Cwl8_2 WL8_2 0 4.8f
Xload8_2 0 WL8_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl8_3 WL8_2 WL8_3 16.5
Cwl8_3 WL8_3 0 4.8f
Xload8_3 0 WL8_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl8_4 WL8_3 WL8_4 16.5
Cwl8_4 WL8_4 0 4.8f
Xload8_4 0 WL8_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 9, real cells
Rwl9_1 WL9 WL9_1 16.5
Cwl9_1 WL9_1 0 4.8f
Xcell_9_0 WL9_1 BL BLB VDDA 0 0 bitcell
Xcell_9_1 WL9_1 BL BLB VDDA 0 0 bitcell
Xcell_9_2 WL9_1 BL BLB VDDA 0 0 bitcell
Xcell_9_3 WL9_1 BL BLB VDDA 0 0 bitcell
Rwl9_2 WL9_1 WL9_2 16.5
Cwl9_2 WL9_2 0 4.8f
Xcell_9_4 WL9_2 BL BLB VDDA 0 0 bitcell
Xcell_9_5 WL9_2 BL BLB VDDA 0 0 bitcell
Xcell_9_6 WL9_2 BL BLB VDDA 0 0 bitcell
Xcell_9_7 WL9_2 BL BLB VDDA 0 0 bitcell
Rwl9_3 WL9_2 WL9_3 16.5
Cwl9_3 WL9_3 0 4.8f
Xcell_9_8 WL9_3 BL BLB VDDA 0 0 bitcell
Xcell_9_9 WL9_3 BL BLB VDDA 0 0 bitcell
Xcell_9_10 WL9_3 BL BLB VDDA 0 0 bitcell
Xcell_9_11 WL9_3 BL BLB VDDA 0 0 bitcell
Rwl9_4 WL9_3 WL9_4 16.5
Cwl9_4 WL9_4 0 4.8f
Xcell_9_12 WL9_4 BL BLB VDDA 0 0 bitcell
Xcell_9_13 WL9_4 BL BLB VDDA 0 0 bitcell
Xcell_9_14 WL9_4 BL BLB VDDA 0 0 bitcell
Xcell_9_15 WL9_4 BL BLB VDDA 0 0 bitcell
* row 10, gate loads
Rwl10_1 WL10 WL10_1 16.5
Cwl10_1 WL10_1 0 4.8f
Xload10_1 0 WL10_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl10_2 WL10_1 WL10_2 16.5
Cwl10_2 WL10_2 0 4.8f
Xload10_2 0 WL10_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl10_3 WL10_2 WL10_3 16.5
Cwl10_3 WL10_3 0 4.8f
Xload10_3 0 WL10_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl10_4 WL10_3 WL10_4 16.5
Cwl10_4 WL10_4 0 4.8f
Xload10_4 0 WL10_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 11, gate loads
Rwl11_1 WL11 WL11_1 16.5
Cwl11_1 WL11_1 0 4.8f
Xload11_1 0 WL11_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl11_2 WL11_1 WL11_2 16.5
Cwl11_2 WL11_2 0 4.8f
Xload11_2 0 WL11_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl11_3 WL11_2 WL11_3 16.5
Cwl11_3 WL11_3 0 4.8f
Xload11_3 0 WL11_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl11_4 WL11_3 WL11_4 16.5
Cwl11_4 WL11_4 0 4.8f
Xload11_4 0 WL11_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 12, gate loads
Rwl12_1 WL12 WL12_1 16.5
Cwl12_1 WL12_1 0 4.8f
Xload12_1 0 WL12_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl12_2 WL12_1 WL12_2 16.5
Cwl12_2 WL12_2 0 4.8f
Xload12_2 0 WL12_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl12_3 WL12_2 WL12_3 16.5
Cwl12_3 WL12_3 0 4.8f
Xload12_3 0 WL12_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl12_4 WL12_3 WL12_4 16.5
Cwl12_4 WL12_4 0 4.8f
Xload12_4 0 WL12_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 13, gate loads
Rwl13_1 WL13 WL13_1 16.5
Cwl13_1 WL13_1 0 4.8f
Xload13_1 0 WL13_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl13_2 WL13_1 WL13_2 16.5
Cwl13_2 WL13_2 0 4.8f
Xload13_2 0 WL13_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl13_3 WL13_2 WL13_3 16.5
Cwl13_3 WL13_3 0 4.8f
Xload13_3 0 WL13_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl13_4 WL13_3 WL13_4 16.5
Cwl13_4 WL13_4 0 4.8f
Xload13_4 0 WL13_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 14, gate loads
Rwl14_1 WL14 WL14_1 16.5
Cwl14_1 WL14_1 0 4.8f
Xload14_1 0 WL14_1 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl14_2 WL14_1 WL14_2 16.5
Cwl14_2 WL14_2 0 4.8f
Xload14_2 0 WL14_2 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl14_3 WL14_2 WL14_3 16.5
Cwl14_3 WL14_3 0 4.8f
Xload14_3 0 WL14_3 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
Rwl14_4 WL14_3 WL14_4 16.5
Cwl14_4 WL14_4 0 4.8f
Xload14_4 0 WL14_4 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16
* row 15, real cells
Rwl15_1 WL15 WL15_1 16.5
Cwl15_1 WL15_1 0 4.8f
Xcell_15_0 WL15_1 BL BLB VDDA 0 0 bitcell
Xcell_15_1 WL15_1 BL BLB VDDA 0 0 bitcell
Xcell_15_2 WL15_1 BL BLB VDDA 0 0 bitcell
Xcell_15_3 WL15_1 BL BLB VDDA 0 0 bitcell
Rwl15_2 WL15_1 WL15_2 16.5
Cwl15_2 WL15_2 0 4.8f
Xcell_15_4 WL15_2 BL BLB VDDA 0 0 bitcell
Xcell_15_5 WL15_2 BL BLB VDDA 0 0 bitcell
Xcell_15_6 WL15_2 BL BLB VDDA 0 0 bitcell
Xcell_15_7 WL15_2 BL BLB VDDA 0 0 bitcell
Rwl15_3 WL15_2 WL15_3 16.5
Cwl15_3 WL15_3 0 4.8f
Xcell_15_8 WL15_3 BL BLB VDDA 0 0 bitcell
Xcell_15_9 WL15_3 BL BLB VDDA 0 0 bitcell
Xcell_15_10 WL15_3 BL BLB VDDA 0 0 bitcell
Xcell_15_11 WL15_3 BL BLB VDDA 0 0 bitcell
Rwl15_4 WL15_3 WL15_4 16.5
Cwl15_4 WL15_4 0 4.8f
Xcell_15_12 WL15_4 BL BLB VDDA 0 0 bitcell
Xcell_15_13 WL15_4 BL BLB VDDA 0 0 bitcell
Xcell_15_14 WL15_4 BL BLB VDDA 0 0 bitcell
Xcell_15_15 WL15_4 BL BLB VDDA 0 0 bitcell

* cell states, the physical checkerboard, (r + c) mod 2 on Q
.ic v(Xcell_0_0.Q)=0 v(Xcell_0_0.QB)={vdda} v(Xcell_0_0.S0)={vdda} v(Xcell_0_0.S1)=0
.ic v(Xcell_0_1.Q)={vdda} v(Xcell_0_1.QB)=0 v(Xcell_0_1.S0)=0 v(Xcell_0_1.S1)={vdda}
.ic v(Xcell_0_2.Q)=0 v(Xcell_0_2.QB)={vdda} v(Xcell_0_2.S0)={vdda} v(Xcell_0_2.S1)=0
.ic v(Xcell_0_3.Q)={vdda} v(Xcell_0_3.QB)=0 v(Xcell_0_3.S0)=0 v(Xcell_0_3.S1)={vdda}
.ic v(Xcell_0_4.Q)=0 v(Xcell_0_4.QB)={vdda} v(Xcell_0_4.S0)={vdda} v(Xcell_0_4.S1)=0
.ic v(Xcell_0_5.Q)={vdda} v(Xcell_0_5.QB)=0 v(Xcell_0_5.S0)=0 v(Xcell_0_5.S1)={vdda}
.ic v(Xcell_0_6.Q)=0 v(Xcell_0_6.QB)={vdda} v(Xcell_0_6.S0)={vdda} v(Xcell_0_6.S1)=0
.ic v(Xcell_0_7.Q)={vdda} v(Xcell_0_7.QB)=0 v(Xcell_0_7.S0)=0 v(Xcell_0_7.S1)={vdda}
.ic v(Xcell_0_8.Q)=0 v(Xcell_0_8.QB)={vdda} v(Xcell_0_8.S0)={vdda} v(Xcell_0_8.S1)=0
.ic v(Xcell_0_9.Q)={vdda} v(Xcell_0_9.QB)=0 v(Xcell_0_9.S0)=0 v(Xcell_0_9.S1)={vdda}
.ic v(Xcell_0_10.Q)=0 v(Xcell_0_10.QB)={vdda} v(Xcell_0_10.S0)={vdda} v(Xcell_0_10.S1)=0
.ic v(Xcell_0_11.Q)={vdda} v(Xcell_0_11.QB)=0 v(Xcell_0_11.S0)=0 v(Xcell_0_11.S1)={vdda}
.ic v(Xcell_0_12.Q)=0 v(Xcell_0_12.QB)={vdda} v(Xcell_0_12.S0)={vdda} v(Xcell_0_12.S1)=0
.ic v(Xcell_0_13.Q)={vdda} v(Xcell_0_13.QB)=0 v(Xcell_0_13.S0)=0 v(Xcell_0_13.S1)={vdda}
.ic v(Xcell_0_14.Q)=0 v(Xcell_0_14.QB)={vdda} v(Xcell_0_14.S0)={vdda} v(Xcell_0_14.S1)=0
.ic v(Xcell_0_15.Q)={vdda} v(Xcell_0_15.QB)=0 v(Xcell_0_15.S0)=0 v(Xcell_0_15.S1)={vdda}
.ic v(Xcell_6_0.Q)=0 v(Xcell_6_0.QB)={vdda} v(Xcell_6_0.S0)={vdda} v(Xcell_6_0.S1)=0
.ic v(Xcell_6_1.Q)={vdda} v(Xcell_6_1.QB)=0 v(Xcell_6_1.S0)=0 v(Xcell_6_1.S1)={vdda}
.ic v(Xcell_6_2.Q)=0 v(Xcell_6_2.QB)={vdda} v(Xcell_6_2.S0)={vdda} v(Xcell_6_2.S1)=0
.ic v(Xcell_6_3.Q)={vdda} v(Xcell_6_3.QB)=0 v(Xcell_6_3.S0)=0 v(Xcell_6_3.S1)={vdda}
.ic v(Xcell_6_4.Q)=0 v(Xcell_6_4.QB)={vdda} v(Xcell_6_4.S0)={vdda} v(Xcell_6_4.S1)=0
.ic v(Xcell_6_5.Q)={vdda} v(Xcell_6_5.QB)=0 v(Xcell_6_5.S0)=0 v(Xcell_6_5.S1)={vdda}
.ic v(Xcell_6_6.Q)=0 v(Xcell_6_6.QB)={vdda} v(Xcell_6_6.S0)={vdda} v(Xcell_6_6.S1)=0
.ic v(Xcell_6_7.Q)={vdda} v(Xcell_6_7.QB)=0 v(Xcell_6_7.S0)=0 v(Xcell_6_7.S1)={vdda}
.ic v(Xcell_6_8.Q)=0 v(Xcell_6_8.QB)={vdda} v(Xcell_6_8.S0)={vdda} v(Xcell_6_8.S1)=0
.ic v(Xcell_6_9.Q)={vdda} v(Xcell_6_9.QB)=0 v(Xcell_6_9.S0)=0 v(Xcell_6_9.S1)={vdda}
.ic v(Xcell_6_10.Q)=0 v(Xcell_6_10.QB)={vdda} v(Xcell_6_10.S0)={vdda} v(Xcell_6_10.S1)=0
.ic v(Xcell_6_11.Q)={vdda} v(Xcell_6_11.QB)=0 v(Xcell_6_11.S0)=0 v(Xcell_6_11.S1)={vdda}
.ic v(Xcell_6_12.Q)=0 v(Xcell_6_12.QB)={vdda} v(Xcell_6_12.S0)={vdda} v(Xcell_6_12.S1)=0
.ic v(Xcell_6_13.Q)={vdda} v(Xcell_6_13.QB)=0 v(Xcell_6_13.S0)=0 v(Xcell_6_13.S1)={vdda}
.ic v(Xcell_6_14.Q)=0 v(Xcell_6_14.QB)={vdda} v(Xcell_6_14.S0)={vdda} v(Xcell_6_14.S1)=0
.ic v(Xcell_6_15.Q)={vdda} v(Xcell_6_15.QB)=0 v(Xcell_6_15.S0)=0 v(Xcell_6_15.S1)={vdda}
.ic v(Xcell_9_0.Q)={vdda} v(Xcell_9_0.QB)=0 v(Xcell_9_0.S0)=0 v(Xcell_9_0.S1)={vdda}
.ic v(Xcell_9_1.Q)=0 v(Xcell_9_1.QB)={vdda} v(Xcell_9_1.S0)={vdda} v(Xcell_9_1.S1)=0
.ic v(Xcell_9_2.Q)={vdda} v(Xcell_9_2.QB)=0 v(Xcell_9_2.S0)=0 v(Xcell_9_2.S1)={vdda}
.ic v(Xcell_9_3.Q)=0 v(Xcell_9_3.QB)={vdda} v(Xcell_9_3.S0)={vdda} v(Xcell_9_3.S1)=0
.ic v(Xcell_9_4.Q)={vdda} v(Xcell_9_4.QB)=0 v(Xcell_9_4.S0)=0 v(Xcell_9_4.S1)={vdda}
.ic v(Xcell_9_5.Q)=0 v(Xcell_9_5.QB)={vdda} v(Xcell_9_5.S0)={vdda} v(Xcell_9_5.S1)=0
.ic v(Xcell_9_6.Q)={vdda} v(Xcell_9_6.QB)=0 v(Xcell_9_6.S0)=0 v(Xcell_9_6.S1)={vdda}
.ic v(Xcell_9_7.Q)=0 v(Xcell_9_7.QB)={vdda} v(Xcell_9_7.S0)={vdda} v(Xcell_9_7.S1)=0
.ic v(Xcell_9_8.Q)={vdda} v(Xcell_9_8.QB)=0 v(Xcell_9_8.S0)=0 v(Xcell_9_8.S1)={vdda}
.ic v(Xcell_9_9.Q)=0 v(Xcell_9_9.QB)={vdda} v(Xcell_9_9.S0)={vdda} v(Xcell_9_9.S1)=0
.ic v(Xcell_9_10.Q)={vdda} v(Xcell_9_10.QB)=0 v(Xcell_9_10.S0)=0 v(Xcell_9_10.S1)={vdda}
.ic v(Xcell_9_11.Q)=0 v(Xcell_9_11.QB)={vdda} v(Xcell_9_11.S0)={vdda} v(Xcell_9_11.S1)=0
.ic v(Xcell_9_12.Q)={vdda} v(Xcell_9_12.QB)=0 v(Xcell_9_12.S0)=0 v(Xcell_9_12.S1)={vdda}
.ic v(Xcell_9_13.Q)=0 v(Xcell_9_13.QB)={vdda} v(Xcell_9_13.S0)={vdda} v(Xcell_9_13.S1)=0
.ic v(Xcell_9_14.Q)={vdda} v(Xcell_9_14.QB)=0 v(Xcell_9_14.S0)=0 v(Xcell_9_14.S1)={vdda}
.ic v(Xcell_9_15.Q)=0 v(Xcell_9_15.QB)={vdda} v(Xcell_9_15.S0)={vdda} v(Xcell_9_15.S1)=0
.ic v(Xcell_15_0.Q)={vdda} v(Xcell_15_0.QB)=0 v(Xcell_15_0.S0)=0 v(Xcell_15_0.S1)={vdda}
.ic v(Xcell_15_1.Q)=0 v(Xcell_15_1.QB)={vdda} v(Xcell_15_1.S0)={vdda} v(Xcell_15_1.S1)=0
.ic v(Xcell_15_2.Q)={vdda} v(Xcell_15_2.QB)=0 v(Xcell_15_2.S0)=0 v(Xcell_15_2.S1)={vdda}
.ic v(Xcell_15_3.Q)=0 v(Xcell_15_3.QB)={vdda} v(Xcell_15_3.S0)={vdda} v(Xcell_15_3.S1)=0
.ic v(Xcell_15_4.Q)={vdda} v(Xcell_15_4.QB)=0 v(Xcell_15_4.S0)=0 v(Xcell_15_4.S1)={vdda}
.ic v(Xcell_15_5.Q)=0 v(Xcell_15_5.QB)={vdda} v(Xcell_15_5.S0)={vdda} v(Xcell_15_5.S1)=0
.ic v(Xcell_15_6.Q)={vdda} v(Xcell_15_6.QB)=0 v(Xcell_15_6.S0)=0 v(Xcell_15_6.S1)={vdda}
.ic v(Xcell_15_7.Q)=0 v(Xcell_15_7.QB)={vdda} v(Xcell_15_7.S0)={vdda} v(Xcell_15_7.S1)=0
.ic v(Xcell_15_8.Q)={vdda} v(Xcell_15_8.QB)=0 v(Xcell_15_8.S0)=0 v(Xcell_15_8.S1)={vdda}
.ic v(Xcell_15_9.Q)=0 v(Xcell_15_9.QB)={vdda} v(Xcell_15_9.S0)={vdda} v(Xcell_15_9.S1)=0
.ic v(Xcell_15_10.Q)={vdda} v(Xcell_15_10.QB)=0 v(Xcell_15_10.S0)=0 v(Xcell_15_10.S1)={vdda}
.ic v(Xcell_15_11.Q)=0 v(Xcell_15_11.QB)={vdda} v(Xcell_15_11.S0)={vdda} v(Xcell_15_11.S1)=0
.ic v(Xcell_15_12.Q)={vdda} v(Xcell_15_12.QB)=0 v(Xcell_15_12.S0)=0 v(Xcell_15_12.S1)={vdda}
.ic v(Xcell_15_13.Q)=0 v(Xcell_15_13.QB)={vdda} v(Xcell_15_13.S0)={vdda} v(Xcell_15_13.S1)=0
.ic v(Xcell_15_14.Q)={vdda} v(Xcell_15_14.QB)=0 v(Xcell_15_14.S0)=0 v(Xcell_15_14.S1)={vdda}
.ic v(Xcell_15_15.Q)=0 v(Xcell_15_15.QB)={vdda} v(Xcell_15_15.S0)={vdda} v(Xcell_15_15.S1)=0

.control
set num_threads=1
save v(WLEN) v(WLR) i(Vvdd) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15) v(WL0_4) v(WL6_4) v(WL9_4) v(WL15_4)
tran 10p 18.0n
let half = vdd / 2
let lo = 0.1 * vdd
let hi = 0.9 * vdd
let fail = 99
let tdec = 0
let twlr = 0
let lag_min = 99
let lag_max = -99
let trise = 0
let tfall = 0
let tdesel = 0
let wl_low = 99
let wrong_wl = 0
* access 0, row 0
let md = fail
let mw = fail
let mr = fail
let mf = fail
let mh = fail
let mo = fail
meas tran md trig v(WLEN) val=$&half td=1.00n rise=1 targ v(WL0_4) val=$&half td=1.00n rise=1
meas tran mw trig v(WLEN) val=$&half td=1.00n rise=1 targ v(WLR) val=$&half td=1.00n rise=1
meas tran mr trig v(WL0_4) val=$&lo td=1.00n rise=1 targ v(WL0_4) val=$&hi td=1.00n rise=1
meas tran mf trig v(WL0_4) val=$&hi td=1.00n fall=1 targ v(WL0_4) val=$&lo td=1.00n fall=1
meas tran mo trig v(WLEN) val=$&half td=1.00n fall=1 targ v(WL0_4) val=$&half td=1.00n fall=1
meas tran mh min v(WL0_4) from=3.00n to=3.50n
let tdec = max(tdec, md)
let twlr = max(twlr, mw)
let lag_min = min(lag_min, mw - md)
let lag_max = max(lag_max, mw - md)
let trise = max(trise, mr)
let tfall = max(tfall, mf)
let tdesel = max(tdesel, mo)
let wl_low = min(wl_low, mh)
let mx = fail
meas tran mx max v(WL1) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL2) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL3) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL4) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL5) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL6) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL7) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL8) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL9) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL10) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL11) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL12) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL13) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL14) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL15) from=1.00n to=5.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
* access 1, row 15
let md = fail
let mw = fail
let mr = fail
let mf = fail
let mh = fail
let mo = fail
meas tran md trig v(WLEN) val=$&half td=5.00n rise=1 targ v(WL15_4) val=$&half td=5.00n rise=1
meas tran mw trig v(WLEN) val=$&half td=5.00n rise=1 targ v(WLR) val=$&half td=5.00n rise=1
meas tran mr trig v(WL15_4) val=$&lo td=5.00n rise=1 targ v(WL15_4) val=$&hi td=5.00n rise=1
meas tran mf trig v(WL15_4) val=$&hi td=5.00n fall=1 targ v(WL15_4) val=$&lo td=5.00n fall=1
meas tran mo trig v(WLEN) val=$&half td=5.00n fall=1 targ v(WL15_4) val=$&half td=5.00n fall=1
meas tran mh min v(WL15_4) from=7.00n to=7.50n
let tdec = max(tdec, md)
let twlr = max(twlr, mw)
let lag_min = min(lag_min, mw - md)
let lag_max = max(lag_max, mw - md)
let trise = max(trise, mr)
let tfall = max(tfall, mf)
let tdesel = max(tdesel, mo)
let wl_low = min(wl_low, mh)
let mx = fail
meas tran mx max v(WL0) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL1) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL2) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL3) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL4) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL5) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL6) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL7) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL8) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL9) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL10) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL11) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL12) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL13) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL14) from=5.00n to=9.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
* access 2, row 6
let md = fail
let mw = fail
let mr = fail
let mf = fail
let mh = fail
let mo = fail
meas tran md trig v(WLEN) val=$&half td=9.00n rise=1 targ v(WL6_4) val=$&half td=9.00n rise=1
meas tran mw trig v(WLEN) val=$&half td=9.00n rise=1 targ v(WLR) val=$&half td=9.00n rise=1
meas tran mr trig v(WL6_4) val=$&lo td=9.00n rise=1 targ v(WL6_4) val=$&hi td=9.00n rise=1
meas tran mf trig v(WL6_4) val=$&hi td=9.00n fall=1 targ v(WL6_4) val=$&lo td=9.00n fall=1
meas tran mo trig v(WLEN) val=$&half td=9.00n fall=1 targ v(WL6_4) val=$&half td=9.00n fall=1
meas tran mh min v(WL6_4) from=11.00n to=11.50n
let tdec = max(tdec, md)
let twlr = max(twlr, mw)
let lag_min = min(lag_min, mw - md)
let lag_max = max(lag_max, mw - md)
let trise = max(trise, mr)
let tfall = max(tfall, mf)
let tdesel = max(tdesel, mo)
let wl_low = min(wl_low, mh)
let mx = fail
meas tran mx max v(WL0) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL1) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL2) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL3) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL4) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL5) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL7) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL8) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL9) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL10) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL11) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL12) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL13) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL14) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL15) from=9.00n to=13.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
* access 3, row 9
let md = fail
let mw = fail
let mr = fail
let mf = fail
let mh = fail
let mo = fail
meas tran md trig v(WLEN) val=$&half td=13.00n rise=1 targ v(WL9_4) val=$&half td=13.00n rise=1
meas tran mw trig v(WLEN) val=$&half td=13.00n rise=1 targ v(WLR) val=$&half td=13.00n rise=1
meas tran mr trig v(WL9_4) val=$&lo td=13.00n rise=1 targ v(WL9_4) val=$&hi td=13.00n rise=1
meas tran mf trig v(WL9_4) val=$&hi td=13.00n fall=1 targ v(WL9_4) val=$&lo td=13.00n fall=1
meas tran mo trig v(WLEN) val=$&half td=13.00n fall=1 targ v(WL9_4) val=$&half td=13.00n fall=1
meas tran mh min v(WL9_4) from=15.00n to=15.50n
let tdec = max(tdec, md)
let twlr = max(twlr, mw)
let lag_min = min(lag_min, mw - md)
let lag_max = max(lag_max, mw - md)
let trise = max(trise, mr)
let tfall = max(tfall, mf)
let tdesel = max(tdesel, mo)
let wl_low = min(wl_low, mh)
let mx = fail
meas tran mx max v(WL0) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL1) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL2) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL3) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL4) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL5) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL6) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL7) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL8) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL10) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL11) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL12) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL13) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL14) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
let mx = fail
meas tran mx max v(WL15) from=13.00n to=17.00n
if mx > half
  let wrong_wl = wrong_wl + 1
end
meas tran qvdd integ i(Vvdd) from=1.00n to=18.00n
let tdec_ns = tdec * 1e9
let twlr_ns = twlr * 1e9
let wlr_lag_min_ns = lag_min * 1e9
let wlr_lag_max_ns = lag_max * 1e9
let wl_rise_ns = trise * 1e9
let wl_fall_ns = tfall * 1e9
let tdesel_ns = tdesel * 1e9
let wl_high_v = wl_low
let energy_pj = -qvdd * vdd / 4 * 1e12
print tdec_ns tdesel_ns twlr_ns wlr_lag_min_ns wlr_lag_max_ns wrong_wl wl_rise_ns wl_fall_ns wl_high_v energy_pj
.endc

.end
