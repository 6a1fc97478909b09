v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {col_control.sch : column select, write enable and SAE drivers} 0 -300 0 0 0.5 0.5 {}
T {Each output drives eight bit slices and 80 um of wire} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NS0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {read select, 16 mux gates and wire} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PS0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {read select, 16 mux gates and wire} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NS1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {read select, 16 mux gates and wire} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PS1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {read select, 16 mux gates and wire} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=NE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {16 pull-down gate inputs and wire} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=PE
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {16 pull-down gate inputs and wire} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=NW0A
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=WX0}
C {lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 820 330 2 0 {name=l27 sig_type=std_logic lab=WY0}
C {lab_pin.sym} 820 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {NAND of SEL0 and WDEN} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=NW0B
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=WY0}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 1220 330 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {NAND of SEL0 and WDEN} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PW0A
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=SEL0}
C {lab_pin.sym} 20 630 2 0 {name=l35 sig_type=std_logic lab=WX0}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {NAND of SEL0 and WDEN} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=PW0B
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 1 {name=l38 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 420 630 2 0 {name=l39 sig_type=std_logic lab=WX0}
C {lab_pin.sym} 420 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {NAND of SEL0 and WDEN} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=NW0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l41 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 780 600 0 1 {name=l42 sig_type=std_logic lab=WX0}
C {lab_pin.sym} 820 630 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {write select, 16 mux gates and wire} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=PW0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 1 {name=l46 sig_type=std_logic lab=WX0}
C {lab_pin.sym} 1220 630 2 0 {name=l47 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 1220 600 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {write select, 16 mux gates and wire} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=NW1A
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 2 0 {name=l49 sig_type=std_logic lab=WX1}
C {lab_pin.sym} -20 900 0 1 {name=l50 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 20 930 2 0 {name=l51 sig_type=std_logic lab=WY1}
C {lab_pin.sym} 20 900 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {NAND of SEL1 and WDEN} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=NW1B
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 870 2 0 {name=l53 sig_type=std_logic lab=WY1}
C {lab_pin.sym} 380 900 0 1 {name=l54 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 420 930 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {NAND of SEL1 and WDEN} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=PW1A
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 900 0 1 {name=l58 sig_type=std_logic lab=SEL1}
C {lab_pin.sym} 820 930 2 0 {name=l59 sig_type=std_logic lab=WX1}
C {lab_pin.sym} 820 900 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {NAND of SEL1 and WDEN} 760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=PW1B
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 870 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 900 0 1 {name=l62 sig_type=std_logic lab=WDEN}
C {lab_pin.sym} 1220 930 2 0 {name=l63 sig_type=std_logic lab=WX1}
C {lab_pin.sym} 1220 900 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {NAND of SEL1 and WDEN} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=NW1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l65 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} -20 1200 0 1 {name=l66 sig_type=std_logic lab=WX1}
C {lab_pin.sym} 20 1230 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {write select, 16 mux gates and wire} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=PW1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1200 0 1 {name=l70 sig_type=std_logic lab=WX1}
C {lab_pin.sym} 420 1230 2 0 {name=l71 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} 420 1200 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {write select, 16 mux gates and wire} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=NA
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1170 2 0 {name=l73 sig_type=std_logic lab=SAE_X}
C {lab_pin.sym} 780 1200 0 1 {name=l74 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 820 1230 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {SAE first stage, fanout near 5} 760 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=PA
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1200 0 1 {name=l78 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1220 1230 2 0 {name=l79 sig_type=std_logic lab=SAE_X}
C {lab_pin.sym} 1220 1200 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {SAE first stage, fanout near 5} 1160 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=NB
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 2 0 {name=l81 sig_type=std_logic lab=SAE_DRIVE}
C {lab_pin.sym} -20 1500 0 1 {name=l82 sig_type=std_logic lab=SAE_X}
C {lab_pin.sym} 20 1530 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {SAE driver, eight amplifiers and 80 um, near 100 fF} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=PB
l=0.13u
w=12.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1470 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1500 0 1 {name=l86 sig_type=std_logic lab=SAE_X}
C {lab_pin.sym} 420 1530 2 0 {name=l87 sig_type=std_logic lab=SAE_DRIVE}
C {lab_pin.sym} 420 1500 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {SAE driver, a sharp rise cuts crowbar in the resets} 360 1560 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SEL0}
C {iopin.sym} -300 40 0 0 {name=p2 lab=SEL1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=WDEN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=SAE}
C {iopin.sym} -300 160 0 0 {name=p5 lab=SEL0_N}
C {iopin.sym} -300 200 0 0 {name=p6 lab=SEL1_N}
C {iopin.sym} -300 240 0 0 {name=p7 lab=WSEL0}
C {iopin.sym} -300 280 0 0 {name=p8 lab=WSEL1}
C {iopin.sym} -300 320 0 0 {name=p9 lab=WDEN_N}
C {iopin.sym} -300 360 0 0 {name=p10 lab=SAE_DRIVE}
C {iopin.sym} -300 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 440 0 0 {name=p12 lab=VSS}
