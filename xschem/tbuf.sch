v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} 900 -400 0 0 {name=p2 lab=out}
C {ipin.sym} 900 -350 0 0 {name=p7 lab=fb}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Unity-gain test buffer} -400 -550 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M0 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 320 -280 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -250 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -220 0 1 {name=l4 lab=tail}
T {tail 2 uA, two vbp units} 360 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -70 0 1 {name=l8 lab=d1}
T {pair in weak inversion, bulk at source bootstraps the load on sh} 260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 520 -130 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 520 -100 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 520 -70 0 1 {name=l12 lab=out}
T {matched to M1, gate tied to out at the top level} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M3 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=d1}
C {lab_pin.sym} 220 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l16 lab=vss}
T {long mirror, out swings down to 0.15 V} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M4 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 520 70 0 1 {name=l18 lab=out}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=vss}
T {matched to M3} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 100 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l21 lab=out}
C {lab_pin.sym} 700 130 0 0 {name=l22 lab=vss}
T {wire to the pad} 720 80 0 0 0.2 0.2 {}
