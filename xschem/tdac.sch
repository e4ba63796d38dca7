v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=dout}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vunit}
C {ipin.sym} -400 440 0 0 {name=p12 lab=vhys}
C {iopin.sym} -400 280 0 0 {name=p8 lab=load_sh}
C {iopin.sym} -400 320 0 0 {name=p9 lab=load_vth}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=trim0_bar}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bit inverter} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=Mn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=trim0_bar}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=Msa0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=load_sh}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=trim0}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=bit0}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {bit set: units pull the sh side} 580 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Msb0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=load_vth}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=trim0_bar}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=bit0}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=Mu0_0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=bit0}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vunit}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {1 unit of 10 nA} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=trim1}
C {lab_pin.sym} 20 390 0 1 {name=l23 lab=trim1_bar}
C {lab_pin.sym} 20 360 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l25 lab=trim1_bar}
C {lab_pin.sym} 300 360 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 340 390 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 340 360 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=Msa1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=l29 lab=load_sh}
C {lab_pin.sym} 620 360 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 660 390 0 1 {name=l31 lab=bit1}
C {lab_pin.sym} 660 360 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 360 0 0 {name=Msb1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l33 lab=load_vth}
C {lab_pin.sym} 940 360 0 0 {name=l34 lab=trim1_bar}
C {lab_pin.sym} 980 390 0 1 {name=l35 lab=bit1}
C {lab_pin.sym} 980 360 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=Mu1_0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 330 0 1 {name=l37 lab=bit1}
C {lab_pin.sym} 1260 360 0 0 {name=l38 lab=vunit}
C {lab_pin.sym} 1300 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1300 360 0 1 {name=l40 lab=vss}
T {2 units of 10 nA} 1220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 360 0 0 {name=Mu1_1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l41 lab=bit1}
C {lab_pin.sym} 1420 360 0 0 {name=l42 lab=vunit}
C {lab_pin.sym} 1460 390 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1460 360 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l46 lab=trim2}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=trim2_bar}
C {lab_pin.sym} 20 720 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=Mn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 690 0 1 {name=l49 lab=trim2_bar}
C {lab_pin.sym} 300 720 0 0 {name=l50 lab=trim2}
C {lab_pin.sym} 340 750 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 340 720 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=Msa2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 690 0 1 {name=l53 lab=load_sh}
C {lab_pin.sym} 620 720 0 0 {name=l54 lab=trim2}
C {lab_pin.sym} 660 750 0 1 {name=l55 lab=bit2}
C {lab_pin.sym} 660 720 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=Msb2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l57 lab=load_vth}
C {lab_pin.sym} 940 720 0 0 {name=l58 lab=trim2_bar}
C {lab_pin.sym} 980 750 0 1 {name=l59 lab=bit2}
C {lab_pin.sym} 980 720 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 720 0 0 {name=Mu2_0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 690 0 1 {name=l61 lab=bit2}
C {lab_pin.sym} 1260 720 0 0 {name=l62 lab=vunit}
C {lab_pin.sym} 1300 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1300 720 0 1 {name=l64 lab=vss}
T {4 units of 10 nA} 1220 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=Mu2_1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l65 lab=bit2}
C {lab_pin.sym} 1420 720 0 0 {name=l66 lab=vunit}
C {lab_pin.sym} 1460 750 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 720 0 0 {name=Mu2_2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 690 0 1 {name=l69 lab=bit2}
C {lab_pin.sym} 1580 720 0 0 {name=l70 lab=vunit}
C {lab_pin.sym} 1620 750 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 720 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=Mu2_3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l73 lab=bit2}
C {lab_pin.sym} 1740 720 0 0 {name=l74 lab=vunit}
C {lab_pin.sym} 1780 750 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1780 720 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1080 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 20 1110 0 1 {name=l79 lab=trim3_bar}
C {lab_pin.sym} 20 1080 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1080 0 0 {name=Mn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1050 0 1 {name=l81 lab=trim3_bar}
C {lab_pin.sym} 300 1080 0 0 {name=l82 lab=trim3}
C {lab_pin.sym} 340 1110 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 1080 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1080 0 0 {name=Msa3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1050 0 1 {name=l85 lab=load_sh}
C {lab_pin.sym} 620 1080 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} 660 1110 0 1 {name=l87 lab=bit3}
C {lab_pin.sym} 660 1080 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1080 0 0 {name=Msb3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1050 0 1 {name=l89 lab=load_vth}
C {lab_pin.sym} 940 1080 0 0 {name=l90 lab=trim3_bar}
C {lab_pin.sym} 980 1110 0 1 {name=l91 lab=bit3}
C {lab_pin.sym} 980 1080 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1080 0 0 {name=Mu3_0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1050 0 1 {name=l93 lab=bit3}
C {lab_pin.sym} 1260 1080 0 0 {name=l94 lab=vunit}
C {lab_pin.sym} 1300 1110 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1300 1080 0 1 {name=l96 lab=vss}
T {8 units of 10 nA} 1220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1080 0 0 {name=Mu3_1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1050 0 1 {name=l97 lab=bit3}
C {lab_pin.sym} 1420 1080 0 0 {name=l98 lab=vunit}
C {lab_pin.sym} 1460 1110 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1460 1080 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=Mu3_2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1050 0 1 {name=l101 lab=bit3}
C {lab_pin.sym} 1580 1080 0 0 {name=l102 lab=vunit}
C {lab_pin.sym} 1620 1110 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 1080 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1080 0 0 {name=Mu3_3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1050 0 1 {name=l105 lab=bit3}
C {lab_pin.sym} 1740 1080 0 0 {name=l106 lab=vunit}
C {lab_pin.sym} 1780 1110 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1780 1080 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1080 0 0 {name=Mu3_4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1050 0 1 {name=l109 lab=bit3}
C {lab_pin.sym} 1900 1080 0 0 {name=l110 lab=vunit}
C {lab_pin.sym} 1940 1110 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1940 1080 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1080 0 0 {name=Mu3_5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1050 0 1 {name=l113 lab=bit3}
C {lab_pin.sym} 2060 1080 0 0 {name=l114 lab=vunit}
C {lab_pin.sym} 2100 1110 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2100 1080 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1080 0 0 {name=Mu3_6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1050 0 1 {name=l117 lab=bit3}
C {lab_pin.sym} 2220 1080 0 0 {name=l118 lab=vunit}
C {lab_pin.sym} 2260 1110 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2260 1080 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1080 0 0 {name=Mu3_7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1050 0 1 {name=l121 lab=bit3}
C {lab_pin.sym} 2380 1080 0 0 {name=l122 lab=vunit}
C {lab_pin.sym} 2420 1110 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2420 1080 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l126 lab=trim4}
C {lab_pin.sym} 20 1470 0 1 {name=l127 lab=trim4_bar}
C {lab_pin.sym} 20 1440 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1440 0 0 {name=Mn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1410 0 1 {name=l129 lab=trim4_bar}
C {lab_pin.sym} 300 1440 0 0 {name=l130 lab=trim4}
C {lab_pin.sym} 340 1470 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 340 1440 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1440 0 0 {name=Msa4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1410 0 1 {name=l133 lab=load_sh}
C {lab_pin.sym} 620 1440 0 0 {name=l134 lab=trim4}
C {lab_pin.sym} 660 1470 0 1 {name=l135 lab=bit4}
C {lab_pin.sym} 660 1440 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=Msb4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l137 lab=load_vth}
C {lab_pin.sym} 940 1440 0 0 {name=l138 lab=trim4_bar}
C {lab_pin.sym} 980 1470 0 1 {name=l139 lab=bit4}
C {lab_pin.sym} 980 1440 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1440 0 0 {name=Mu4_0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1410 0 1 {name=l141 lab=bit4}
C {lab_pin.sym} 1260 1440 0 0 {name=l142 lab=vunit}
C {lab_pin.sym} 1300 1470 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1300 1440 0 1 {name=l144 lab=vss}
T {16 units of 10 nA} 1220 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1440 0 0 {name=Mu4_1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l145 lab=bit4}
C {lab_pin.sym} 1420 1440 0 0 {name=l146 lab=vunit}
C {lab_pin.sym} 1460 1470 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1460 1440 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=Mu4_2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l149 lab=bit4}
C {lab_pin.sym} 1580 1440 0 0 {name=l150 lab=vunit}
C {lab_pin.sym} 1620 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1620 1440 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1440 0 0 {name=Mu4_3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1410 0 1 {name=l153 lab=bit4}
C {lab_pin.sym} 1740 1440 0 0 {name=l154 lab=vunit}
C {lab_pin.sym} 1780 1470 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1780 1440 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1440 0 0 {name=Mu4_4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1410 0 1 {name=l157 lab=bit4}
C {lab_pin.sym} 1900 1440 0 0 {name=l158 lab=vunit}
C {lab_pin.sym} 1940 1470 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1940 1440 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1440 0 0 {name=Mu4_5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1410 0 1 {name=l161 lab=bit4}
C {lab_pin.sym} 2060 1440 0 0 {name=l162 lab=vunit}
C {lab_pin.sym} 2100 1470 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2100 1440 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1440 0 0 {name=Mu4_6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1410 0 1 {name=l165 lab=bit4}
C {lab_pin.sym} 2220 1440 0 0 {name=l166 lab=vunit}
C {lab_pin.sym} 2260 1470 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2260 1440 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1440 0 0 {name=Mu4_7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l169 lab=bit4}
C {lab_pin.sym} 2380 1440 0 0 {name=l170 lab=vunit}
C {lab_pin.sym} 2420 1470 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2420 1440 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1600 0 0 {name=Mu4_8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l173 lab=bit4}
C {lab_pin.sym} 1260 1600 0 0 {name=l174 lab=vunit}
C {lab_pin.sym} 1300 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1300 1600 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1600 0 0 {name=Mu4_9 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l177 lab=bit4}
C {lab_pin.sym} 1420 1600 0 0 {name=l178 lab=vunit}
C {lab_pin.sym} 1460 1630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1460 1600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mu4_10 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l181 lab=bit4}
C {lab_pin.sym} 1580 1600 0 0 {name=l182 lab=vunit}
C {lab_pin.sym} 1620 1630 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1600 0 0 {name=Mu4_11 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1570 0 1 {name=l185 lab=bit4}
C {lab_pin.sym} 1740 1600 0 0 {name=l186 lab=vunit}
C {lab_pin.sym} 1780 1630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1780 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=Mu4_12 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1570 0 1 {name=l189 lab=bit4}
C {lab_pin.sym} 1900 1600 0 0 {name=l190 lab=vunit}
C {lab_pin.sym} 1940 1630 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1940 1600 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=Mu4_13 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l193 lab=bit4}
C {lab_pin.sym} 2060 1600 0 0 {name=l194 lab=vunit}
C {lab_pin.sym} 2100 1630 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2100 1600 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1600 0 0 {name=Mu4_14 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1570 0 1 {name=l197 lab=bit4}
C {lab_pin.sym} 2220 1600 0 0 {name=l198 lab=vunit}
C {lab_pin.sym} 2260 1630 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2260 1600 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=Mu4_15 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l201 lab=bit4}
C {lab_pin.sym} 2380 1600 0 0 {name=l202 lab=vunit}
C {lab_pin.sym} 2420 1630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2420 1600 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mfix l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l205 lab=load_vth}
C {lab_pin.sym} -20 1800 0 0 {name=l206 lab=vunit}
C {lab_pin.sym} 20 1830 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l208 lab=vss}
T {fixed unit, centres code 16} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1800 0 0 {name=Mp5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 300 1800 0 0 {name=l210 lab=dout}
C {lab_pin.sym} 340 1830 0 1 {name=l211 lab=dout_bar}
C {lab_pin.sym} 340 1800 0 1 {name=l212 lab=vdd}
T {dout inverter} 260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1800 0 0 {name=Mn5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 1 {name=l213 lab=dout_bar}
C {lab_pin.sym} 620 1800 0 0 {name=l214 lab=dout}
C {lab_pin.sym} 660 1830 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 660 1800 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1800 0 0 {name=Mh l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 1 {name=l217 lab=hysteresis}
C {lab_pin.sym} 940 1800 0 0 {name=l218 lab=vhys}
C {lab_pin.sym} 980 1830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 980 1800 0 1 {name=l220 lab=vss}
T {hysteresis unit on its own diode line, moves to the vth side on a hit} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mha l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=load_sh}
C {lab_pin.sym} -20 2100 0 0 {name=l222 lab=dout_bar}
C {lab_pin.sym} 20 2130 0 1 {name=l223 lab=hysteresis}
C {lab_pin.sym} 20 2100 0 1 {name=l224 lab=vss}
T {long and narrow, so the pair half on cannot short the loads} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2100 0 0 {name=Mhb l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2070 0 1 {name=l225 lab=load_vth}
C {lab_pin.sym} 300 2100 0 0 {name=l226 lab=dout}
C {lab_pin.sym} 340 2130 0 1 {name=l227 lab=hysteresis}
C {lab_pin.sym} 340 2100 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2100 0 0 {name=Mda l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 1 {name=l229 lab=load_sh}
C {lab_pin.sym} 620 2100 0 0 {name=l230 lab=dout}
C {lab_pin.sym} 660 2130 0 1 {name=l231 lab=load_sh}
C {lab_pin.sym} 660 2100 0 1 {name=l232 lab=vss}
T {dummies cancel the switch charge} 580 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2100 0 0 {name=Mdb l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2070 0 1 {name=l233 lab=load_vth}
C {lab_pin.sym} 940 2100 0 0 {name=l234 lab=dout_bar}
C {lab_pin.sym} 980 2130 0 1 {name=l235 lab=load_vth}
C {lab_pin.sym} 980 2100 0 1 {name=l236 lab=vss}
