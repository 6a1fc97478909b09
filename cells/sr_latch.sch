v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch : NAND SR latch with output buffer} 0 -300 0 0 0.5 0.5 {}
T {Both inputs high holds DOUT, so it keeps the last read through writes} 0 -260 0 0 0.3 0.3 {}
T {The output NAND repeats the Q gate, so a set reaches DOUT in one stage} 0 -230 0 0 0.3 0.3 {}
T {R_N devices are as large as both S_N loads together, so the amplifier sees equal loads} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PA0
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {Q = S_N nand QB} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PA1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {Q = S_N nand QB} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NA0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=NXA}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Q = S_N nand QB} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NA1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=NXA}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {Q = S_N nand QB} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=PB0
l=0.13u
w=1.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=R_N}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {QB = R_N nand Q, matches the S_N load} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=PB1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {QB = R_N nand Q} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=NB0
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=R_N}
C {lab_pin.sym} 820 330 2 0 {name=l27 sig_type=std_logic lab=NXB}
C {lab_pin.sym} 820 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {QB = R_N nand Q, matches the S_N load} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=NB1
l=0.13u
w=2.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=NXB}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 330 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {series NMOS, as wide as NB0} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PO0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 20 630 2 0 {name=l35 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {output NAND, a register input and 10 fF} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=PO1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 1 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 630 2 0 {name=l39 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 420 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {output NAND, a register input and 10 fF} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=NO0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l41 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 780 600 0 1 {name=l42 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 820 630 2 0 {name=l43 sig_type=std_logic lab=NXO}
C {lab_pin.sym} 820 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {output NAND, series pair} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=NO1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l45 sig_type=std_logic lab=NXO}
C {lab_pin.sym} 1180 600 0 1 {name=l46 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 630 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {output NAND, series pair} 1160 660 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=S_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=R_N}
C {iopin.sym} -300 80 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
