v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=det}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inj}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=fb}
C {opin.sym} -400 160 0 0 {name=p5 lab=sfo}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vpsrc}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcasp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vcasn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vfb}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vbp}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=fold}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=det}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, 25 uA in moderate inversion, 15 um2 gate near the noise optimum at 460 fF} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=2u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vpsrc}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=fold}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vdd}
T {input source, 18 um2 of gate at W/L 4.5, a quarter of the flicker noise per gm of a 1 um long source at the same overdrive} 260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=fold}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vcasp}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {fold cascode at 0.25 uA, long for output resistance} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vcasn}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {load cascode, weak inversion because out rests near 0.2 V at fast_hot} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=sink1}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {load sink, four vbn units in series give 0.25 uA} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=sink1}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=sink2}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=sink2}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=sink3}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=M5d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l29 lab=sink3}
C {lab_pin.sym} 300 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 340 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=Mf l=10u w=0.45u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=vfb}
C {lab_pin.sym} 660 330 0 1 {name=l35 lab=det}
C {lab_pin.sym} 660 300 0 1 {name=l36 lab=vss}
T {reset, three 0.15 um / 10 um fingers of the vfb replica unit, about 10 pA forward; more gate area injects more channel charge at wake} 580 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 300 0 0 {name=Cf model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 960 270 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 960 330 0 0 {name=l38 lab=det}
T {feedback 5 fF} 900 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 300 0 0 {name=Cinj model=cap_cmim w=1.77u l=1.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 270 0 0 {name=l39 lab=inj}
C {lab_pin.sym} 1280 330 0 0 {name=l40 lab=det}
T {test injection 5 fF} 1220 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=sfo}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=out}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=sfo}
T {follower in its own well, gain near 0.95} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7a l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=sfo}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdd}
T {follower source, two vbp units} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M7b l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 340 630 0 1 {name=l51 lab=sfo}
C {lab_pin.sym} 340 600 0 1 {name=l52 lab=vdd}
