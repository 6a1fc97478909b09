v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dec_wldriver.sch : wordline driver, NAND2 and inverter} 0 -300 0 0 0.5 0.5 {}
T {Load: 32 access gates and 96 um of wire, about 30 fF} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {first stage, row select} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PS
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {column select, its fall ends a read wordline} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=N0
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {row on top, it arrives last} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NS
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {twice the inverter's 0.8u, in series} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=P1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 1620 30 2 0 {name=l19 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1620 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {wordline rise below 0.2 ns at tt} 1560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=N1
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 2 0 {name=l21 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=WLB}
C {lab_pin.sym} 2020 30 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {wordline fall, three stages after SAE} 1960 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=SEL}
C {iopin.sym} -300 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
