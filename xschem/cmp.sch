v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp.sch  Preamp, StrongARM and SR latch comparator} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p900 lab=inp}
C {ipin.sym} -200 -280 0 0 {name=p901 lab=inn}
C {ipin.sym} -200 -260 0 0 {name=p902 lab=strobe}
C {opin.sym} -200 -240 0 0 {name=p903 lab=out}
C {iopin.sym} -200 -220 0 0 {name=p904 lab=ib}
C {iopin.sym} -200 -200 0 0 {name=p905 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p906 lab=vss}
T {bias mirrors} 200 -110 0 0 0.3 0.3 {}
T {preamp} 200 290 0 0 0.3 0.3 {}
T {StrongARM latch} 200 690 0 0 0.3 0.3 {}
T {SR latch} 200 1390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MB1 L=2 W=2 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {diode for the 5 uA sink} 245 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MB2 L=2 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vdd}
T {half of MB1} 505 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MB3 L=2 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MB4 L=2 W=4 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
T {4x MB3, 10 uA tail} 1025 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1 L=0.5 W=4 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=pa_n}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=vss}
T {weak inversion} 245 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=M2 L=0.5 W=4 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l21 lab=pa_p}
C {lab_pin.sym} 440 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 480 430 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 480 400 0 1 {name=l24 lab=vss}
T {weak inversion} 505 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 400 0 0 {name=M3 L=1 W=2.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l26 lab=pa_n}
C {lab_pin.sym} 740 430 0 1 {name=l27 lab=pa_n}
C {lab_pin.sym} 740 400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=M4 L=1 W=2.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l30 lab=pa_p}
C {lab_pin.sym} 1000 430 0 1 {name=l31 lab=pa_p}
C {lab_pin.sym} 1000 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M5 L=1 W=1.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=pa_p}
C {lab_pin.sym} 220 630 0 1 {name=l35 lab=pa_n}
C {lab_pin.sym} 220 600 0 1 {name=l36 lab=vdd}
T {0.6 of the diode: gain x2.5, no hysteresis} 245 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=M6 L=1 W=1.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l38 lab=pa_n}
C {lab_pin.sym} 480 630 0 1 {name=l39 lab=pa_p}
C {lab_pin.sym} 480 600 0 1 {name=l40 lab=vdd}
T {0.6 of the diode: gain x2.5, no hysteresis} 505 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M10 L=0.15 W=2 nf=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l41 lab=sa_tail}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 220 830 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 800 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 800 0 0 {name=M11 L=0.15 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 770 0 1 {name=l45 lab=sa_xn}
C {lab_pin.sym} 440 800 0 0 {name=l46 lab=pa_p}
C {lab_pin.sym} 480 830 0 1 {name=l47 lab=sa_tail}
C {lab_pin.sym} 480 800 0 1 {name=l48 lab=vss}
T {lvt for gate near 0.8 V} 505 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 800 0 0 {name=M12 L=0.15 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l49 lab=sa_xp}
C {lab_pin.sym} 700 800 0 0 {name=l50 lab=pa_n}
C {lab_pin.sym} 740 830 0 1 {name=l51 lab=sa_tail}
C {lab_pin.sym} 740 800 0 1 {name=l52 lab=vss}
T {lvt for gate near 0.8 V} 765 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l53 lab=sa_n}
C {lab_pin.sym} 960 800 0 0 {name=l54 lab=sa_p}
C {lab_pin.sym} 1000 830 0 1 {name=l55 lab=sa_xn}
C {lab_pin.sym} 1000 800 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l57 lab=sa_p}
C {lab_pin.sym} 180 1000 0 0 {name=l58 lab=sa_n}
C {lab_pin.sym} 220 1030 0 1 {name=l59 lab=sa_xp}
C {lab_pin.sym} 220 1000 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=M15 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 440 1000 0 0 {name=l62 lab=sa_p}
C {lab_pin.sym} 480 1030 0 1 {name=l63 lab=sa_n}
C {lab_pin.sym} 480 1000 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M16 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l66 lab=sa_n}
C {lab_pin.sym} 740 1030 0 1 {name=l67 lab=sa_p}
C {lab_pin.sym} 740 1000 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=M17 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 1000 1030 0 1 {name=l71 lab=sa_n}
C {lab_pin.sym} 1000 1000 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M18 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=strobe}
C {lab_pin.sym} 220 1230 0 1 {name=l75 lab=sa_p}
C {lab_pin.sym} 220 1200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=M19 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=l78 lab=strobe}
C {lab_pin.sym} 480 1230 0 1 {name=l79 lab=sa_xn}
C {lab_pin.sym} 480 1200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M20 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l82 lab=strobe}
C {lab_pin.sym} 740 1230 0 1 {name=l83 lab=sa_xp}
C {lab_pin.sym} 740 1200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=M21 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l86 lab=sa_n}
C {lab_pin.sym} 220 1530 0 1 {name=l87 lab=out}
C {lab_pin.sym} 220 1500 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 1500 0 0 {name=M22 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 440 1500 0 0 {name=l90 lab=outb}
C {lab_pin.sym} 480 1530 0 1 {name=l91 lab=out}
C {lab_pin.sym} 480 1500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=M23 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l93 lab=out}
C {lab_pin.sym} 700 1500 0 0 {name=l94 lab=sa_n}
C {lab_pin.sym} 740 1530 0 1 {name=l95 lab=nd1}
C {lab_pin.sym} 740 1500 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=M24 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l97 lab=nd1}
C {lab_pin.sym} 960 1500 0 0 {name=l98 lab=outb}
C {lab_pin.sym} 1000 1530 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1000 1500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=M25 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 180 1700 0 0 {name=l102 lab=sa_p}
C {lab_pin.sym} 220 1730 0 1 {name=l103 lab=outb}
C {lab_pin.sym} 220 1700 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 1700 0 0 {name=M26 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1670 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 440 1700 0 0 {name=l106 lab=out}
C {lab_pin.sym} 480 1730 0 1 {name=l107 lab=outb}
C {lab_pin.sym} 480 1700 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1700 0 0 {name=M27 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l109 lab=outb}
C {lab_pin.sym} 700 1700 0 0 {name=l110 lab=sa_p}
C {lab_pin.sym} 740 1730 0 1 {name=l111 lab=nd2}
C {lab_pin.sym} 740 1700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1700 0 0 {name=M28 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l113 lab=nd2}
C {lab_pin.sym} 960 1700 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1000 1730 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1000 1700 0 1 {name=l116 lab=vss}
