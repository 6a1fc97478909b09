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
C {sg13g2_pr/cap_cmim.sym} 1300 560 0 0 {name=Cref
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1300 530 2 0 {name=lcref0 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1300 590 2 0 {name=lcref1 sig_type=std_logic lab=REF}
T {reference bypass, 0.3 pF to VDDA: holds REF against charge drawn by the clamp gate and carries supply steps} 1260 620 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Pref1a
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=lpref1a0 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 380 300 0 1 {name=lpref1a1 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 420 330 2 0 {name=lpref1a2 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 420 300 2 0 {name=lpref1a3 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=Pref2a
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 390 2 0 {name=lpref2a0 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 380 420 0 1 {name=lpref2a1 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 420 450 2 0 {name=lpref2a2 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 420 420 2 0 {name=lpref2a3 sig_type=std_logic lab=REF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 540 0 0 {name=Pref3a
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 510 2 0 {name=lpref3a0 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 380 540 0 1 {name=lpref3a1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 570 2 0 {name=lpref3a2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 540 2 0 {name=lpref3a3 sig_type=std_logic lab=REF2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=Pbiasa
l=0.3u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 690 2 0 {name=lpbiasa0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 720 0 1 {name=lpbiasa1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 420 750 2 0 {name=lpbiasa2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 2 0 {name=lpbiasa3 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Pref1b
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 2 0 {name=lpref1b0 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 580 300 0 1 {name=lpref1b1 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 620 330 2 0 {name=lpref1b2 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 620 300 2 0 {name=lpref1b3 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=Pref2b
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 390 2 0 {name=lpref2b0 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 580 420 0 1 {name=lpref2b1 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 620 450 2 0 {name=lpref2b2 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 620 420 2 0 {name=lpref2b3 sig_type=std_logic lab=REF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=Pref3b
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 510 2 0 {name=lpref3b0 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 580 540 0 1 {name=lpref3b1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 620 570 2 0 {name=lpref3b2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 620 540 2 0 {name=lpref3b3 sig_type=std_logic lab=REF2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=Pbiasb
l=0.3u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 690 2 0 {name=lpbiasb0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 580 720 0 1 {name=lpbiasb1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 620 750 2 0 {name=lpbiasb2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 720 2 0 {name=lpbiasb3 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Pref1c
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=lpref1c0 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 780 300 0 1 {name=lpref1c1 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 820 330 2 0 {name=lpref1c2 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 820 300 2 0 {name=lpref1c3 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 420 0 0 {name=Pref2c
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 390 2 0 {name=lpref2c0 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 780 420 0 1 {name=lpref2c1 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 820 450 2 0 {name=lpref2c2 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 820 420 2 0 {name=lpref2c3 sig_type=std_logic lab=REF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=Pref3c
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 510 2 0 {name=lpref3c0 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 780 540 0 1 {name=lpref3c1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 570 2 0 {name=lpref3c2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 540 2 0 {name=lpref3c3 sig_type=std_logic lab=REF2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=Pbiasc
l=0.3u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 690 2 0 {name=lpbiasc0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 780 720 0 1 {name=lpbiasc1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 750 2 0 {name=lpbiasc2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 720 2 0 {name=lpbiasc3 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Pref1d
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 2 0 {name=lpref1d0 sig_type=std_logic lab=VREG}
C {lab_pin.sym} 980 300 0 1 {name=lpref1d1 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 1020 330 2 0 {name=lpref1d2 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 1020 300 2 0 {name=lpref1d3 sig_type=std_logic lab=VREG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 420 0 0 {name=Pref2d
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 390 2 0 {name=lpref2d0 sig_type=std_logic lab=REF1}
C {lab_pin.sym} 980 420 0 1 {name=lpref2d1 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1020 450 2 0 {name=lpref2d2 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 1020 420 2 0 {name=lpref2d3 sig_type=std_logic lab=REF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=Pref3d
l=24u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 510 2 0 {name=lpref3d0 sig_type=std_logic lab=REF2}
C {lab_pin.sym} 980 540 0 1 {name=lpref3d1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 570 2 0 {name=lpref3d2 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 540 2 0 {name=lpref3d3 sig_type=std_logic lab=REF2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 720 0 0 {name=Pbiasd
l=0.3u
w=2.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 690 2 0 {name=lpbiasd0 sig_type=std_logic lab=REF}
C {lab_pin.sym} 980 720 0 1 {name=lpbiasd1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 750 2 0 {name=lpbiasd2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 720 2 0 {name=lpbiasd3 sig_type=std_logic lab=REF}
T {reference: four copies of three PMOS diodes 0.15/24 on four off PMOS 2.6/0.3; copies average the mismatch, one geometry keeps the corner tracking} 360 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Pclamp
l=0.5u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 270 2 0 {name=lpclamp0 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 300 0 1 {name=lpclamp1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1320 330 2 0 {name=lpclamp2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 300 2 0 {name=lpclamp3 sig_type=std_logic lab=VSSA}
T {clamp: follower on REF, long so its source voltage moves less with VSSA; 96u so VDDA - VSSA is 0.86 V at fs_hot, 1.08 V, and 0.92 V at ff_hot, 1.32 V} 1260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=Nref1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=lnref10 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 540 0 1 {name=lnref11 sig_type=std_logic lab=SLEEP_N}
C {lab_pin.sym} 20 570 2 0 {name=lnref12 sig_type=std_logic lab=REFS}
C {lab_pin.sym} 20 540 2 0 {name=lnref13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Nref2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 2 0 {name=lnref20 sig_type=std_logic lab=REFS}
C {lab_pin.sym} -20 660 0 1 {name=lnref21 sig_type=std_logic lab=SLEEP_N}
C {lab_pin.sym} 20 690 2 0 {name=lnref22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 660 2 0 {name=lnref23 sig_type=std_logic lab=VSS}
T {awake, holds REF at VSS, so the clamp starts retention on and never off; stacked so that it leaks less from REF} -40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 560 0 0 {name=Cstep1
model=cap_cmim
w=32.0e-6
l=32.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 530 2 0 {name=lcstep10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 590 2 0 {name=lcstep11 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1860 560 0 0 {name=Cstep2
model=cap_cmim
w=32.0e-6
l=32.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1860 530 2 0 {name=lcstep20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1860 590 2 0 {name=lcstep21 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2020 560 0 0 {name=Cstep3
model=cap_cmim
w=32.0e-6
l=32.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2020 530 2 0 {name=lcstep30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 590 2 0 {name=lcstep31 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2180 560 0 0 {name=Cstep4
model=cap_cmim
w=32.0e-6
l=32.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2180 530 2 0 {name=lcstep40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2180 590 2 0 {name=lcstep41 sig_type=std_logic lab=VSSA}
T {supply-step capacitor, 4 x 1.6 pF MIM from VSSA to VDDA: VSSA follows a fast VDDA step in part, so the cell voltage dips less before the clamp acts} 1660 640 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=SLEEP_N}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
