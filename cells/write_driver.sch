v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {write_driver.sch : write driver and transmission-gate write mux of one bit} 0 -300 0 0 0.5 0.5 {}
T {The side written high is held at VDD through a PMOS pull-up and the PMOS half of the mux,} 0 -260 0 0 0.3 0.3 {}
T {because an NMOS mux alone passes VDD less a threshold and the cell pulls that bitline down} 0 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NM0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=BL0}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {write mux NMOS, with the pull-down empties the bitline before WL rises} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=NM1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {write mux NMOS, with the pull-down empties the bitline before WL rises} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=NM2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {write mux NMOS, with the pull-down empties the bitline before WL rises} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NM3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {write mux NMOS, with the pull-down empties the bitline before WL rises} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=NPD0
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 2 0 {name=l17 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=PDBL}
C {lab_pin.sym} 20 330 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {writes 0, as wide as the mux} -40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=NPD1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 2 0 {name=l21 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 380 300 0 1 {name=l22 sig_type=std_logic lab=PDBLB}
C {lab_pin.sym} 420 330 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {writes 1, as wide as the mux} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=PH0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=PDBL}
C {lab_pin.sym} 820 330 2 0 {name=l27 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 820 300 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {pulls WBL to VDD unless it is written low, against two access devices of the cell} 760 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=PH1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 1 {name=l30 sig_type=std_logic lab=PDBLB}
C {lab_pin.sym} 1220 330 2 0 {name=l31 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1220 300 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {pulls WBLB to VDD unless it is written low, against two access devices of the cell} 1160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NI
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 2 0 {name=l33 sig_type=std_logic lab=DN}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 630 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {data inverter} -40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=PI
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 600 0 1 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 630 2 0 {name=l39 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {data inverter} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=NG0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 2 0 {name=l41 sig_type=std_logic lab=PDBLB}
C {lab_pin.sym} 780 600 0 1 {name=l42 sig_type=std_logic lab=DN}
C {lab_pin.sym} 820 630 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {PDBLB = D and WDEN} 760 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=NG1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 2 0 {name=l45 sig_type=std_logic lab=PDBLB}
C {lab_pin.sym} 1180 600 0 1 {name=l46 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} 1220 630 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {PDBLB = D and WDEN} 1160 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=PG0
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 900 0 1 {name=l50 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} 20 930 2 0 {name=l51 sig_type=std_logic lab=GX0}
C {lab_pin.sym} 20 900 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {series PMOS, twice the NMOS} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=PG1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 870 2 0 {name=l53 sig_type=std_logic lab=GX0}
C {lab_pin.sym} 380 900 0 1 {name=l54 sig_type=std_logic lab=DN}
C {lab_pin.sym} 420 930 2 0 {name=l55 sig_type=std_logic lab=PDBLB}
C {lab_pin.sym} 420 900 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {series PMOS, twice the NMOS} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=NG2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 2 0 {name=l57 sig_type=std_logic lab=PDBL}
C {lab_pin.sym} 780 900 0 1 {name=l58 sig_type=std_logic lab=D}
C {lab_pin.sym} 820 930 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {PDBL = not D and WDEN} 760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=NG3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 870 2 0 {name=l61 sig_type=std_logic lab=PDBL}
C {lab_pin.sym} 1180 900 0 1 {name=l62 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} 1220 930 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {PDBL = not D and WDEN} 1160 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=PG2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 1 {name=l66 sig_type=std_logic lab=WDEN_N}
C {lab_pin.sym} 20 1230 2 0 {name=l67 sig_type=std_logic lab=GX1}
C {lab_pin.sym} 20 1200 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {series PMOS, twice the NMOS} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=PG3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 2 0 {name=l69 sig_type=std_logic lab=GX1}
C {lab_pin.sym} 380 1200 0 1 {name=l70 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 1230 2 0 {name=l71 sig_type=std_logic lab=PDBL}
C {lab_pin.sym} 420 1200 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {series PMOS, twice the NMOS} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=PM0
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 2 0 {name=l101 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 1500 0 1 {name=l102 sig_type=std_logic lab=WSELN0}
C {lab_pin.sym} 20 1530 2 0 {name=l103 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 20 1500 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {write mux PMOS, in series with the pull-up, so twice the NMOS} -40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=PM1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1470 2 0 {name=l105 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 380 1500 0 1 {name=l106 sig_type=std_logic lab=WSELN0}
C {lab_pin.sym} 420 1530 2 0 {name=l107 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} 420 1500 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {write mux PMOS, in series with the pull-up, so twice the NMOS} 360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=PM2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1470 2 0 {name=l109 sig_type=std_logic lab=WBL}
C {lab_pin.sym} 780 1500 0 1 {name=l110 sig_type=std_logic lab=WSELN1}
C {lab_pin.sym} 820 1530 2 0 {name=l111 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 820 1500 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {write mux PMOS, in series with the pull-up, so twice the NMOS} 760 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=PM3
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 2 0 {name=l113 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 1180 1500 0 1 {name=l114 sig_type=std_logic lab=WSELN1}
C {lab_pin.sym} 1220 1530 2 0 {name=l115 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 1220 1500 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {write mux PMOS, in series with the pull-up, so twice the NMOS} 1160 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=NS0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 2 0 {name=l117 sig_type=std_logic lab=WSELN0}
C {lab_pin.sym} -20 1800 0 1 {name=l118 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 20 1830 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {select inverter for the PMOS half of the mux} -40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=PS0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1770 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1800 0 1 {name=l122 sig_type=std_logic lab=WSEL0}
C {lab_pin.sym} 420 1830 2 0 {name=l123 sig_type=std_logic lab=WSELN0}
C {lab_pin.sym} 420 1800 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {select inverter for the PMOS half of the mux} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=NS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1770 2 0 {name=l125 sig_type=std_logic lab=WSELN1}
C {lab_pin.sym} 780 1800 0 1 {name=l126 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} 820 1830 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {select inverter for the PMOS half of the mux} 760 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=PS1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1800 0 1 {name=l130 sig_type=std_logic lab=WSEL1}
C {lab_pin.sym} 1220 1830 2 0 {name=l131 sig_type=std_logic lab=WSELN1}
C {lab_pin.sym} 1220 1800 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {select inverter for the PMOS half of the mux} 1160 1860 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=WSEL0}
C {iopin.sym} -300 40 0 0 {name=p2 lab=WSEL1}
C {iopin.sym} -300 80 0 0 {name=p3 lab=WDEN_N}
C {iopin.sym} -300 120 0 0 {name=p4 lab=D}
C {iopin.sym} -300 160 0 0 {name=p5 lab=BL0}
C {iopin.sym} -300 200 0 0 {name=p6 lab=BLB0}
C {iopin.sym} -300 240 0 0 {name=p7 lab=BL1}
C {iopin.sym} -300 280 0 0 {name=p8 lab=BLB1}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
