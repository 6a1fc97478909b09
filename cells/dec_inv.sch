v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dec_inv.sch : decoder inverter, address complement and WLR buffer} 0 -300 0 0 0.5 0.5 {}
T {Drives two predecode NAND3 inputs and 20 um of wire} 0 -260 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {pull-up, twice the NMOS for equal edges} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {pull-down, small load so minimum-ish width} 360 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
