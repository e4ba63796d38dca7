v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=in}
C {opin.sym} 1400 -500 0 0 {name=p2 lab=out}
C {iopin.sym} 1400 -450 0 0 {name=p3 lab=fb}
C {ipin.sym} -600 -450 0 0 {name=p4 lab=vbl}
C {ipin.sym} -600 -400 0 0 {name=p5 lab=vbn}
C {ipin.sym} -600 -350 0 0 {name=p6 lab=vbp}
C {iopin.sym} -600 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -250 0 0 {name=p8 lab=vss}
T {CR-RC shaper} -600 -650 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=C1 model=cap_cmim w=48.44u l=48.44u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -30 0 0 {name=l3 lab=vm}
C {lab_pin.sym} -250 30 0 0 {name=l4 lab=nrs}
T {C1 3.5 pF, C1/C2 of 7.1 puts 490 mV/fC mid-window, blocks the CSA level} -230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 0 0 0 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 50 -30 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 50 30 0 0 {name=l8 lab=fb}
T {C2 0.5 pF, large against the vm wire} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=M0 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 520 -280 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 520 -250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 520 -220 0 1 {name=l18 lab=tail}
T {tail 2 uA, two vbp units} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l19 lab=vm}
C {lab_pin.sym} 420 -130 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 420 -100 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 420 -70 0 1 {name=l22 lab=d1}
T {pair in weak inversion, 1 mV offset, bulk at source for headroom} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l23 lab=vbl}
C {lab_pin.sym} 720 -130 0 1 {name=l24 lab=tail}
C {lab_pin.sym} 720 -100 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 720 -70 0 1 {name=l26 lab=d2}
T {matched to M1} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 420 70 0 1 {name=l28 lab=d1}
C {lab_pin.sym} 420 130 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l30 lab=vss}
T {long mirror, low gm against the pair} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 720 70 0 1 {name=l32 lab=d2}
C {lab_pin.sym} 720 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l34 lab=vss}
T {matched to M3} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M5 l=2u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -250 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 1120 -280 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1120 -250 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 -220 0 1 {name=l38 lab=out}
T {output source 3 uA, three vbp units} 1160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M6 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 1120 70 0 1 {name=l40 lab=out}
C {lab_pin.sym} 1120 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l42 lab=vss}
T {sink, short for gm into the sh load} 1160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=Cc model=cap_cmim w=15.22u l=15.22u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 900 -70 0 0 {name=l44 lab=nz}
T {Miller 0.35 pF} 920 -120 0 0 0.2 0.2 {}
T {rppd unit 111 kohm: w 0.5 um, l 109 um, b 1} -600 250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=Rs1 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l100 lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l101 lab=nrs1}
T {unit} -380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 130 0 0 {name=Rs2 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -400 100 0 0 {name=l102 lab=nrs1}
C {lab_pin.sym} -400 160 0 0 {name=l103 lab=nrs}
T {unit} -380 110 0 0 0.2 0.2 {}
T {Rs 222 kohm, two units, 0.87 us on C1 with the 27 kohm follower} -600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 400 0 0 {name=Rf1 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -400 370 0 0 {name=l104 lab=fb}
C {lab_pin.sym} -400 430 0 0 {name=l105 lab=nrf1}
T {unit} -380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -270 400 0 0 {name=Rf2 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -270 370 0 0 {name=l106 lab=nrf1}
C {lab_pin.sym} -270 430 0 0 {name=l107 lab=nrf2}
T {unit} -250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -140 400 0 0 {name=Rf3 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -140 370 0 0 {name=l108 lab=nrf2}
C {lab_pin.sym} -140 430 0 0 {name=l109 lab=nrf3}
T {unit} -120 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -10 400 0 0 {name=Rf4 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} -10 370 0 0 {name=l110 lab=nrf3}
C {lab_pin.sym} -10 430 0 0 {name=l111 lab=nrf4}
T {unit} 10 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=Rf5 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 120 370 0 0 {name=l112 lab=nrf4}
C {lab_pin.sym} 120 430 0 0 {name=l113 lab=nrf5}
T {unit} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 400 0 0 {name=Rf6 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 250 370 0 0 {name=l114 lab=nrf5}
C {lab_pin.sym} 250 430 0 0 {name=l115 lab=nrf6}
T {unit} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 400 0 0 {name=Rf7 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 380 370 0 0 {name=l116 lab=nrf6}
C {lab_pin.sym} 380 430 0 0 {name=l117 lab=nrf7}
T {unit} 400 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 510 400 0 0 {name=Rf8 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 510 370 0 0 {name=l118 lab=nrf7}
C {lab_pin.sym} 510 430 0 0 {name=l119 lab=nrf8}
T {unit} 530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=Rf9 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 640 370 0 0 {name=l120 lab=nrf8}
C {lab_pin.sym} 640 430 0 0 {name=l121 lab=nrf9}
T {unit} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 770 400 0 0 {name=Rf10 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 770 370 0 0 {name=l122 lab=nrf9}
C {lab_pin.sym} 770 430 0 0 {name=l123 lab=nrf10}
T {unit} 790 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=Rf11 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l124 lab=nrf10}
C {lab_pin.sym} 900 430 0 0 {name=l125 lab=nrf11}
T {unit} 920 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1030 400 0 0 {name=Rf12 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1030 370 0 0 {name=l126 lab=nrf11}
C {lab_pin.sym} 1030 430 0 0 {name=l127 lab=nrf12}
T {unit} 1050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 400 0 0 {name=Rf13 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1160 370 0 0 {name=l128 lab=nrf12}
C {lab_pin.sym} 1160 430 0 0 {name=l129 lab=nrf13}
T {unit} 1180 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1290 400 0 0 {name=Rf14 w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1290 370 0 0 {name=l130 lab=nrf13}
C {lab_pin.sym} 1290 430 0 0 {name=l131 lab=vm}
T {unit} 1310 380 0 0 0.2 0.2 {}
T {Rf 1.56 Mohm, fourteen units, 0.78 us with C2. Their poly capacitance, spread along the chain, raises the peak, so Rf is lower than one resistor would be} -400 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rz w=0.5e-6 l=109u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l132 lab=nz}
C {lab_pin.sym} 900 130 0 0 {name=l133 lab=out}
T {unit} 920 80 0 0 0.2 0.2 {}
T {Rz 111 kohm, left-half-plane zero near the 6 MHz crossing} 900 160 0 0 0.2 0.2 {}
