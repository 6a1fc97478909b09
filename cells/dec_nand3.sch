v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dec_nand3.sch : gated predecoder NAND3, active-low output} 0 -300 0 0 0.5 0.5 {}
T {C is the late input (WLEN): its NMOS sits next to Y} 0 -260 0 0 0.3 0.3 {}
T {Skewed for the falling output, which starts the wordline} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NC
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=C}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {3-stack pull-down of an 80 um predecode line} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=NB
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {3-stack pull-down of an 80 um predecode line} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NA
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=X2}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {3-stack pull-down of an 80 um predecode line} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {holds the line only while WLEN is high, narrow} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=PB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {holds the line only while WLEN is high, narrow} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=PC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {WLEN falling restores the line, ends the wordline} 360 360 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {iopin.sym} -300 80 0 0 {name=p3 lab=C}
C {iopin.sym} -300 120 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
