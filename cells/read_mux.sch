v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {read_mux.sch : PMOS 2:1 read mux of one bit} 0 -300 0 0 0.5 0.5 {}
T {PMOS pass a bitline near VDDA without a threshold drop} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PM0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {passes a bitline near VDDA to an amplifier gate} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PM1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=SEL0_N}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {passes a bitline near VDDA to an amplifier gate} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=PM2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {passes a bitline near VDDA to an amplifier gate} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=PM3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=SEL1_N}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {passes a bitline near VDDA to an amplifier gate} 1160 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SEL0_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=SEL1_N}
C {iopin.sym} -300 80 0 0 {name=p3 lab=BL0}
C {iopin.sym} -300 120 0 0 {name=p4 lab=BLB0}
C {iopin.sym} -300 160 0 0 {name=p5 lab=BL1}
C {iopin.sym} -300 200 0 0 {name=p6 lab=BLB1}
C {iopin.sym} -300 240 0 0 {name=p7 lab=RBL}
C {iopin.sym} -300 280 0 0 {name=p8 lab=RBLB}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
