v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg.sch  Low-threshold transmission gate for bottom plates} -200 -360 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p900 lab=a}
C {iopin.sym} -200 -280 0 0 {name=p901 lab=b}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=g}
C {ipin.sym} -200 -240 0 0 {name=p903 lab=gb}
C {iopin.sym} -200 -220 0 0 {name=p904 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p905 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=4 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {widened where gate area is cheap, carries the low half to 0.9 V} 245 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.35 W=5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {least width for 2.9 kohm worst case at ss_cold, 1.71 V} 645 -75 0 0 0.2 0.2 {}
