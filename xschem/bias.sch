v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Cascoded current mirrors from the reference} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -380 0 0 {name=p900 lab=iref}
C {iopin.sym} -400 -360 0 0 {name=p901 lab=ibota}
C {iopin.sym} -400 -340 0 0 {name=p902 lab=ibhi}
C {iopin.sym} -400 -320 0 0 {name=p903 lab=iblo}
C {iopin.sym} -400 -300 0 0 {name=p904 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p905 lab=vss}
T {reference} -20 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1C L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_low}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {cascode, same density as the outputs} 45 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN1 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=ref_low}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vss}
T {reference, long for output resistance} 525 -75 0 0 0.2 0.2 {}
T {cascode gate} -20 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN6 L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=pgate}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {5 uA for the cascode gate leg} 45 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 320 0 0 {name=MP1 L=1 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 500 350 0 1 {name=l15 lab=pgate}
C {lab_pin.sym} 500 320 0 1 {name=l16 lab=vdd}
T {diode of the cascode gate leg} 525 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 320 0 0 {name=MP2 L=1 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 940 320 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 980 350 0 1 {name=l19 lab=ncas}
C {lab_pin.sym} 980 320 0 1 {name=l20 lab=vdd}
T {mirrors MP1} 1005 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=MN7 L=4 W=0.7 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l21 lab=ncas}
C {lab_pin.sym} 1420 320 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 1460 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1460 320 0 1 {name=l24 lab=vss}
T {long narrow diode that sets ncas
0.7 um wide, not 0.5, since the output cascodes
left saturation at ss, 85 C, 1.71 V with 11 uA} 1485 225 0 0 0.2 0.2 {}
T {outputs} -20 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN2C L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l25 lab=ibota}
C {lab_pin.sym} -20 640 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 20 670 0 1 {name=l27 lab=ota_low}
C {lab_pin.sym} 20 640 0 1 {name=l28 lab=vss}
T {cascode of the OTA output} 45 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=MN2 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l29 lab=ota_low}
C {lab_pin.sym} 460 640 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 500 670 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 500 640 0 1 {name=l32 lab=vss}
T {equal to MN1} 525 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MN3C L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l33 lab=ibhi}
C {lab_pin.sym} 940 640 0 0 {name=l34 lab=ncas}
C {lab_pin.sym} 980 670 0 1 {name=l35 lab=hi_low}
C {lab_pin.sym} 980 640 0 1 {name=l36 lab=vss}
T {cascode of the high comparator output} 1005 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=MN3 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l37 lab=hi_low}
C {lab_pin.sym} 1420 640 0 0 {name=l38 lab=iref}
C {lab_pin.sym} 1460 670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1460 640 0 1 {name=l40 lab=vss}
T {equal to MN1} 1485 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 640 0 0 {name=MN4C L=0.5 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 610 0 1 {name=l41 lab=iblo}
C {lab_pin.sym} 1900 640 0 0 {name=l42 lab=ncas}
C {lab_pin.sym} 1940 670 0 1 {name=l43 lab=lo_low}
C {lab_pin.sym} 1940 640 0 1 {name=l44 lab=vss}
T {cascode of the low comparator output} 1965 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 640 0 0 {name=MN4 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 610 0 1 {name=l45 lab=lo_low}
C {lab_pin.sym} 2380 640 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 2420 670 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2420 640 0 1 {name=l48 lab=vss}
T {equal to MN1} 2445 565 0 0 0.2 0.2 {}
