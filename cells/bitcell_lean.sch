v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bitcell_lean.sch : RHIRS-12T cell for retention bias} 0 -300 0 0 0.5 0.5 {}
T {N1 to N4 at minimum length: longer NMOS leak more on this kit} 0 -260 0 0 0.3 0.3 {}
T {NMOS sources on VSSA, bodies on VSS, so retention bias adds body effect} 0 -230 0 0 0.3 0.3 {}
T {MIM plates on VSS, never VSSA: a falling VSSA would kick every S node at 1} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1
l=0.55u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=QB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {Q-QB latch, long gate cuts the off leakage of retention} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=P2
l=0.55u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 2 0 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 420 -30 2 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {Q-QB latch, long gate cuts the off leakage of retention} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P3
l=0.35u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 2 0 {name=l9 sig_type=std_logic lab=S0}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 -30 2 0 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {S pull-up, recharges S0 and its MIM after a 1-to-0 strike; long gate leaks less for the drive} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=P4
l=0.35u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 2 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1220 -30 2 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VDDA}
T {S pull-up, recharges S1 and its MIM after a 1-to-0 strike; long gate leaks less for the drive} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=N1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {S clamp, with the MIM holds a lifted S1 at ss_cold in retention} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=N2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=S0}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=S1}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {S clamp, with the MIM holds a lifted S0 at ss_cold in retention} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=N3
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 330 2 0 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 820 300 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {Q pull-down, narrow so a clamped S1 cannot pull QB} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=N4
l=0.13u
w=0.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1220 330 2 0 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {Q pull-down, narrow so a clamped S0 cannot pull Q} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=N5
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=S0}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 630 2 0 {name=l35 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {access, 0.25u by 0.2u for the read-current sigma, weaker than N1 to N4; WL below VSSA in retention hides the long-gate leakage} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=N6
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 2 0 {name=l37 sig_type=std_logic lab=S1}
C {lab_pin.sym} 380 600 0 1 {name=l38 sig_type=std_logic lab=WL}
C {lab_pin.sym} 420 630 2 0 {name=l39 sig_type=std_logic lab=BL}
C {lab_pin.sym} 420 600 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {access, 0.25u by 0.2u for the read-current sigma, weaker than N1 to N4; WL below VSSA in retention hides the long-gate leakage} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=N7
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 780 600 0 1 {name=l42 sig_type=std_logic lab=WL}
C {lab_pin.sym} 820 630 2 0 {name=l43 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 820 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {access, 0.25u by 0.2u for the read-current sigma, weaker than N1 to N4; WL below VSSA in retention hides the long-gate leakage} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=N8
l=0.2u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l45 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 600 0 1 {name=l46 sig_type=std_logic lab=WL}
C {lab_pin.sym} 1220 630 2 0 {name=l47 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1220 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {access, 0.25u by 0.2u for the read-current sigma, weaker than N1 to N4; WL below VSSA in retention hides the long-gate leakage} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C0
model=cap_cmim
w=3.8e-6
l=3.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 270 2 0 {name=l49 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1600 330 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {22 fF over the cell: clamps a lifted S0, capped by the 1-to-0 recovery at fs_hot} 1560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C1
model=cap_cmim
w=3.8e-6
l=3.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 270 2 0 {name=l51 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2000 330 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {22 fF over the cell: clamps a lifted S1, capped by the 1-to-0 recovery at fs_hot} 1960 360 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=BL}
C {iopin.sym} -300 80 0 0 {name=p3 lab=BLB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSSA}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
