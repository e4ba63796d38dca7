v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 40 0 0 {name=p2 lab=pd}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 160 0 0 {name=p5 lab=vunit}
C {opin.sym} -400 200 0 0 {name=p6 lab=vhys}
C {opin.sym} -400 240 0 0 {name=p7 lab=vbl}
C {opin.sym} -400 280 0 0 {name=p8 lab=vpsrc}
C {opin.sym} -400 320 0 0 {name=p9 lab=vcasp}
C {opin.sym} -400 360 0 0 {name=p10 lab=vcasn}
C {opin.sym} -400 400 0 0 {name=p11 lab=vfb}
C {opin.sym} -400 440 0 0 {name=p12 lab=vfbr}
C {ipin.sym} -400 480 0 0 {name=p13 lab=vfbr_fb}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {power-down inverter} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MNinv l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPtim l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=tcap}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdd}
T {wake timer charge, about 30 nA from vbp} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNtim l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=tcap}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {timer reset in power-down} 900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=Ctim model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 lab=tcap}
C {lab_pin.sym} 1280 30 0 0 {name=l18 lab=vss}
T {timer cap, hold ends about 10 us after PD falls} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPhold l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=tcap}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=vdd}
T {long inverter limits crowbar current on the slow ramp} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNhold l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=hold}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=tcap}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 300 0 0 {name=MPholdb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 300 300 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 340 330 0 1 {name=l29 lab=holdb}
C {lab_pin.sym} 340 300 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 300 0 0 {name=MNholdb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=holdb}
C {lab_pin.sym} 620 300 0 0 {name=l32 lab=hold}
C {lab_pin.sym} 660 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNpass l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=ibias}
C {lab_pin.sym} 1580 300 0 0 {name=l44 lab=pdb}
C {lab_pin.sym} 1620 330 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 1620 300 0 1 {name=l46 lab=vss}
T {reference switch} 1540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNpdi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {IBIAS goes to VSS in power-down} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=MNpdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 300 600 0 0 {name=l52 lab=pd}
C {lab_pin.sym} 340 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l54 lab=vss}
T {power-down clamp} 260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 600 0 0 {name=MNbp l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 660 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l58 lab=vss}
T {vbp branch 1 uA} 580 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MPbp l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=l60 lab=vbp}
C {lab_pin.sym} 980 630 0 1 {name=l61 lab=vbp}
C {lab_pin.sym} 980 600 0 1 {name=l62 lab=vdd}
T {vbp diode} 900 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 600 0 0 {name=MPpdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1260 600 0 0 {name=l64 lab=pdb}
C {lab_pin.sym} 1300 630 0 1 {name=l65 lab=vbp}
C {lab_pin.sym} 1300 600 0 1 {name=l66 lab=vdd}
T {power-down clamp} 1220 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNps l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l67 lab=vpd}
C {lab_pin.sym} 1580 600 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 1620 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l70 lab=vss}
T {input source reference 1 uA} 1540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPps l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=vpd}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=vpd}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=vdd}
T {diode at the L of M2, ratio 30} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 900 0 0 {name=MPpu l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 300 900 0 0 {name=l76 lab=pdb}
C {lab_pin.sym} 340 930 0 1 {name=l77 lab=vpd}
C {lab_pin.sym} 340 900 0 1 {name=l78 lab=vdd}
T {power-down pull-up} 260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cps model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l91 lab=vpsrc}
C {lab_pin.sym} 1600 930 0 0 {name=l92 lab=vdd}
T {2.4 pF, filter pole near 4 kHz at tt} 1540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPbyp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=vpd}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=holdb}
C {lab_pin.sym} 20 1230 0 1 {name=l95 lab=vpsrc}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vdd}
T {bypass during power-down and hold, so vpsrc settles in microseconds} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1200 0 0 {name=MPcpa l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l97 lab=mpcp1}
C {lab_pin.sym} 300 1200 0 0 {name=l98 lab=vbp}
C {lab_pin.sym} 340 1230 0 1 {name=l99 lab=vcasp}
C {lab_pin.sym} 340 1200 0 1 {name=l100 lab=vdd}
T {vcasp feed, four vbp units in series for 0.25 uA} 260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MPcpb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l101 lab=mpcp2}
C {lab_pin.sym} 620 1200 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 660 1230 0 1 {name=l103 lab=mpcp1}
C {lab_pin.sym} 660 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPcpc l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l105 lab=mpcp3}
C {lab_pin.sym} 940 1200 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 980 1230 0 1 {name=l107 lab=mpcp2}
C {lab_pin.sym} 980 1200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MPcpd l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1260 1200 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1300 1230 0 1 {name=l111 lab=mpcp3}
C {lab_pin.sym} 1300 1200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNcp l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=vcasp}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=vcasp}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=vss}
T {vcasp diode, puts the fold near 0.6 V where gate current is small} 1540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPcna l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l117 lab=mpcn1}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=vcasn}
C {lab_pin.sym} 20 1500 0 1 {name=l120 lab=vdd}
T {vcasn feed, 0.25 uA} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1500 0 0 {name=MPcnb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 1 {name=l121 lab=mpcn2}
C {lab_pin.sym} 300 1500 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 340 1530 0 1 {name=l123 lab=mpcn1}
C {lab_pin.sym} 340 1500 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1500 0 0 {name=MPcnc l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 1 {name=l125 lab=mpcn3}
C {lab_pin.sym} 620 1500 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 660 1530 0 1 {name=l127 lab=mpcn2}
C {lab_pin.sym} 660 1500 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1500 0 0 {name=MPcnd l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 940 1500 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 980 1530 0 1 {name=l131 lab=mpcn3}
C {lab_pin.sym} 980 1500 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=MNcn l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 1 {name=l133 lab=vcasn}
C {lab_pin.sym} 1260 1500 0 0 {name=l134 lab=vcasn}
C {lab_pin.sym} 1300 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1300 1500 0 1 {name=l136 lab=vss}
T {vcasn diode, narrow to leave the load sink 0.12 V} 1220 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3000 0 0 {name=MNpdu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2970 0 1 {name=l308 lab=vunit}
C {lab_pin.sym} 620 3000 0 0 {name=l309 lab=pd}
C {lab_pin.sym} 660 3030 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 660 3000 0 1 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3000 0 0 {name=MPhys l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2970 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 940 3000 0 0 {name=l313 lab=vbp}
C {lab_pin.sym} 980 3030 0 1 {name=l314 lab=vhys}
C {lab_pin.sym} 980 3000 0 1 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3000 0 0 {name=MNhys l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 1 {name=l316 lab=vhys}
C {lab_pin.sym} 1260 3000 0 0 {name=l317 lab=vhys}
C {lab_pin.sym} 1300 3030 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1300 3000 0 1 {name=l319 lab=vss}
T {own diode for the hysteresis unit, whose drain swings with dout} 1220 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MNpdh l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l320 lab=vhys}
C {lab_pin.sym} 1580 3000 0 0 {name=l321 lab=pd}
C {lab_pin.sym} 1620 3030 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 1620 3000 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=MPrg l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l325 lab=vbp}
C {lab_pin.sym} 20 3330 0 1 {name=l326 lab=vgn}
C {lab_pin.sym} 20 3300 0 1 {name=l327 lab=vdd}
T {pseudo-resistor bias, about 10 nA} -60 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3300 0 0 {name=MNgr l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3270 0 1 {name=l328 lab=vgn}
C {lab_pin.sym} 300 3300 0 0 {name=l329 lab=vgn}
C {lab_pin.sym} 340 3330 0 1 {name=l330 lab=vpd}
C {lab_pin.sym} 340 3300 0 1 {name=l331 lab=vss}
T {gate reference one Vgs above vpd} 260 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3300 0 0 {name=MNres l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3270 0 1 {name=l332 lab=vpd}
C {lab_pin.sym} 620 3300 0 0 {name=l333 lab=vgn}
C {lab_pin.sym} 660 3330 0 1 {name=l334 lab=vpsrc}
C {lab_pin.sym} 660 3300 0 1 {name=l335 lab=vss}
T {pseudo-resistor, about 18 Mohm at tt} 580 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3300 0 0 {name=MNbyp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3270 0 1 {name=l336 lab=vpd}
C {lab_pin.sym} 940 3300 0 0 {name=l337 lab=hold}
C {lab_pin.sym} 980 3330 0 1 {name=l338 lab=vpsrc}
C {lab_pin.sym} 980 3300 0 1 {name=l339 lab=vss}
T {bypass at low vpd, with MPbyp} 900 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3300 0 0 {name=MPin l=1u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3270 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 1260 3300 0 0 {name=l341 lab=vpsrc}
C {lab_pin.sym} 1300 3330 0 1 {name=l342 lab=fr}
C {lab_pin.sym} 1300 3300 0 1 {name=l343 lab=vdd}
T {one sixth of M2} 1220 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=M1r l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l344 lab=fr}
C {lab_pin.sym} 1580 3300 0 0 {name=l345 lab=detr}
C {lab_pin.sym} 1620 3330 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 1620 3300 0 1 {name=l347 lab=vss}
T {one finger of M1, same current density} 1540 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPcr l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l348 lab=fr}
C {lab_pin.sym} -20 3600 0 0 {name=l349 lab=vcasp}
C {lab_pin.sym} 20 3630 0 1 {name=l350 lab=detr}
C {lab_pin.sym} 20 3600 0 1 {name=l351 lab=vdd}
T {one finger of M3, holds fr at the fold level} -60 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3600 0 0 {name=MNcr0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3570 0 1 {name=l352 lab=detr}
C {lab_pin.sym} 300 3600 0 0 {name=l353 lab=vbn}
C {lab_pin.sym} 340 3630 0 1 {name=l354 lab=mncr1}
C {lab_pin.sym} 340 3600 0 1 {name=l355 lab=vss}
T {copy of the M5 sink} 260 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3600 0 0 {name=MNcr1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 3570 0 1 {name=l356 lab=mncr1}
C {lab_pin.sym} 620 3600 0 0 {name=l357 lab=vbn}
C {lab_pin.sym} 660 3630 0 1 {name=l358 lab=mncr2}
C {lab_pin.sym} 660 3600 0 1 {name=l359 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3600 0 0 {name=MNcr2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3570 0 1 {name=l360 lab=mncr2}
C {lab_pin.sym} 940 3600 0 0 {name=l361 lab=vbn}
C {lab_pin.sym} 980 3630 0 1 {name=l362 lab=mncr3}
C {lab_pin.sym} 980 3600 0 1 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3600 0 0 {name=MNcr3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3570 0 1 {name=l364 lab=mncr3}
C {lab_pin.sym} 1260 3600 0 0 {name=l365 lab=vbn}
C {lab_pin.sym} 1300 3630 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 1300 3600 0 1 {name=l367 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 3600 0 0 {name=Cm model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l368 lab=detr}
C {lab_pin.sym} 1600 3630 0 0 {name=l369 lab=fr}
T {Miller capacitor, damps the replica branch} 1540 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=Cwdetr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l370 lab=detr}
C {lab_pin.sym} 0 3930 0 0 {name=l371 lab=vss}
T {detr wire} -60 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3900 0 0 {name=Mfr l=10u w=4.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3870 0 1 {name=l372 lab=dr}
C {lab_pin.sym} 300 3900 0 0 {name=l373 lab=vfbr_fb}
C {lab_pin.sym} 340 3930 0 1 {name=l374 lab=detr}
C {lab_pin.sym} 340 3900 0 1 {name=l375 lab=vss}
T {gate port, tied to vfbr at the top level; thirty Mf fingers at ten times the Mf current} 260 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3900 0 0 {name=MPdrl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3870 0 1 {name=l376 lab=dr}
C {lab_pin.sym} 620 3900 0 0 {name=l377 lab=pdb}
C {lab_pin.sym} 660 3930 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 660 3900 0 1 {name=l379 lab=vdd}
T {pulls dr low in power-down, reverse biased in operation} 580 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 3900 0 0 {name=Cwdr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 3870 0 0 {name=l380 lab=dr}
C {lab_pin.sym} 960 3930 0 0 {name=l381 lab=vss}
T {dr wire} 900 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3900 0 0 {name=MPqa0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3870 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 1260 3900 0 0 {name=l383 lab=vbp}
C {lab_pin.sym} 1300 3930 0 1 {name=l384 lab=mpqa1}
C {lab_pin.sym} 1300 3900 0 1 {name=l385 lab=vdd}
T {four vbp units in series} 1220 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3900 0 0 {name=MPqa1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 1 {name=l386 lab=mpqa1}
C {lab_pin.sym} 1580 3900 0 0 {name=l387 lab=vbp}
C {lab_pin.sym} 1620 3930 0 1 {name=l388 lab=mpqa2}
C {lab_pin.sym} 1620 3900 0 1 {name=l389 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MPqa2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l390 lab=mpqa2}
C {lab_pin.sym} -20 4200 0 0 {name=l391 lab=vbp}
C {lab_pin.sym} 20 4230 0 1 {name=l392 lab=mpqa3}
C {lab_pin.sym} 20 4200 0 1 {name=l393 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4200 0 0 {name=MPqa3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4170 0 1 {name=l394 lab=mpqa3}
C {lab_pin.sym} 300 4200 0 0 {name=l395 lab=vbp}
C {lab_pin.sym} 340 4230 0 1 {name=l396 lab=vrn}
C {lab_pin.sym} 340 4200 0 1 {name=l397 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4200 0 0 {name=MNqd0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4170 0 1 {name=l398 lab=vrn}
C {lab_pin.sym} 620 4200 0 0 {name=l399 lab=vrn}
C {lab_pin.sym} 660 4230 0 1 {name=l400 lab=vss}
C {lab_pin.sym} 660 4200 0 1 {name=l401 lab=vss}
T {vrn diode, five units} 580 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4200 0 0 {name=MNqd1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4170 0 1 {name=l402 lab=vrn}
C {lab_pin.sym} 940 4200 0 0 {name=l403 lab=vrn}
C {lab_pin.sym} 980 4230 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 980 4200 0 1 {name=l405 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4200 0 0 {name=MNqd2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4170 0 1 {name=l406 lab=vrn}
C {lab_pin.sym} 1260 4200 0 0 {name=l407 lab=vrn}
C {lab_pin.sym} 1300 4230 0 1 {name=l408 lab=vss}
C {lab_pin.sym} 1300 4200 0 1 {name=l409 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4200 0 0 {name=MNqd3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4170 0 1 {name=l410 lab=vrn}
C {lab_pin.sym} 1580 4200 0 0 {name=l411 lab=vrn}
C {lab_pin.sym} 1620 4230 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 1620 4200 0 1 {name=l413 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MNqd4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=l414 lab=vrn}
C {lab_pin.sym} -20 4500 0 0 {name=l415 lab=vrn}
C {lab_pin.sym} 20 4530 0 1 {name=l416 lab=vss}
C {lab_pin.sym} 20 4500 0 1 {name=l417 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4500 0 0 {name=MNqs0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4470 0 1 {name=l418 lab=vrp}
C {lab_pin.sym} 300 4500 0 0 {name=l419 lab=vrn}
C {lab_pin.sym} 340 4530 0 1 {name=l420 lab=mnqs1}
C {lab_pin.sym} 340 4500 0 1 {name=l421 lab=vss}
T {seven units in series, 1/35} 260 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4500 0 0 {name=MNqs1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4470 0 1 {name=l422 lab=mnqs1}
C {lab_pin.sym} 620 4500 0 0 {name=l423 lab=vrn}
C {lab_pin.sym} 660 4530 0 1 {name=l424 lab=mnqs2}
C {lab_pin.sym} 660 4500 0 1 {name=l425 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4500 0 0 {name=MNqs2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4470 0 1 {name=l426 lab=mnqs2}
C {lab_pin.sym} 940 4500 0 0 {name=l427 lab=vrn}
C {lab_pin.sym} 980 4530 0 1 {name=l428 lab=mnqs3}
C {lab_pin.sym} 980 4500 0 1 {name=l429 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4500 0 0 {name=MNqs3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4470 0 1 {name=l430 lab=mnqs3}
C {lab_pin.sym} 1260 4500 0 0 {name=l431 lab=vrn}
C {lab_pin.sym} 1300 4530 0 1 {name=l432 lab=mnqs4}
C {lab_pin.sym} 1300 4500 0 1 {name=l433 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4500 0 0 {name=MNqs4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4470 0 1 {name=l434 lab=mnqs4}
C {lab_pin.sym} 1580 4500 0 0 {name=l435 lab=vrn}
C {lab_pin.sym} 1620 4530 0 1 {name=l436 lab=mnqs5}
C {lab_pin.sym} 1620 4500 0 1 {name=l437 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MNqs5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l438 lab=mnqs5}
C {lab_pin.sym} -20 4800 0 0 {name=l439 lab=vrn}
C {lab_pin.sym} 20 4830 0 1 {name=l440 lab=mnqs6}
C {lab_pin.sym} 20 4800 0 1 {name=l441 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4800 0 0 {name=MNqs6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4770 0 1 {name=l442 lab=mnqs6}
C {lab_pin.sym} 300 4800 0 0 {name=l443 lab=vrn}
C {lab_pin.sym} 340 4830 0 1 {name=l444 lab=vss}
C {lab_pin.sym} 340 4800 0 1 {name=l445 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4800 0 0 {name=MPqd0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4770 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 620 4800 0 0 {name=l447 lab=vrp}
C {lab_pin.sym} 660 4830 0 1 {name=l448 lab=vrp}
C {lab_pin.sym} 660 4800 0 1 {name=l449 lab=vdd}
T {vrp diode, ten units} 580 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4800 0 0 {name=MPqd1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4770 0 1 {name=l450 lab=vdd}
C {lab_pin.sym} 940 4800 0 0 {name=l451 lab=vrp}
C {lab_pin.sym} 980 4830 0 1 {name=l452 lab=vrp}
C {lab_pin.sym} 980 4800 0 1 {name=l453 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 4800 0 0 {name=MPqd2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 4770 0 1 {name=l454 lab=vdd}
C {lab_pin.sym} 1260 4800 0 0 {name=l455 lab=vrp}
C {lab_pin.sym} 1300 4830 0 1 {name=l456 lab=vrp}
C {lab_pin.sym} 1300 4800 0 1 {name=l457 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4800 0 0 {name=MPqd3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4770 0 1 {name=l458 lab=vdd}
C {lab_pin.sym} 1580 4800 0 0 {name=l459 lab=vrp}
C {lab_pin.sym} 1620 4830 0 1 {name=l460 lab=vrp}
C {lab_pin.sym} 1620 4800 0 1 {name=l461 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5100 0 0 {name=MPqd4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l462 lab=vdd}
C {lab_pin.sym} -20 5100 0 0 {name=l463 lab=vrp}
C {lab_pin.sym} 20 5130 0 1 {name=l464 lab=vrp}
C {lab_pin.sym} 20 5100 0 1 {name=l465 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 5100 0 0 {name=MPqd5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 5070 0 1 {name=l466 lab=vdd}
C {lab_pin.sym} 300 5100 0 0 {name=l467 lab=vrp}
C {lab_pin.sym} 340 5130 0 1 {name=l468 lab=vrp}
C {lab_pin.sym} 340 5100 0 1 {name=l469 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5100 0 0 {name=MPqd6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5070 0 1 {name=l470 lab=vdd}
C {lab_pin.sym} 620 5100 0 0 {name=l471 lab=vrp}
C {lab_pin.sym} 660 5130 0 1 {name=l472 lab=vrp}
C {lab_pin.sym} 660 5100 0 1 {name=l473 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5100 0 0 {name=MPqd7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5070 0 1 {name=l474 lab=vdd}
C {lab_pin.sym} 940 5100 0 0 {name=l475 lab=vrp}
C {lab_pin.sym} 980 5130 0 1 {name=l476 lab=vrp}
C {lab_pin.sym} 980 5100 0 1 {name=l477 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 5100 0 0 {name=MPqd8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 5070 0 1 {name=l478 lab=vdd}
C {lab_pin.sym} 1260 5100 0 0 {name=l479 lab=vrp}
C {lab_pin.sym} 1300 5130 0 1 {name=l480 lab=vrp}
C {lab_pin.sym} 1300 5100 0 1 {name=l481 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5100 0 0 {name=MPqd9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5070 0 1 {name=l482 lab=vdd}
C {lab_pin.sym} 1580 5100 0 0 {name=l483 lab=vrp}
C {lab_pin.sym} 1620 5130 0 1 {name=l484 lab=vrp}
C {lab_pin.sym} 1620 5100 0 1 {name=l485 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MPqs0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l486 lab=vdd}
C {lab_pin.sym} -20 5400 0 0 {name=l487 lab=vrp}
C {lab_pin.sym} 20 5430 0 1 {name=l488 lab=mpqs1}
C {lab_pin.sym} 20 5400 0 1 {name=l489 lab=vdd}
T {ten units in series into dr, 1/100} -60 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 5400 0 0 {name=MPqs1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 5370 0 1 {name=l490 lab=mpqs1}
C {lab_pin.sym} 300 5400 0 0 {name=l491 lab=vrp}
C {lab_pin.sym} 340 5430 0 1 {name=l492 lab=mpqs2}
C {lab_pin.sym} 340 5400 0 1 {name=l493 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5400 0 0 {name=MPqs2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5370 0 1 {name=l494 lab=mpqs2}
C {lab_pin.sym} 620 5400 0 0 {name=l495 lab=vrp}
C {lab_pin.sym} 660 5430 0 1 {name=l496 lab=mpqs3}
C {lab_pin.sym} 660 5400 0 1 {name=l497 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5400 0 0 {name=MPqs3 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5370 0 1 {name=l498 lab=mpqs3}
C {lab_pin.sym} 940 5400 0 0 {name=l499 lab=vrp}
C {lab_pin.sym} 980 5430 0 1 {name=l500 lab=mpqs4}
C {lab_pin.sym} 980 5400 0 1 {name=l501 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 5400 0 0 {name=MPqs4 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 5370 0 1 {name=l502 lab=mpqs4}
C {lab_pin.sym} 1260 5400 0 0 {name=l503 lab=vrp}
C {lab_pin.sym} 1300 5430 0 1 {name=l504 lab=mpqs5}
C {lab_pin.sym} 1300 5400 0 1 {name=l505 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 5400 0 0 {name=MPqs5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5370 0 1 {name=l506 lab=mpqs5}
C {lab_pin.sym} 1580 5400 0 0 {name=l507 lab=vrp}
C {lab_pin.sym} 1620 5430 0 1 {name=l508 lab=mpqs6}
C {lab_pin.sym} 1620 5400 0 1 {name=l509 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MPqs6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 1 {name=l510 lab=mpqs6}
C {lab_pin.sym} -20 5700 0 0 {name=l511 lab=vrp}
C {lab_pin.sym} 20 5730 0 1 {name=l512 lab=mpqs7}
C {lab_pin.sym} 20 5700 0 1 {name=l513 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 5700 0 0 {name=MPqs7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 5670 0 1 {name=l514 lab=mpqs7}
C {lab_pin.sym} 300 5700 0 0 {name=l515 lab=vrp}
C {lab_pin.sym} 340 5730 0 1 {name=l516 lab=mpqs8}
C {lab_pin.sym} 340 5700 0 1 {name=l517 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5700 0 0 {name=MPqs8 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5670 0 1 {name=l518 lab=mpqs8}
C {lab_pin.sym} 620 5700 0 0 {name=l519 lab=vrp}
C {lab_pin.sym} 660 5730 0 1 {name=l520 lab=mpqs9}
C {lab_pin.sym} 660 5700 0 1 {name=l521 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5700 0 0 {name=MPqs9 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5670 0 1 {name=l522 lab=mpqs9}
C {lab_pin.sym} 940 5700 0 0 {name=l523 lab=vrp}
C {lab_pin.sym} 980 5730 0 1 {name=l524 lab=dr}
C {lab_pin.sym} 980 5700 0 1 {name=l525 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1280 5700 0 0 {name=Cwvrp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 5670 0 0 {name=l526 lab=vrp}
C {lab_pin.sym} 1280 5730 0 0 {name=l527 lab=vss}
T {vrp wire} 1220 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 5700 0 0 {name=MPbs l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5670 0 1 {name=l528 lab=vdd}
C {lab_pin.sym} 1580 5700 0 0 {name=l529 lab=holdb}
C {lab_pin.sym} 1620 5730 0 1 {name=l530 lab=bs}
C {lab_pin.sym} 1620 5700 0 1 {name=l531 lab=vdd}
T {thick oxide switch, leaks a few pA when off} 1540 5760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MPbu0 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l532 lab=bs}
C {lab_pin.sym} -20 6000 0 0 {name=l533 lab=vrp}
C {lab_pin.sym} 20 6030 0 1 {name=l534 lab=dr}
C {lab_pin.sym} 20 6000 0 1 {name=l535 lab=vdd}
T {three vrp units boost dr during hold} -60 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 6000 0 0 {name=MPbu1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 5970 0 1 {name=l536 lab=bs}
C {lab_pin.sym} 300 6000 0 0 {name=l537 lab=vrp}
C {lab_pin.sym} 340 6030 0 1 {name=l538 lab=dr}
C {lab_pin.sym} 340 6000 0 1 {name=l539 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 6000 0 0 {name=MPbu2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5970 0 1 {name=l540 lab=bs}
C {lab_pin.sym} 620 6000 0 0 {name=l541 lab=vrp}
C {lab_pin.sym} 660 6030 0 1 {name=l542 lab=dr}
C {lab_pin.sym} 660 6000 0 1 {name=l543 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 6000 0 0 {name=MNfo1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5970 0 1 {name=l544 lab=vdd}
C {lab_pin.sym} 940 6000 0 0 {name=l545 lab=dr}
C {lab_pin.sym} 980 6030 0 1 {name=l546 lab=vfbr}
C {lab_pin.sym} 980 6000 0 1 {name=l547 lab=vss}
T {level shift, keeps Mfr saturated at fast_hot} 900 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 6000 0 0 {name=MNfs1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5970 0 1 {name=l548 lab=vfbr}
C {lab_pin.sym} 1260 6000 0 0 {name=l549 lab=vfs}
C {lab_pin.sym} 1300 6030 0 1 {name=l550 lab=vss}
C {lab_pin.sym} 1300 6000 0 1 {name=l551 lab=vss}
T {follower sink, wide for the low vfbr at fast_hot} 1220 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6000 0 0 {name=MNfo2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5970 0 1 {name=l552 lab=vdd}
C {lab_pin.sym} 1580 6000 0 0 {name=l553 lab=dr}
C {lab_pin.sym} 1620 6030 0 1 {name=l554 lab=vfb}
C {lab_pin.sym} 1620 6000 0 1 {name=l555 lab=vss}
T {matched follower drives vfb} 1540 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6300 0 0 {name=MNfs2 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6270 0 1 {name=l556 lab=vfb}
C {lab_pin.sym} -20 6300 0 0 {name=l557 lab=vfs}
C {lab_pin.sym} 20 6330 0 1 {name=l558 lab=vss}
C {lab_pin.sym} 20 6300 0 1 {name=l559 lab=vss}
T {matched sink, sets the vfb ramp with Cfb} -60 6360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 6300 0 0 {name=MPfs0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 6270 0 1 {name=l560 lab=vdd}
C {lab_pin.sym} 300 6300 0 0 {name=l561 lab=vbp}
C {lab_pin.sym} 340 6330 0 1 {name=l562 lab=mpfs1}
C {lab_pin.sym} 340 6300 0 1 {name=l563 lab=vdd}
T {sink feed, four vbp units in series} 260 6360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 6300 0 0 {name=MPfs1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 6270 0 1 {name=l564 lab=mpfs1}
C {lab_pin.sym} 620 6300 0 0 {name=l565 lab=vbp}
C {lab_pin.sym} 660 6330 0 1 {name=l566 lab=mpfs2}
C {lab_pin.sym} 660 6300 0 1 {name=l567 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 6300 0 0 {name=MPfs2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 6270 0 1 {name=l568 lab=mpfs2}
C {lab_pin.sym} 940 6300 0 0 {name=l569 lab=vbp}
C {lab_pin.sym} 980 6330 0 1 {name=l570 lab=mpfs3}
C {lab_pin.sym} 980 6300 0 1 {name=l571 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 6300 0 0 {name=MPfs3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 6270 0 1 {name=l572 lab=mpfs3}
C {lab_pin.sym} 1260 6300 0 0 {name=l573 lab=vbp}
C {lab_pin.sym} 1300 6330 0 1 {name=l574 lab=vfs}
C {lab_pin.sym} 1300 6300 0 1 {name=l575 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6300 0 0 {name=MNfsd l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 6270 0 1 {name=l576 lab=vfs}
C {lab_pin.sym} 1580 6300 0 0 {name=l577 lab=vfs}
C {lab_pin.sym} 1620 6330 0 1 {name=l578 lab=vss}
C {lab_pin.sym} 1620 6300 0 1 {name=l579 lab=vss}
T {sink diode} 1540 6360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6600 0 0 {name=MPfp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6570 0 1 {name=l580 lab=vdd}
C {lab_pin.sym} -20 6600 0 0 {name=l581 lab=pd}
C {lab_pin.sym} 20 6630 0 1 {name=l582 lab=vfbh}
C {lab_pin.sym} 20 6600 0 1 {name=l583 lab=vdd}
T {opens the hold pull-up in power-down, where MNfs2 would leak} -60 6660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 6600 0 0 {name=MPfb l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 6570 0 1 {name=l584 lab=vfbh}
C {lab_pin.sym} 300 6600 0 0 {name=l585 lab=holdb}
C {lab_pin.sym} 340 6630 0 1 {name=l586 lab=vfb}
C {lab_pin.sym} 340 6600 0 1 {name=l587 lab=vdd}
T {Mf on hard during hold} 260 6660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 6600 0 0 {name=Cfb model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 640 6570 0 0 {name=l588 lab=vfb}
C {lab_pin.sym} 640 6630 0 0 {name=l589 lab=vss}
T {2.4 pF, vfb ramps at about 0.15 V/us after hold} 580 6660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 6600 0 0 {name=MPu0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 6570 0 1 {name=l590 lab=vdd}
C {lab_pin.sym} 940 6600 0 0 {name=l591 lab=vbp}
C {lab_pin.sym} 980 6630 0 1 {name=l592 lab=mpu1}
C {lab_pin.sym} 980 6600 0 1 {name=l593 lab=vdd}
T {eight vbp units in series} 900 6660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 6600 0 0 {name=MPu1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 6570 0 1 {name=l594 lab=mpu1}
C {lab_pin.sym} 1260 6600 0 0 {name=l595 lab=vbp}
C {lab_pin.sym} 1300 6630 0 1 {name=l596 lab=mpu2}
C {lab_pin.sym} 1300 6600 0 1 {name=l597 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6600 0 0 {name=MPu2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 6570 0 1 {name=l598 lab=mpu2}
C {lab_pin.sym} 1580 6600 0 0 {name=l599 lab=vbp}
C {lab_pin.sym} 1620 6630 0 1 {name=l600 lab=mpu3}
C {lab_pin.sym} 1620 6600 0 1 {name=l601 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6900 0 0 {name=MPu3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6870 0 1 {name=l602 lab=mpu3}
C {lab_pin.sym} -20 6900 0 0 {name=l603 lab=vbp}
C {lab_pin.sym} 20 6930 0 1 {name=l604 lab=mpu4}
C {lab_pin.sym} 20 6900 0 1 {name=l605 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 6900 0 0 {name=MPu4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 6870 0 1 {name=l606 lab=mpu4}
C {lab_pin.sym} 300 6900 0 0 {name=l607 lab=vbp}
C {lab_pin.sym} 340 6930 0 1 {name=l608 lab=mpu5}
C {lab_pin.sym} 340 6900 0 1 {name=l609 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 6900 0 0 {name=MPu5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 6870 0 1 {name=l610 lab=mpu5}
C {lab_pin.sym} 620 6900 0 0 {name=l611 lab=vbp}
C {lab_pin.sym} 660 6930 0 1 {name=l612 lab=mpu6}
C {lab_pin.sym} 660 6900 0 1 {name=l613 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 6900 0 0 {name=MPu6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 6870 0 1 {name=l614 lab=mpu6}
C {lab_pin.sym} 940 6900 0 0 {name=l615 lab=vbp}
C {lab_pin.sym} 980 6930 0 1 {name=l616 lab=mpu7}
C {lab_pin.sym} 980 6900 0 1 {name=l617 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 6900 0 0 {name=MPu7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 6870 0 1 {name=l618 lab=mpu7}
C {lab_pin.sym} 1260 6900 0 0 {name=l619 lab=vbp}
C {lab_pin.sym} 1300 6930 0 1 {name=l620 lab=vunit}
C {lab_pin.sym} 1300 6900 0 1 {name=l621 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6900 0 0 {name=MNu0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 6870 0 1 {name=l622 lab=vunit}
C {lab_pin.sym} 1580 6900 0 0 {name=l623 lab=vunit}
C {lab_pin.sym} 1620 6930 0 1 {name=l624 lab=vss}
C {lab_pin.sym} 1620 6900 0 1 {name=l625 lab=vss}
T {thirteen DAC units as the diode} 1540 6960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7200 0 0 {name=MNu1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7170 0 1 {name=l626 lab=vunit}
C {lab_pin.sym} -20 7200 0 0 {name=l627 lab=vunit}
C {lab_pin.sym} 20 7230 0 1 {name=l628 lab=vss}
C {lab_pin.sym} 20 7200 0 1 {name=l629 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 7200 0 0 {name=MNu2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 7170 0 1 {name=l630 lab=vunit}
C {lab_pin.sym} 300 7200 0 0 {name=l631 lab=vunit}
C {lab_pin.sym} 340 7230 0 1 {name=l632 lab=vss}
C {lab_pin.sym} 340 7200 0 1 {name=l633 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 7200 0 0 {name=MNu3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 7170 0 1 {name=l634 lab=vunit}
C {lab_pin.sym} 620 7200 0 0 {name=l635 lab=vunit}
C {lab_pin.sym} 660 7230 0 1 {name=l636 lab=vss}
C {lab_pin.sym} 660 7200 0 1 {name=l637 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 7200 0 0 {name=MNu4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 7170 0 1 {name=l638 lab=vunit}
C {lab_pin.sym} 940 7200 0 0 {name=l639 lab=vunit}
C {lab_pin.sym} 980 7230 0 1 {name=l640 lab=vss}
C {lab_pin.sym} 980 7200 0 1 {name=l641 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 7200 0 0 {name=MNu5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 7170 0 1 {name=l642 lab=vunit}
C {lab_pin.sym} 1260 7200 0 0 {name=l643 lab=vunit}
C {lab_pin.sym} 1300 7230 0 1 {name=l644 lab=vss}
C {lab_pin.sym} 1300 7200 0 1 {name=l645 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7200 0 0 {name=MNu6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 7170 0 1 {name=l646 lab=vunit}
C {lab_pin.sym} 1580 7200 0 0 {name=l647 lab=vunit}
C {lab_pin.sym} 1620 7230 0 1 {name=l648 lab=vss}
C {lab_pin.sym} 1620 7200 0 1 {name=l649 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7500 0 0 {name=MNu7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7470 0 1 {name=l650 lab=vunit}
C {lab_pin.sym} -20 7500 0 0 {name=l651 lab=vunit}
C {lab_pin.sym} 20 7530 0 1 {name=l652 lab=vss}
C {lab_pin.sym} 20 7500 0 1 {name=l653 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 7500 0 0 {name=MNu8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 7470 0 1 {name=l654 lab=vunit}
C {lab_pin.sym} 300 7500 0 0 {name=l655 lab=vunit}
C {lab_pin.sym} 340 7530 0 1 {name=l656 lab=vss}
C {lab_pin.sym} 340 7500 0 1 {name=l657 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 7500 0 0 {name=MNu9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 7470 0 1 {name=l658 lab=vunit}
C {lab_pin.sym} 620 7500 0 0 {name=l659 lab=vunit}
C {lab_pin.sym} 660 7530 0 1 {name=l660 lab=vss}
C {lab_pin.sym} 660 7500 0 1 {name=l661 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 7500 0 0 {name=MNu10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 7470 0 1 {name=l662 lab=vunit}
C {lab_pin.sym} 940 7500 0 0 {name=l663 lab=vunit}
C {lab_pin.sym} 980 7530 0 1 {name=l664 lab=vss}
C {lab_pin.sym} 980 7500 0 1 {name=l665 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 7500 0 0 {name=MNu11 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 7470 0 1 {name=l666 lab=vunit}
C {lab_pin.sym} 1260 7500 0 0 {name=l667 lab=vunit}
C {lab_pin.sym} 1300 7530 0 1 {name=l668 lab=vss}
C {lab_pin.sym} 1300 7500 0 1 {name=l669 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 7500 0 0 {name=MNu12 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 7470 0 1 {name=l670 lab=vunit}
C {lab_pin.sym} 1580 7500 0 0 {name=l671 lab=vunit}
C {lab_pin.sym} 1620 7530 0 1 {name=l672 lab=vss}
C {lab_pin.sym} 1620 7500 0 1 {name=l673 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 7800 0 0 {name=Cunit model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 7770 0 0 {name=l674 lab=vunit}
C {lab_pin.sym} 0 7830 0 0 {name=l675 lab=vss}
T {2.4 pF to VSS only} -60 7860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8400 0 0 {name=MNref1a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8370 0 1 {name=lmnref1a_1 lab=vbn}
C {lab_pin.sym} -20 8400 0 0 {name=lmnref1a_2 lab=vbn}
C {lab_pin.sym} 20 8430 0 1 {name=lmnref1a_3 lab=nr1}
C {lab_pin.sym} 20 8400 0 1 {name=lmnref1a_4 lab=vss}
T {vbn diode unit, 2 in series by 2 in parallel so its 1 uA sees four times the area} -60 8460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 8400 0 0 {name=MNref1b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 8370 0 1 {name=lmnref1b_5 lab=nr1}
C {lab_pin.sym} 300 8400 0 0 {name=lmnref1b_6 lab=vbn}
C {lab_pin.sym} 340 8430 0 1 {name=lmnref1b_7 lab=vss}
C {lab_pin.sym} 340 8400 0 1 {name=lmnref1b_8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 8400 0 0 {name=MNref1c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 8370 0 1 {name=lmnref1c_9 lab=vbn}
C {lab_pin.sym} 620 8400 0 0 {name=lmnref1c_10 lab=vbn}
C {lab_pin.sym} 660 8430 0 1 {name=lmnref1c_11 lab=nr2}
C {lab_pin.sym} 660 8400 0 1 {name=lmnref1c_12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 8400 0 0 {name=MNref1d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 8370 0 1 {name=lmnref1d_13 lab=nr2}
C {lab_pin.sym} 940 8400 0 0 {name=lmnref1d_14 lab=vbn}
C {lab_pin.sym} 980 8430 0 1 {name=lmnref1d_15 lab=vss}
C {lab_pin.sym} 980 8400 0 1 {name=lmnref1d_16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 8400 0 0 {name=MNref2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 8370 0 1 {name=lmnref2a_17 lab=vbn}
C {lab_pin.sym} 1260 8400 0 0 {name=lmnref2a_18 lab=vbn}
C {lab_pin.sym} 1300 8430 0 1 {name=lmnref2a_19 lab=nr3}
C {lab_pin.sym} 1300 8400 0 1 {name=lmnref2a_20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 8400 0 0 {name=MNref2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 8370 0 1 {name=lmnref2b_21 lab=nr3}
C {lab_pin.sym} 1580 8400 0 0 {name=lmnref2b_22 lab=vbn}
C {lab_pin.sym} 1620 8430 0 1 {name=lmnref2b_23 lab=vss}
C {lab_pin.sym} 1620 8400 0 1 {name=lmnref2b_24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 8400 0 0 {name=MNref2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 8370 0 1 {name=lmnref2c_25 lab=vbn}
C {lab_pin.sym} 1900 8400 0 0 {name=lmnref2c_26 lab=vbn}
C {lab_pin.sym} 1940 8430 0 1 {name=lmnref2c_27 lab=nr4}
C {lab_pin.sym} 1940 8400 0 1 {name=lmnref2c_28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 8400 0 0 {name=MNref2d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 8370 0 1 {name=lmnref2d_29 lab=nr4}
C {lab_pin.sym} 2220 8400 0 0 {name=lmnref2d_30 lab=vbn}
C {lab_pin.sym} 2260 8430 0 1 {name=lmnref2d_31 lab=vss}
C {lab_pin.sym} 2260 8400 0 1 {name=lmnref2d_32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8700 0 0 {name=MNblm0a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8670 0 1 {name=lmnblm0a_33 lab=nblp}
C {lab_pin.sym} -20 8700 0 0 {name=lmnblm0a_34 lab=vbn}
C {lab_pin.sym} 20 8730 0 1 {name=lmnblm0a_35 lab=nbm01}
C {lab_pin.sym} 20 8700 0 1 {name=lmnblm0a_36 lab=vss}
T {baseline feed, 3 by 3 units of the vbn diode, about 1 uA} -60 8760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 8700 0 0 {name=MNblm0b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 8670 0 1 {name=lmnblm0b_37 lab=nbm01}
C {lab_pin.sym} 300 8700 0 0 {name=lmnblm0b_38 lab=vbn}
C {lab_pin.sym} 340 8730 0 1 {name=lmnblm0b_39 lab=nbm02}
C {lab_pin.sym} 340 8700 0 1 {name=lmnblm0b_40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 8700 0 0 {name=MNblm0c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 8670 0 1 {name=lmnblm0c_41 lab=nbm02}
C {lab_pin.sym} 620 8700 0 0 {name=lmnblm0c_42 lab=vbn}
C {lab_pin.sym} 660 8730 0 1 {name=lmnblm0c_43 lab=vss}
C {lab_pin.sym} 660 8700 0 1 {name=lmnblm0c_44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 8700 0 0 {name=MNblm1a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 8670 0 1 {name=lmnblm1a_45 lab=nblp}
C {lab_pin.sym} 940 8700 0 0 {name=lmnblm1a_46 lab=vbn}
C {lab_pin.sym} 980 8730 0 1 {name=lmnblm1a_47 lab=nbm11}
C {lab_pin.sym} 980 8700 0 1 {name=lmnblm1a_48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 8700 0 0 {name=MNblm1b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 8670 0 1 {name=lmnblm1b_49 lab=nbm11}
C {lab_pin.sym} 1260 8700 0 0 {name=lmnblm1b_50 lab=vbn}
C {lab_pin.sym} 1300 8730 0 1 {name=lmnblm1b_51 lab=nbm12}
C {lab_pin.sym} 1300 8700 0 1 {name=lmnblm1b_52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 8700 0 0 {name=MNblm1c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 8670 0 1 {name=lmnblm1c_53 lab=nbm12}
C {lab_pin.sym} 1580 8700 0 0 {name=lmnblm1c_54 lab=vbn}
C {lab_pin.sym} 1620 8730 0 1 {name=lmnblm1c_55 lab=vss}
C {lab_pin.sym} 1620 8700 0 1 {name=lmnblm1c_56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 8700 0 0 {name=MNblm2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 8670 0 1 {name=lmnblm2a_57 lab=nblp}
C {lab_pin.sym} 1900 8700 0 0 {name=lmnblm2a_58 lab=vbn}
C {lab_pin.sym} 1940 8730 0 1 {name=lmnblm2a_59 lab=nbm21}
C {lab_pin.sym} 1940 8700 0 1 {name=lmnblm2a_60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 8700 0 0 {name=MNblm2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 8670 0 1 {name=lmnblm2b_61 lab=nbm21}
C {lab_pin.sym} 2220 8700 0 0 {name=lmnblm2b_62 lab=vbn}
C {lab_pin.sym} 2260 8730 0 1 {name=lmnblm2b_63 lab=nbm22}
C {lab_pin.sym} 2260 8700 0 1 {name=lmnblm2b_64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 8700 0 0 {name=MNblm2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 8670 0 1 {name=lmnblm2c_65 lab=nbm22}
C {lab_pin.sym} 2540 8700 0 0 {name=lmnblm2c_66 lab=vbn}
C {lab_pin.sym} 2580 8730 0 1 {name=lmnblm2c_67 lab=vss}
C {lab_pin.sym} 2580 8700 0 1 {name=lmnblm2c_68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 9000 0 0 {name=MPbld l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8970 0 1 {name=lmpbld_69 lab=vdd}
C {lab_pin.sym} -20 9000 0 0 {name=lmpbld_70 lab=nblp}
C {lab_pin.sym} 20 9030 0 1 {name=lmpbld_71 lab=nblp}
C {lab_pin.sym} 20 9000 0 1 {name=lmpbld_72 lab=vdd}
T {baseline mirror in strong inversion, so its own mismatch stays near 0.4%} -60 9060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 9000 0 0 {name=MPblo l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 8970 0 1 {name=lmpblo_73 lab=vdd}
C {lab_pin.sym} 300 9000 0 0 {name=lmpblo_74 lab=nblp}
C {lab_pin.sym} 340 9030 0 1 {name=lmpblo_75 lab=vbl}
C {lab_pin.sym} 340 9000 0 1 {name=lmpblo_76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 9000 0 0 {name=MPpdl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 8970 0 1 {name=lmppdl_77 lab=vdd}
C {lab_pin.sym} 620 9000 0 0 {name=lmppdl_78 lab=pdb}
C {lab_pin.sym} 660 9030 0 1 {name=lmppdl_79 lab=nblp}
C {lab_pin.sym} 660 9000 0 1 {name=lmppdl_80 lab=vdd}
T {off in power-down} 580 9060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 9000 0 0 {name=MNbl l=25u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 8970 0 1 {name=lmnbl_81 lab=vbl}
C {lab_pin.sym} 940 9000 0 0 {name=lmnbl_82 lab=vbl}
C {lab_pin.sym} 980 9030 0 1 {name=lmnbl_83 lab=vss}
C {lab_pin.sym} 980 9000 0 1 {name=lmnbl_84 lab=vss}
T {baseline diode, 0.43 V at tt, 60 um2 for 0.5 mV of offset} 900 9060 0 0 0.2 0.2 {}
