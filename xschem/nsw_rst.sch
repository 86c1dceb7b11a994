v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsw_rst.sch  Reset switch between X and Y with dummy} -200 -360 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p900 lab=a}
C {iopin.sym} -200 -280 0 0 {name=p901 lab=b}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=g}
C {ipin.sym} -200 -240 0 0 {name=p903 lab=gb}
C {iopin.sym} -200 -220 0 0 {name=p904 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {4 um for its resistance with the gate on the regulated driver supply} 245 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=a}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {half size on the X side} 645 -75 0 0 0.2 0.2 {}
