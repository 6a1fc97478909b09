v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {retention_switch.sch : array footer and retention bias} 0 -300 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Nfoot
l=0.13u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=SLEEP_N}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {footer, 48u keeps VSSA within 20 mV with 16 columns reading} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Nbias
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {bias diode, sinks the array leakage a few hundred mV above VSS} 360 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SLEEP_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
