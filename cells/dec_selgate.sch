v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dec_selgate.sch : column select line gated by SAE} 0 -300 0 0 0.5 0.5 {}
T {Drives 16 driver inputs and 140.8 um of select line, about 60 fF} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=PA
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {series pull-up, select edge settles before WLEN} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=PB
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=X1}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {series pull-up, SAE input} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NA
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {deselect by the address, off the timed path} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NB
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {SAE pulls the line down, starts the wordline fall} 1160 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {iopin.sym} -300 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
