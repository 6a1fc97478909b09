v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch : buffered set-reset latch with output driver} 0 -300 0 0 0.5 0.5 {}
T {Identical inverters take S_N and R_N, which both return high every cycle,} 0 -260 0 0 0.3 0.3 {}
T {so the amplifier sees the same load whatever the latch holds.} 0 -230 0 0 0.3 0.3 {}
T {Both inputs high holds DOUT, so it keeps the last read through writes} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=NIS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 60 2 0 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} -20 90 0 1 {name=l2 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 20 120 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 90 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {input inverter, the amplifier's whole load} -40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 90 0 0 {name=PIS
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 60 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 90 0 1 {name=l6 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 420 120 2 0 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 90 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {input inverter, the amplifier's whole load} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 90 0 0 {name=NIR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 60 2 0 {name=l9 sig_type=std_logic lab=R}
C {lab_pin.sym} 780 90 0 1 {name=l10 sig_type=std_logic lab=R_N}
C {lab_pin.sym} 820 120 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 90 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {input inverter, identical to the set side} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 90 0 0 {name=PIR
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 60 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 90 0 1 {name=l14 sig_type=std_logic lab=R_N}
C {lab_pin.sym} 1220 120 2 0 {name=l15 sig_type=std_logic lab=R}
C {lab_pin.sym} 1220 90 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {input inverter, identical to the set side} 1160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=NSB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 360 2 0 {name=l17 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 390 0 1 {name=l18 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 420 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 390 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {set inverter, drives the 2u output PMOS} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 390 0 0 {name=PSB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 360 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 390 0 1 {name=l22 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 420 2 0 {name=l23 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 390 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {set inverter, drives the 2u output PMOS} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 390 0 0 {name=NQS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 360 2 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 390 0 1 {name=l26 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 420 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 390 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {set pull-down, beats the 0.15u keeper} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 390 0 0 {name=NQR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 360 2 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 390 0 1 {name=l30 sig_type=std_logic lab=R}
C {lab_pin.sym} 1220 420 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 390 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {reset pull-down, beats the 0.15u keeper} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 690 0 0 {name=PKQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 660 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 690 0 1 {name=l34 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 720 2 0 {name=l35 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 690 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {state keeper, Q = not QB} -40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 690 0 0 {name=NKQ
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 660 2 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 690 0 1 {name=l38 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 720 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 690 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {state keeper, Q = not QB} 360 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 690 0 0 {name=PKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 660 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 690 0 1 {name=l42 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 720 2 0 {name=l43 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 690 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {state keeper, QB = not Q} 760 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 690 0 0 {name=NKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 660 2 0 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1180 690 0 1 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 720 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 690 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {state keeper, QB = not Q} 1160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 990 0 0 {name=PO
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 960 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 990 0 1 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 1020 2 0 {name=l51 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 20 990 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {output pull-up, a register input and 10 fF} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 990 0 0 {name=NO
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 960 2 0 {name=l53 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 380 990 0 1 {name=l54 sig_type=std_logic lab=R}
C {lab_pin.sym} 420 1020 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 990 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {output pull-down; 1.5u matches the set side's 2u load} 360 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 990 0 0 {name=PKO
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 960 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 990 0 1 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 1020 2 0 {name=l59 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 820 990 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {output keeper, weak against NO and PO} 760 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 990 0 0 {name=NKO
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 960 2 0 {name=l61 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1180 990 0 1 {name=l62 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 1020 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 990 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {output keeper, weak against NO and PO} 1160 1050 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=S_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=R_N}
C {iopin.sym} -300 80 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
