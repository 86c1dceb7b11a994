v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv.sch  Set-reset gate driver held between strobes} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p900 lab=en}
C {ipin.sym} -200 -280 0 0 {name=p901 lab=brk}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=mk}
C {opin.sym} -200 -240 0 0 {name=p903 lab=g}
C {opin.sym} -200 -220 0 0 {name=p904 lab=gb}
C {iopin.sym} -200 -200 0 0 {name=p905 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p906 lab=vss}
T {enable inverter} 200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {set and reset stacks} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M3 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l9 lab=p}
C {lab_pin.sym} 480 -100 0 0 {name=l10 lab=mk}
C {lab_pin.sym} 520 -70 0 1 {name=l11 lab=set_mid}
C {lab_pin.sym} 520 -100 0 1 {name=l12 lab=vss}
T {stacks overpower the latch at ss_cold} 545 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M4 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=set_mid}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M5 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=q}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=brk}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=reset_mid}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M6 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=reset_mid}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
T {state latch} 1100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=p}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=q}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=vdd}
T {weak, loses to a stack} 1145 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=q}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=p}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=p}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vdd}
T {weak, loses to a stack} 1445 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=p}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
T {gate outputs} 1700 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M11 L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1680 -200 0 0 {name=l42 lab=p}
C {lab_pin.sym} 1720 -170 0 1 {name=l43 lab=g}
C {lab_pin.sym} 1720 -200 0 1 {name=l44 lab=vdd}
T {switches a 4 um lvt gate in under 1 ns} 1745 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M12 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l45 lab=g}
C {lab_pin.sym} 1680 0 0 0 {name=l46 lab=p}
C {lab_pin.sym} 1720 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M13 L=0.15 W=3.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 -200 0 0 {name=l50 lab=g}
C {lab_pin.sym} 2020 -170 0 1 {name=l51 lab=gb}
C {lab_pin.sym} 2020 -200 0 1 {name=l52 lab=vdd}
T {follows g, so a dummy turns on only after its switch is off} 2045 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M14 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l53 lab=gb}
C {lab_pin.sym} 1980 0 0 0 {name=l54 lab=g}
C {lab_pin.sym} 2020 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l56 lab=vss}
