v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Folded-cascode OTA of the column} -400 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {bias diode, 10 uA} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MB2 L=1 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=bias_n}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MB4 L=1 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=casc_n}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=vdd}
T {5 uA} 90 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MB3C L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l13 lab=bias_n}
C {lab_pin.sym} 460 220 0 0 {name=l14 lab=casc_n}
C {lab_pin.sym} 500 250 0 1 {name=l15 lab=bias_low}
C {lab_pin.sym} 500 220 0 1 {name=l16 lab=vss}
T {sets MB3 at the sinks Vds} 570 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 440 0 0 {name=MB3 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 410 0 1 {name=l17 lab=bias_low}
C {lab_pin.sym} 460 440 0 0 {name=l18 lab=bias_n}
C {lab_pin.sym} 500 470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 440 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 660 0 0 {name=MB5 L=3 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 630 0 1 {name=l21 lab=casc_n}
C {lab_pin.sym} 460 660 0 0 {name=l22 lab=casc_n}
C {lab_pin.sym} 500 690 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 660 0 1 {name=l24 lab=vss}
T {low W/L, gate about 0.3 V above a cascode Vgs} 570 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MB6 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l25 lab=casc_p}
C {lab_pin.sym} 940 660 0 0 {name=l26 lab=bias_n}
C {lab_pin.sym} 980 690 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 660 0 1 {name=l28 lab=vss}
T {5 uA} 1050 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=MB7 L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 940 440 0 0 {name=l30 lab=casc_p}
C {lab_pin.sym} 980 470 0 1 {name=l31 lab=casc_p}
C {lab_pin.sym} 980 440 0 1 {name=l32 lab=vdd}
T {low W/L, VDD-referenced} 1050 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MT L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1460 30 0 1 {name=l35 lab=tail_top}
C {lab_pin.sym} 1460 0 0 1 {name=l36 lab=vdd}
T {40 uA, slew current} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MTC L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l37 lab=tail_top}
C {lab_pin.sym} 1420 220 0 0 {name=l38 lab=casc_p}
C {lab_pin.sym} 1460 250 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1460 220 0 1 {name=l40 lab=vdd}
T {supply rejection of the tail} 1530 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 440 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 410 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1420 440 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 1460 470 0 1 {name=l43 lab=fold_plus}
C {lab_pin.sym} 1460 440 0 1 {name=l44 lab=tail}
T {near weak inversion, well on tail} 1530 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 440 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1900 440 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1940 470 0 1 {name=l47 lab=fold_minus}
C {lab_pin.sym} 1940 440 0 1 {name=l48 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=M3 L=2 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 1 {name=l49 lab=fold_plus}
C {lab_pin.sym} 1420 880 0 0 {name=l50 lab=bias_n}
C {lab_pin.sym} 1460 910 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1460 880 0 1 {name=l52 lab=vss}
T {low gm/Id, long L for flicker} 1530 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=M4 L=2 W=14 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 850 0 1 {name=l53 lab=fold_minus}
C {lab_pin.sym} 1900 880 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 1940 910 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1940 880 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=M5 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 1420 660 0 0 {name=l58 lab=casc_n}
C {lab_pin.sym} 1460 690 0 1 {name=l59 lab=fold_plus}
C {lab_pin.sym} 1460 660 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 660 0 0 {name=M6 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1900 660 0 0 {name=l62 lab=casc_n}
C {lab_pin.sym} 1940 690 0 1 {name=l63 lab=fold_minus}
C {lab_pin.sym} 1940 660 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 440 0 0 {name=M7 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 410 0 1 {name=l65 lab=load_plus}
C {lab_pin.sym} 2380 440 0 0 {name=l66 lab=casc_p}
C {lab_pin.sym} 2420 470 0 1 {name=l67 lab=mirror}
C {lab_pin.sym} 2420 440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 440 0 0 {name=M8 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 410 0 1 {name=l69 lab=load_minus}
C {lab_pin.sym} 2860 440 0 0 {name=l70 lab=casc_p}
C {lab_pin.sym} 2900 470 0 1 {name=l71 lab=out}
C {lab_pin.sym} 2900 440 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=M9 L=2 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2380 220 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 2420 250 0 1 {name=l75 lab=load_plus}
C {lab_pin.sym} 2420 220 0 1 {name=l76 lab=vdd}
T {low gm/Id, long L for flicker} 2490 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 220 0 0 {name=M10 L=2 W=15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 190 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2860 220 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 2900 250 0 1 {name=l79 lab=load_minus}
C {lab_pin.sym} 2900 220 0 1 {name=l80 lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -160 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
