v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {retention_switch.sch : array footer, retention bias and VSSA clamp} 0 -300 0 0 0.5 0.5 {}
T {The bleed resistor sets VSSA at low leakage. Where leakage is high, the PMOS clamp holds VSSA at most a PMOS stack below VDDA,} 0 -260 0 0 0.3 0.3 {}
T {so VDDA - VSSA stays above the cell's least retention voltage at the low end of the supply range.} 0 -230 0 0 0.3 0.3 {}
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
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=Rbias1
w=0.5e-6
l=500e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 2 0 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 30 2 0 {name=l6 sig_type=std_logic lab=BIAS1}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rbias2
w=0.5e-6
l=500e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 2 0 {name=l7 sig_type=std_logic lab=BIAS1}
C {lab_pin.sym} 600 30 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {bleed, 2 x 500 um rhigh, 2.7 Mohm: holds VSSA near VSS when cold; weak, so the clamp sets the hot corners} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Psleep
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=lpsleep0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 300 0 1 {name=lpsleep1 sig_type=std_logic lab=SLEEP_N}
C {lab_pin.sym} 20 330 2 0 {name=lpsleep2 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 20 300 2 0 {name=lpsleep3 sig_type=std_logic lab=VDDA}
T {sleep switch: off while awake, so the clamp branch draws only its leakage} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Pref1
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=lpref10 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 380 300 0 1 {name=lpref11 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 420 330 2 0 {name=lpref12 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 420 300 2 0 {name=lpref13 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=Pref2
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 390 2 0 {name=lpref20 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 380 420 0 1 {name=lpref21 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 420 450 2 0 {name=lpref22 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 420 420 2 0 {name=lpref23 sig_type=std_logic lab=REF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=Pref3
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 510 2 0 {name=lpref30 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 380 540 0 1 {name=lpref31 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 570 2 0 {name=lpref32 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 540 2 0 {name=lpref33 sig_type=std_logic lab=REF2}
T {reference: three PMOS diodes, 0.15/24 with the bias below sets VDDA - VSSA to 0.88 V at ff, 125 C, 1.08 V} 360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 540 0 0 {name=Pbias
l=0.3u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 510 2 0 {name=lpbias0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 680 540 0 1 {name=lpbias1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 720 570 2 0 {name=lpbias2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 540 2 0 {name=lpbias3 sig_type=std_logic lab=REF}
T {bias: off PMOS, 4.5 nA at ff_hot; it leaks as the PMOS diodes conduct, so the drop holds at sf and fs} 660 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=Pclamp
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 270 2 0 {name=lpclamp0 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1080 300 0 1 {name=lpclamp1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1120 330 2 0 {name=lpclamp2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 2 0 {name=lpclamp3 sig_type=std_logic lab=VSSA}
T {clamp: follower on REF, 40u so Vsg stays under 0.1 V at fs_hot and REF keeps the bias saturated; well on VSSA} 1060 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 560 0 0 {name=Cref
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 530 2 0 {name=lcref0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 590 2 0 {name=lcref1 sig_type=std_logic lab=REF}
T {reference bypass, 0.3 pF to VDDA: holds REF against charge drawn by the clamp gate and carries supply steps} 860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Nwake
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 390 2 0 {name=lnwake0 sig_type=std_logic lab=VREG}
C {lab_pin.sym} -20 420 0 1 {name=lnwake1 sig_type=std_logic lab=SLEEP_N}
C {lab_pin.sym} 20 450 2 0 {name=lnwake2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 2 0 {name=lnwake3 sig_type=std_logic lab=VSS}
T {awake, ties VREG and so the whole branch to VSS: left floating it stalled the awake operating point at ss_cold} -40 480 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SLEEP_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
