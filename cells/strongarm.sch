v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch : StrongARM latch sense amplifier} 0 -300 0 0 0.5 0.5 {}
T {OUTN falls when INP is above INN; both outputs reset high while SAE is low} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NT
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {tail, 3u; 4u loaded SAE more than it sped the decision} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=NIP
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 4u by 0.13u: offset sigma 13.4 mV at ff_hot, 17.0 mV at 3u} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NIN
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {input pair, 4u by 0.13u: offset sigma 13.4 mV at ff_hot, 17.0 mV at 3u} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NLP
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {latch NMOS, 4u: at ff_hot their mismatch reaches the input, 1.5u gave 17.0 mV} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=NLN
l=0.13u
w=4.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {latch NMOS, 4u: at ff_hot their mismatch reaches the input, 1.5u gave 17.0 mV} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=PLP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {latch PMOS, restores the winning output} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=PLN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 330 2 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 300 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {latch PMOS, restores the winning output} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=PRP
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1220 330 2 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {output reset, within the SAE low time} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=PRN
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 630 2 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {output reset, within the SAE low time} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=PXP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 1 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 420 630 2 0 {name=l39 sig_type=std_logic lab=XP}
C {lab_pin.sym} 420 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {internal reset, clears the last decision} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=PXN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 600 0 1 {name=l42 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 820 630 2 0 {name=l43 sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 600 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {internal reset, clears the last decision} 760 660 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SAE}
C {iopin.sym} -300 40 0 0 {name=p2 lab=INP}
C {iopin.sym} -300 80 0 0 {name=p3 lab=INN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -300 160 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
