v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {retention_switch.sch : array footer and retention bias} 0 -300 0 0 0.5 0.5 {}
T {The bias is a kit poly resistor from VSSA to VSS. Array leakage lifts VSSA against it and the footer's off current,} 0 -260 0 0 0.3 0.3 {}
T {so VSSA is highest at ff_hot and near VSS when cold; rppd keeps the corner spread to 10 percent.} 0 -230 0 0 0.3 0.3 {}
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
T {footer, 48u: VSSA rises 22.6 mV with 16 columns reading at ff_hot; wider leaks more in retention} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rbias1
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 2 0 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 30 2 0 {name=l6 sig_type=std_logic lab=BIAS1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rbias2
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l7 sig_type=std_logic lab=BIAS1}
C {lab_pin.sym} 600 30 2 0 {name=l8 sig_type=std_logic lab=BIAS2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rbias3
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 2 0 {name=l9 sig_type=std_logic lab=BIAS2}
C {lab_pin.sym} 800 30 2 0 {name=l10 sig_type=std_logic lab=BIAS3}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rbias4
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 2 0 {name=l11 sig_type=std_logic lab=BIAS3}
C {lab_pin.sym} 1000 30 2 0 {name=l12 sig_type=std_logic lab=BIAS4}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rbias5
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 2 0 {name=l13 sig_type=std_logic lab=BIAS4}
C {lab_pin.sym} 1200 30 2 0 {name=l14 sig_type=std_logic lab=BIAS5}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rbias6
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 2 0 {name=l15 sig_type=std_logic lab=BIAS5}
C {lab_pin.sym} 1400 30 2 0 {name=l16 sig_type=std_logic lab=BIAS6}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rbias7
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 2 0 {name=l17 sig_type=std_logic lab=BIAS6}
C {lab_pin.sym} 1600 30 2 0 {name=l18 sig_type=std_logic lab=BIAS7}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=Rbias8
w=0.5e-6
l=240e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -30 2 0 {name=l19 sig_type=std_logic lab=BIAS7}
C {lab_pin.sym} 1800 30 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {bias, 8 x 240 um rppd is 0.9 Mohm at ff_hot: VSSA 0.42 V there, 0.22 V or less at 1.08 V} 360 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SLEEP_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
