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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MB1 L=1 W=5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {lvt diode keeps ib near 0.85 V at ss_cold for the cascoded sink} 245 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MB2 L=1 W=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {a tenth of MB1, about 1.2 uA} 545 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB3 L=1 W=2.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {an eighth of MB4} 845 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MB4 L=1 W=20 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
T {10 uA near weak inversion, Vdsat under 0.1 V} 1145 -75 0 0 0.2 0.2 {}
T {preamp} 200 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M1 L=0.5 W=16 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=pa_n}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=vss}
T {wide lvt in weak inversion leaves the tail 0.19 V at 0.755 V, ss_cold} 245 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M2 L=0.5 W=16 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l21 lab=pa_p}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 520 430 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 520 400 0 1 {name=l24 lab=vss}
T {same as M1} 545 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M3 L=1 W=2.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=pa_n}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=pa_n}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=vdd}
T {lvt load sets the outputs at 0.9 to 1.4 V over corners} 845 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=M4 L=1 W=2.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l30 lab=pa_p}
C {lab_pin.sym} 1120 430 0 1 {name=l31 lab=pa_p}
C {lab_pin.sym} 1120 400 0 1 {name=l32 lab=vdd}
T {lvt load sets the outputs at 0.9 to 1.4 V over corners} 1145 325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=M5 L=1 W=1.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=pa_p}
C {lab_pin.sym} 220 630 0 1 {name=l35 lab=pa_n}
C {lab_pin.sym} 220 600 0 1 {name=l36 lab=vdd}
T {0.6 of the diode, gain near 9 without hysteresis} 245 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M6 L=1 W=1.5 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=pa_n}
C {lab_pin.sym} 520 630 0 1 {name=l39 lab=pa_p}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=vdd}
T {0.6 of the diode, gain near 9 without hysteresis} 545 525 0 0 0.2 0.2 {}
T {StrongARM latch} 200 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M10 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l41 lab=sa_tail}
C {lab_pin.sym} 180 1000 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 220 1030 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 1000 0 1 {name=l44 lab=vss}
T {as wide as the pair, so the pair sets the first discharge} 245 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1000 0 0 {name=M11 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l45 lab=sa_xn}
C {lab_pin.sym} 480 1000 0 0 {name=l46 lab=pa_p}
C {lab_pin.sym} 520 1030 0 1 {name=l47 lab=sa_tail}
C {lab_pin.sym} 520 1000 0 1 {name=l48 lab=vss}
T {lvt, full drive from a 0.9 V input at ss_cold} 545 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=M12 L=0.15 W=2 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l49 lab=sa_xp}
C {lab_pin.sym} 780 1000 0 0 {name=l50 lab=pa_n}
C {lab_pin.sym} 820 1030 0 1 {name=l51 lab=sa_tail}
C {lab_pin.sym} 820 1000 0 1 {name=l52 lab=vss}
T {same as M11} 845 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M13 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l53 lab=sa_n}
C {lab_pin.sym} 1080 1000 0 0 {name=l54 lab=sa_p}
C {lab_pin.sym} 1120 1030 0 1 {name=l55 lab=sa_xn}
C {lab_pin.sym} 1120 1000 0 1 {name=l56 lab=vss}
T {minimum length for regeneration speed} 1145 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l57 lab=sa_p}
C {lab_pin.sym} 180 1200 0 0 {name=l58 lab=sa_n}
C {lab_pin.sym} 220 1230 0 1 {name=l59 lab=sa_xp}
C {lab_pin.sym} 220 1200 0 1 {name=l60 lab=vss}
T {same as M13} 245 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M15 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l62 lab=sa_p}
C {lab_pin.sym} 520 1230 0 1 {name=l63 lab=sa_n}
C {lab_pin.sym} 520 1200 0 1 {name=l64 lab=vdd}
T {restores the winning side to vdd} 545 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M16 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l66 lab=sa_n}
C {lab_pin.sym} 820 1230 0 1 {name=l67 lab=sa_p}
C {lab_pin.sym} 820 1200 0 1 {name=l68 lab=vdd}
T {same as M15} 845 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=M17 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 1120 1230 0 1 {name=l71 lab=sa_n}
C {lab_pin.sym} 1120 1200 0 1 {name=l72 lab=vdd}
T {reset in 50 ns needs little, small strobe load} 1145 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M18 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l74 lab=strobe}
C {lab_pin.sym} 220 1430 0 1 {name=l75 lab=sa_p}
C {lab_pin.sym} 220 1400 0 1 {name=l76 lab=vdd}
T {same as M17} 245 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=M19 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l78 lab=strobe}
C {lab_pin.sym} 520 1430 0 1 {name=l79 lab=sa_xn}
C {lab_pin.sym} 520 1400 0 1 {name=l80 lab=vdd}
T {same as M17} 545 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M20 L=0.15 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l82 lab=strobe}
C {lab_pin.sym} 820 1430 0 1 {name=l83 lab=sa_xp}
C {lab_pin.sym} 820 1400 0 1 {name=l84 lab=vdd}
T {same as M17} 845 1325 0 0 0.2 0.2 {}
T {SR latch} 200 1690 0 0 0.3 0.3 {}
T {The inverters give sa_n and sa_p the same load at every strobe. Driving NAND gates straight from sa_n and sa_p loaded one side by the held state, and the StrongARM then kept the previous decision at 1 mV.} 200 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M29 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l86 lab=sa_n}
C {lab_pin.sym} 220 1830 0 1 {name=l87 lab=set}
C {lab_pin.sym} 220 1800 0 1 {name=l88 lab=vdd}
T {weak pull-up puts the trip near 0.7 V, below the common dip of sa_n and sa_p} 245 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=M30 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l89 lab=set}
C {lab_pin.sym} 480 1800 0 0 {name=l90 lab=sa_n}
C {lab_pin.sym} 520 1830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l92 lab=vss}
T {strong pull-down for the low trip} 545 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M31 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l94 lab=sa_p}
C {lab_pin.sym} 820 1830 0 1 {name=l95 lab=reset}
C {lab_pin.sym} 820 1800 0 1 {name=l96 lab=vdd}
T {same as M29, equal loads on sa_n and sa_p} 845 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1800 0 0 {name=M32 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l97 lab=reset}
C {lab_pin.sym} 1080 1800 0 0 {name=l98 lab=sa_p}
C {lab_pin.sym} 1120 1830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1120 1800 0 1 {name=l100 lab=vss}
T {same as M30} 1145 1725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=M21 L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 180 2000 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 220 2030 0 1 {name=l103 lab=nu1}
C {lab_pin.sym} 220 2000 0 1 {name=l104 lab=vdd}
T {series pull-up drives 10 fF in under 1 ns} 245 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=M22 L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l105 lab=nu1}
C {lab_pin.sym} 480 2000 0 0 {name=l106 lab=outb}
C {lab_pin.sym} 520 2030 0 1 {name=l107 lab=out}
C {lab_pin.sym} 520 2000 0 1 {name=l108 lab=vdd}
T {same as M21} 545 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=M23 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l109 lab=out}
C {lab_pin.sym} 780 2000 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 820 2030 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 820 2000 0 1 {name=l112 lab=vss}
T {parallel pull-downs need little width} 845 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2000 0 0 {name=M24 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 1 {name=l113 lab=out}
C {lab_pin.sym} 1080 2000 0 0 {name=l114 lab=outb}
C {lab_pin.sym} 1120 2030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1120 2000 0 1 {name=l116 lab=vss}
T {same as M23} 1145 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=M25 L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 180 2200 0 0 {name=l118 lab=set}
C {lab_pin.sym} 220 2230 0 1 {name=l119 lab=nu2}
C {lab_pin.sym} 220 2200 0 1 {name=l120 lab=vdd}
T {same as M21} 245 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2200 0 0 {name=M26 L=0.15 W=1.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l121 lab=nu2}
C {lab_pin.sym} 480 2200 0 0 {name=l122 lab=out}
C {lab_pin.sym} 520 2230 0 1 {name=l123 lab=outb}
C {lab_pin.sym} 520 2200 0 1 {name=l124 lab=vdd}
T {same as M21} 545 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M27 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l125 lab=outb}
C {lab_pin.sym} 780 2200 0 0 {name=l126 lab=set}
C {lab_pin.sym} 820 2230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l128 lab=vss}
T {same as M23} 845 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=M28 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 1 {name=l129 lab=outb}
C {lab_pin.sym} 1080 2200 0 0 {name=l130 lab=out}
C {lab_pin.sym} 1120 2230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 2200 0 1 {name=l132 lab=vss}
T {same as M23} 1145 2125 0 0 0.2 0.2 {}
