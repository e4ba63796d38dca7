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
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=Rs w=0.5e-6 l=63.2u model=rppd body=vss spiceprefix=X b=5 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -400 30 0 0 {name=l2 lab=nrs}
T {Rs 197 kohm, 0.79 us on C1 with the 27 kohm follower} -380 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 0 0 0 {name=C1 model=cap_cmim w=48.44u l=48.44u m=1 spiceprefix=X}
C {lab_pin.sym} -250 -30 0 0 {name=l3 lab=vm}
C {lab_pin.sym} -250 30 0 0 {name=l4 lab=nrs}
T {C1 3.5 pF, C1/C2 of 7.1 puts 490 mV/fC mid-window, blocks the CSA level} -230 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 0 0 0 {name=Rf w=0.5e-6 l=86.2u model=rppd body=vss spiceprefix=X b=35 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l5 lab=fb}
C {lab_pin.sym} -100 30 0 0 {name=l6 lab=vm}
T {Rf 1.59 Mohm, 0.79 us with C2, peaking 0.91 us with the poly and OTA delay} -80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 0 0 0 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 50 -30 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 50 30 0 0 {name=l8 lab=fb}
T {C2 0.5 pF, large against the vm wire} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 250 0 0 {name=Cw1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -400 220 0 0 {name=l9 lab=nrs}
C {lab_pin.sym} -400 280 0 0 {name=l10 lab=vss}
T {C1 bottom plate and wire} -380 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 250 0 0 {name=Cw2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -250 220 0 0 {name=l11 lab=vm}
C {lab_pin.sym} -250 280 0 0 {name=l12 lab=vss}
T {summing node wire} -230 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 250 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -100 220 0 0 {name=l13 lab=out}
C {lab_pin.sym} -100 280 0 0 {name=l14 lab=vss}
T {output wire} -80 230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rz w=0.5e-6 l=38.9u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 900 70 0 0 {name=l45 lab=nz}
C {lab_pin.sym} 900 130 0 0 {name=l46 lab=out}
T {Rz 100 kohm, left-half-plane zero near the 6 MHz crossing, 65 degrees with the channel load} 920 80 0 0 0.2 0.2 {}
