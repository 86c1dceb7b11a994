v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swdrv.sch  Set-reset gate driver held between strobes} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p900 lab=en}
C {ipin.sym} -200 -280 0 0 {name=p901 lab=brk_n}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=mk}
C {opin.sym} -200 -240 0 0 {name=p903 lab=g}
C {opin.sym} -200 -220 0 0 {name=p904 lab=gb}
C {iopin.sym} -200 -200 0 0 {name=p905 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p906 lab=vss}
T {set and reset stacks} 200 -400 0 0 0.3 0.3 {}
T {The strobes sit next to p, so an enable that moves between strobes reaches only the middle node of a stack.} 200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=p}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=mk}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=set_mid}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {beats the keeper PMOS at ss_cold} 245 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=set_mid}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
T {same as M1} 245 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=reset_mid}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=brk_n}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=p}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdd}
T {2 um, so the PMOS stack beats the keeper NMOS at ss_cold} 545 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M4 L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=reset_mid}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vdd}
T {same as M3} 545 -75 0 0 0.2 0.2 {}
T {gate and keeper} 800 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5 L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=p}
C {lab_pin.sym} 820 -170 0 1 {name=l19 lab=g}
C {lab_pin.sym} 820 -200 0 1 {name=l20 lab=vdd}
T {switches a 4 um lvt gate in under 1 ns} 845 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=g}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=p}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
T {half of M5 for a matching falling edge} 845 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M7 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=g}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=p}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=vdd}
T {weak, loses to the NMOS stack} 1145 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M8 L=0.8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=p}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=g}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=vss}
T {long, loses to the PMOS stack} 1145 -75 0 0 0.2 0.2 {}
T {dummy gate} 1400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.15 W=3.0 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l34 lab=g}
C {lab_pin.sym} 1420 -170 0 1 {name=l35 lab=gb}
C {lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vdd}
T {follows g, so a dummy turns on only after its switch is off} 1445 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M10 L=0.15 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=gb}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=g}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
T {pulls the 5 um PMOS gate of a TG low} 1445 -75 0 0 0.2 0.2 {}
