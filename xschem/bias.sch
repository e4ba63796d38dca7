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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 900 0 0 {name=MPrd l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l79 lab=vpd}
C {lab_pin.sym} 620 900 0 0 {name=l80 lab=vgr}
C {lab_pin.sym} 660 930 0 1 {name=l81 lab=vgr}
C {lab_pin.sym} 660 900 0 1 {name=l82 lab=vdd}
T {pseudo-resistor gate, 10 nA below vpd} 580 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 900 0 0 {name=MNrb l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l83 lab=vgr}
C {lab_pin.sym} 940 900 0 0 {name=l84 lab=vdac}
C {lab_pin.sym} 980 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 980 900 0 1 {name=l86 lab=vss}
T {one DAC unit} 900 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 900 0 0 {name=MPres l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l87 lab=vpsrc}
C {lab_pin.sym} 1260 900 0 0 {name=l88 lab=vgr}
C {lab_pin.sym} 1300 930 0 1 {name=l89 lab=vpd}
C {lab_pin.sym} 1300 900 0 1 {name=l90 lab=vdd}
T {pseudo-resistor at 1/40 of MPrd, about 100 Mohm} 1220 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=Cps model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l91 lab=vpsrc}
C {lab_pin.sym} 1600 930 0 0 {name=l92 lab=vdd}
T {1.35 pF, filter pole far below 2 kHz} 1540 960 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1800 0 0 {name=MPdac l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l150 lab=vbp}
C {lab_pin.sym} 660 1830 0 1 {name=l151 lab=vdac}
C {lab_pin.sym} 660 1800 0 1 {name=l152 lab=vdd}
T {DAC reference, about 10 nA} 580 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=MNdac l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l153 lab=vdac}
C {lab_pin.sym} 940 1800 0 0 {name=l154 lab=vdac}
C {lab_pin.sym} 980 1830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l156 lab=vss}
T {DAC unit diode} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1800 0 0 {name=MNpdd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 1 {name=l157 lab=vdac}
C {lab_pin.sym} 1260 1800 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 1300 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1300 1800 0 1 {name=l160 lab=vss}
T {power-down clamp} 1220 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPdra l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l161 lab=mpdr1}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 1620 1830 0 1 {name=l163 lab=detr}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=vdd}
T {input replica feed, 0.5 uA} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPdrb l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 20 2130 0 1 {name=l167 lab=mpdr1}
C {lab_pin.sym} 20 2100 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2100 0 0 {name=M1r l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2070 0 1 {name=l169 lab=detr}
C {lab_pin.sym} 300 2100 0 0 {name=l170 lab=detr}
C {lab_pin.sym} 340 2130 0 1 {name=l171 lab=r1s}
C {lab_pin.sym} 340 2100 0 1 {name=l172 lab=vss}
T {one finger of M1 at 0.5 uA, sits about 60 mV below det} 260 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=MNr1sw l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l173 lab=r1s}
C {lab_pin.sym} 620 2100 0 0 {name=l174 lab=pdb}
C {lab_pin.sym} 660 2130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 660 2100 0 1 {name=l176 lab=vss}
T {opens the replica in power-down, where dr is pulled high} 580 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2100 0 0 {name=MNrf l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2070 0 1 {name=l177 lab=vref}
C {lab_pin.sym} 940 2100 0 0 {name=l178 lab=vdac}
C {lab_pin.sym} 980 2130 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 980 2100 0 1 {name=l180 lab=vss}
T {replica reference, one DAC unit} 900 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MPrf1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2070 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1260 2100 0 0 {name=l182 lab=vref}
C {lab_pin.sym} 1300 2130 0 1 {name=l183 lab=vref}
C {lab_pin.sym} 1300 2100 0 1 {name=l184 lab=vdd}
T {reference diode in weak inversion} 1220 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MPrf2 l=12u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=vref}
C {lab_pin.sym} 1620 2130 0 1 {name=l187 lab=dr}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=vdd}
T {1:10 gives about 1 nA} 1540 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPrpu l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l190 lab=pdb}
C {lab_pin.sym} 20 2430 0 1 {name=l191 lab=dr}
C {lab_pin.sym} 20 2400 0 1 {name=l192 lab=vdd}
T {start the replica from above} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=Mfr l=10u w=4.5u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 1 {name=l193 lab=dr}
C {lab_pin.sym} 300 2400 0 0 {name=l194 lab=vfbr_fb}
C {lab_pin.sym} 340 2430 0 1 {name=l195 lab=detr}
C {lab_pin.sym} 340 2400 0 1 {name=l196 lab=vss}
T {gate port, tied to vfbr at the top level; Mf replica, thirty fingers of the Mf unit, each about ten times the Mf finger current} 260 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=MNfo1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l198 lab=dr}
C {lab_pin.sym} 660 2430 0 1 {name=l199 lab=vfbr}
C {lab_pin.sym} 660 2400 0 1 {name=l200 lab=vss}
T {level shift, keeps Mfr saturated at fast_hot} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=MNfs1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l201 lab=vfbr}
C {lab_pin.sym} 940 2400 0 0 {name=l202 lab=vdac}
C {lab_pin.sym} 980 2430 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 980 2400 0 1 {name=l204 lab=vss}
T {follower sink, one DAC unit} 900 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=MNfo2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1260 2400 0 0 {name=l206 lab=dr}
C {lab_pin.sym} 1300 2430 0 1 {name=l207 lab=vfb}
C {lab_pin.sym} 1300 2400 0 1 {name=l208 lab=vss}
T {matched follower drives vfb, so the CSA never loads the replica} 1220 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNfs2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l209 lab=vfb}
C {lab_pin.sym} 1580 2400 0 0 {name=l210 lab=vdac}
C {lab_pin.sym} 1620 2430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l212 lab=vss}
T {sets the vfb ramp after hold with Cfb} 1540 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPfb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l214 lab=holdb}
C {lab_pin.sym} 20 2730 0 1 {name=l215 lab=vfb}
C {lab_pin.sym} 20 2700 0 1 {name=l216 lab=vdd}
T {Mf on hard during power-down and hold} -60 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2700 0 0 {name=Cfb model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2670 0 0 {name=l217 lab=vfb}
C {lab_pin.sym} 320 2730 0 0 {name=l218 lab=vss}
T {slows the vfb ramp to limit charge injection at det} 260 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPunit l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l301 lab=vbp}
C {lab_pin.sym} 20 3030 0 1 {name=l302 lab=vunit}
C {lab_pin.sym} 20 3000 0 1 {name=l303 lab=vdd}
T {core DAC unit reference, about 10 nA} -60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3000 0 0 {name=MNunit l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2970 0 1 {name=l304 lab=vunit}
C {lab_pin.sym} 300 3000 0 0 {name=l305 lab=vunit}
C {lab_pin.sym} 340 3030 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 340 3000 0 1 {name=l307 lab=vss}
T {unit diode of the core's DAC line, no other load} 260 3060 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4200 0 0 {name=MNref1a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=lmnref1a_1 lab=vbn}
C {lab_pin.sym} -20 4200 0 0 {name=lmnref1a_2 lab=vbn}
C {lab_pin.sym} 20 4230 0 1 {name=lmnref1a_3 lab=nr1}
C {lab_pin.sym} 20 4200 0 1 {name=lmnref1a_4 lab=vss}
T {vbn diode unit, 2 in series by 2 in parallel so its 1 uA sees four times the area} -60 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4200 0 0 {name=MNref1b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4170 0 1 {name=lmnref1b_5 lab=nr1}
C {lab_pin.sym} 300 4200 0 0 {name=lmnref1b_6 lab=vbn}
C {lab_pin.sym} 340 4230 0 1 {name=lmnref1b_7 lab=vss}
C {lab_pin.sym} 340 4200 0 1 {name=lmnref1b_8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4200 0 0 {name=MNref1c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4170 0 1 {name=lmnref1c_9 lab=vbn}
C {lab_pin.sym} 620 4200 0 0 {name=lmnref1c_10 lab=vbn}
C {lab_pin.sym} 660 4230 0 1 {name=lmnref1c_11 lab=nr2}
C {lab_pin.sym} 660 4200 0 1 {name=lmnref1c_12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4200 0 0 {name=MNref1d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4170 0 1 {name=lmnref1d_13 lab=nr2}
C {lab_pin.sym} 940 4200 0 0 {name=lmnref1d_14 lab=vbn}
C {lab_pin.sym} 980 4230 0 1 {name=lmnref1d_15 lab=vss}
C {lab_pin.sym} 980 4200 0 1 {name=lmnref1d_16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4200 0 0 {name=MNref2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4170 0 1 {name=lmnref2a_17 lab=vbn}
C {lab_pin.sym} 1260 4200 0 0 {name=lmnref2a_18 lab=vbn}
C {lab_pin.sym} 1300 4230 0 1 {name=lmnref2a_19 lab=nr3}
C {lab_pin.sym} 1300 4200 0 1 {name=lmnref2a_20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4200 0 0 {name=MNref2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4170 0 1 {name=lmnref2b_21 lab=nr3}
C {lab_pin.sym} 1580 4200 0 0 {name=lmnref2b_22 lab=vbn}
C {lab_pin.sym} 1620 4230 0 1 {name=lmnref2b_23 lab=vss}
C {lab_pin.sym} 1620 4200 0 1 {name=lmnref2b_24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4200 0 0 {name=MNref2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4170 0 1 {name=lmnref2c_25 lab=vbn}
C {lab_pin.sym} 1900 4200 0 0 {name=lmnref2c_26 lab=vbn}
C {lab_pin.sym} 1940 4230 0 1 {name=lmnref2c_27 lab=nr4}
C {lab_pin.sym} 1940 4200 0 1 {name=lmnref2c_28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4200 0 0 {name=MNref2d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4170 0 1 {name=lmnref2d_29 lab=nr4}
C {lab_pin.sym} 2220 4200 0 0 {name=lmnref2d_30 lab=vbn}
C {lab_pin.sym} 2260 4230 0 1 {name=lmnref2d_31 lab=vss}
C {lab_pin.sym} 2260 4200 0 1 {name=lmnref2d_32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4500 0 0 {name=MNblm0a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4470 0 1 {name=lmnblm0a_33 lab=nblp}
C {lab_pin.sym} -20 4500 0 0 {name=lmnblm0a_34 lab=vbn}
C {lab_pin.sym} 20 4530 0 1 {name=lmnblm0a_35 lab=nbm01}
C {lab_pin.sym} 20 4500 0 1 {name=lmnblm0a_36 lab=vss}
T {baseline feed, 3 by 3 units of the vbn diode, about 1 uA} -60 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4500 0 0 {name=MNblm0b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4470 0 1 {name=lmnblm0b_37 lab=nbm01}
C {lab_pin.sym} 300 4500 0 0 {name=lmnblm0b_38 lab=vbn}
C {lab_pin.sym} 340 4530 0 1 {name=lmnblm0b_39 lab=nbm02}
C {lab_pin.sym} 340 4500 0 1 {name=lmnblm0b_40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4500 0 0 {name=MNblm0c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4470 0 1 {name=lmnblm0c_41 lab=nbm02}
C {lab_pin.sym} 620 4500 0 0 {name=lmnblm0c_42 lab=vbn}
C {lab_pin.sym} 660 4530 0 1 {name=lmnblm0c_43 lab=vss}
C {lab_pin.sym} 660 4500 0 1 {name=lmnblm0c_44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4500 0 0 {name=MNblm1a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4470 0 1 {name=lmnblm1a_45 lab=nblp}
C {lab_pin.sym} 940 4500 0 0 {name=lmnblm1a_46 lab=vbn}
C {lab_pin.sym} 980 4530 0 1 {name=lmnblm1a_47 lab=nbm11}
C {lab_pin.sym} 980 4500 0 1 {name=lmnblm1a_48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4500 0 0 {name=MNblm1b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4470 0 1 {name=lmnblm1b_49 lab=nbm11}
C {lab_pin.sym} 1260 4500 0 0 {name=lmnblm1b_50 lab=vbn}
C {lab_pin.sym} 1300 4530 0 1 {name=lmnblm1b_51 lab=nbm12}
C {lab_pin.sym} 1300 4500 0 1 {name=lmnblm1b_52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4500 0 0 {name=MNblm1c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4470 0 1 {name=lmnblm1c_53 lab=nbm12}
C {lab_pin.sym} 1580 4500 0 0 {name=lmnblm1c_54 lab=vbn}
C {lab_pin.sym} 1620 4530 0 1 {name=lmnblm1c_55 lab=vss}
C {lab_pin.sym} 1620 4500 0 1 {name=lmnblm1c_56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4500 0 0 {name=MNblm2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4470 0 1 {name=lmnblm2a_57 lab=nblp}
C {lab_pin.sym} 1900 4500 0 0 {name=lmnblm2a_58 lab=vbn}
C {lab_pin.sym} 1940 4530 0 1 {name=lmnblm2a_59 lab=nbm21}
C {lab_pin.sym} 1940 4500 0 1 {name=lmnblm2a_60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 4500 0 0 {name=MNblm2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 4470 0 1 {name=lmnblm2b_61 lab=nbm21}
C {lab_pin.sym} 2220 4500 0 0 {name=lmnblm2b_62 lab=vbn}
C {lab_pin.sym} 2260 4530 0 1 {name=lmnblm2b_63 lab=nbm22}
C {lab_pin.sym} 2260 4500 0 1 {name=lmnblm2b_64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 4500 0 0 {name=MNblm2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 4470 0 1 {name=lmnblm2c_65 lab=nbm22}
C {lab_pin.sym} 2540 4500 0 0 {name=lmnblm2c_66 lab=vbn}
C {lab_pin.sym} 2580 4530 0 1 {name=lmnblm2c_67 lab=vss}
C {lab_pin.sym} 2580 4500 0 1 {name=lmnblm2c_68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MPbld l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=lmpbld_69 lab=vdd}
C {lab_pin.sym} -20 4800 0 0 {name=lmpbld_70 lab=nblp}
C {lab_pin.sym} 20 4830 0 1 {name=lmpbld_71 lab=nblp}
C {lab_pin.sym} 20 4800 0 1 {name=lmpbld_72 lab=vdd}
T {baseline mirror in strong inversion, so its own mismatch stays near 0.4%} -60 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4800 0 0 {name=MPblo l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4770 0 1 {name=lmpblo_73 lab=vdd}
C {lab_pin.sym} 300 4800 0 0 {name=lmpblo_74 lab=nblp}
C {lab_pin.sym} 340 4830 0 1 {name=lmpblo_75 lab=vbl}
C {lab_pin.sym} 340 4800 0 1 {name=lmpblo_76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4800 0 0 {name=MPpdl l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4770 0 1 {name=lmppdl_77 lab=vdd}
C {lab_pin.sym} 620 4800 0 0 {name=lmppdl_78 lab=pdb}
C {lab_pin.sym} 660 4830 0 1 {name=lmppdl_79 lab=nblp}
C {lab_pin.sym} 660 4800 0 1 {name=lmppdl_80 lab=vdd}
T {off in power-down} 580 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4800 0 0 {name=MNbl l=25u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4770 0 1 {name=lmnbl_81 lab=vbl}
C {lab_pin.sym} 940 4800 0 0 {name=lmnbl_82 lab=vbl}
C {lab_pin.sym} 980 4830 0 1 {name=lmnbl_83 lab=vss}
C {lab_pin.sym} 980 4800 0 1 {name=lmnbl_84 lab=vss}
T {baseline diode, 0.43 V at tt, 60 um2 for 0.5 mV of offset} 900 4860 0 0 0.2 0.2 {}
