v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch : bitline precharge and equalise} 0 -300 0 0 0.5 0.5 {}
T {PMOS bodies on VDDA, the precharge supply} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {restores a written bitline to 90% in 0.5 ns at ss_cold} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=P2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {restores a written bitline to 90% in 0.5 ns at ss_cold} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {equaliser, evens the pair after a read} 760 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=PCH_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 80 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA}
