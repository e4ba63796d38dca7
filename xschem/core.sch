v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sh}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vth}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {opin.sym} -400 280 0 0 {name=p8 lab=dout}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbp}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vunit}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vhys}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {disc.sym} 0 0 0 0 {name=xdisc}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=sh}
C {lab_pin.sym} -120 20 0 0 {name=l2 lab=vth}
C {lab_pin.sym} -120 40 0 0 {name=l3 lab=load_sh}
C {lab_pin.sym} -120 60 0 0 {name=l4 lab=load_vth}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=dout}
C {lab_pin.sym} -120 100 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -120 120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -120 140 0 0 {name=l8 lab=vss}
C {tdac.sym} 400 0 0 0 {name=xtdac}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=trim0}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=trim1}
C {lab_pin.sym} 280 40 0 0 {name=l11 lab=trim2}
C {lab_pin.sym} 280 60 0 0 {name=l12 lab=trim3}
C {lab_pin.sym} 280 80 0 0 {name=l13 lab=trim4}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=dout}
C {lab_pin.sym} 280 120 0 0 {name=l15 lab=vunit}
C {lab_pin.sym} 280 140 0 0 {name=l16 lab=load_sh}
C {lab_pin.sym} 280 160 0 0 {name=l17 lab=load_vth}
C {lab_pin.sym} 280 180 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l24 lab=vhys}
