v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nsw_plain.sch  Top-plate NMOS switch without dummy} -200 -360 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p900 lab=a}
C {iopin.sym} -200 -280 0 0 {name=p901 lab=b}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=g}
C {iopin.sym} -200 -240 0 0 {name=p903 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {least gate area. Groups C, D and G leave X once a row, so their charge is a
fixed offset, and a dummy held on through the cycles would couple VDD into X} 245 -75 0 0 0.2 0.2 {}
