v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dec_rload.sch : replica wordline load of one cell} 0 -300 0 0 0.5 0.5 {}
T {Four access-device gates with source and drain on VSS} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N0
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {a cell access device, 0.25/0.2 um} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N1
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {a cell access device, 0.25/0.2 um} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=N2
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=WL}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {a cell access device, 0.25/0.2 um} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=N3
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {a cell access device, 0.25/0.2 um} 1160 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
