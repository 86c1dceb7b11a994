v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  Gain-boosted folded-cascode OTA of the column} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p900 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p901 lab=inn}
C {opin.sym} -400 -340 0 0 {name=p902 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p903 lab=ib}
C {iopin.sym} -400 -300 0 0 {name=p904 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p905 lab=vss}
T {bias legs} -20 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode for the 10 uA from the bias block} 45 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MB2 L=1 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=bias_n}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=vdd}
T {10 uA into the sink reference} 525 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MB4 L=1 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 980 30 0 1 {name=l11 lab=casc_n}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
T {2.5 uA into the NMOS cascode gate} 1005 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MB7 L=0.8 W=0.7 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=casc_p}
C {lab_pin.sym} 1460 30 0 1 {name=l15 lab=casc_p}
C {lab_pin.sym} 1460 0 0 1 {name=l16 lab=vdd}
T {VDD-referenced, splits the room between M10 and M8 at ss_hot} 1485 -75 0 0 0.2 0.2 {}
T {sink reference and cascode gates} -20 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB3C L=1 W=15 nf=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=bias_n}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=casc_n}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=bias_low}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
T {same current density as M5 and M6} 45 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=MB3 L=2 W=5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l21 lab=bias_low}
C {lab_pin.sym} 460 320 0 0 {name=l22 lab=bias_n}
C {lab_pin.sym} 500 350 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 500 320 0 1 {name=l24 lab=vss}
T {sink reference, a quarter of M3} 525 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MB5 L=4 W=0.9 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l25 lab=casc_n}
C {lab_pin.sym} 940 320 0 0 {name=l26 lab=casc_n}
C {lab_pin.sym} 980 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 320 0 1 {name=l28 lab=vss}
T {long narrow diode, splits the room between M4 and M6 at 0.42 V} 1005 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=MB6 L=2 W=2.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l29 lab=casc_p}
C {lab_pin.sym} 1420 320 0 0 {name=l30 lab=bias_n}
C {lab_pin.sym} 1460 350 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1460 320 0 1 {name=l32 lab=vss}
T {5 uA into MB7} 1485 245 0 0 0.2 0.2 {}
T {tail and input pair} -20 530 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MT L=1 W=40 nf=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 670 0 1 {name=l35 lab=tail_top}
C {lab_pin.sym} 20 640 0 1 {name=l36 lab=vdd}
T {50 uA tail, the slew current} 45 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 0 0 {name=MTC L=0.5 W=60 nf=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l37 lab=tail_top}
C {lab_pin.sym} 460 640 0 0 {name=l38 lab=casc_p}
C {lab_pin.sym} 500 670 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 500 640 0 1 {name=l40 lab=vdd}
T {holds the tail current against VDD, wide to leave MT room} 525 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 640 0 0 {name=M1 L=0.7 W=100 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 940 640 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 980 670 0 1 {name=l43 lab=fold_plus}
C {lab_pin.sym} 980 640 0 1 {name=l44 lab=tail}
T {lvt, gm/Id near 15, well on the tail} 1005 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 640 0 0 {name=M2 L=0.7 W=100 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1420 640 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 1460 670 0 1 {name=l47 lab=fold_minus}
C {lab_pin.sym} 1460 640 0 1 {name=l48 lab=tail}
T {matches M1} 1485 565 0 0 0.2 0.2 {}
T {folding sinks and cascodes} -20 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M3 L=2 W=20 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=fold_plus}
C {lab_pin.sym} -20 960 0 0 {name=l50 lab=bias_n}
C {lab_pin.sym} 20 990 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l52 lab=vss}
T {40 uA, gm/Id near 10, long for flicker} 45 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=M4 L=2 W=20 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l53 lab=fold_minus}
C {lab_pin.sym} 460 960 0 0 {name=l54 lab=bias_n}
C {lab_pin.sym} 500 990 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 500 960 0 1 {name=l56 lab=vss}
T {matches M3} 525 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M5 L=1 W=24 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 940 960 0 0 {name=l58 lab=casc_n}
C {lab_pin.sym} 980 990 0 1 {name=l59 lab=fold_plus}
C {lab_pin.sym} 980 960 0 1 {name=l60 lab=vss}
T {sets the fold level that the NMOS booster copies to M6} 1005 885 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=M6 L=0.5 W=12 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1420 960 0 0 {name=l62 lab=boost_n}
C {lab_pin.sym} 1460 990 0 1 {name=l63 lab=fold_minus}
C {lab_pin.sym} 1460 960 0 1 {name=l64 lab=vss}
T {short, the booster supplies the gain and a small gate keeps its loop fast} 1485 885 0 0 0.2 0.2 {}
T {cascode mirror load} -20 1170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M7 L=0.5 W=36 nf=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l65 lab=load_plus}
C {lab_pin.sym} -20 1280 0 0 {name=l66 lab=casc_p}
C {lab_pin.sym} 20 1310 0 1 {name=l67 lab=mirror}
C {lab_pin.sym} 20 1280 0 1 {name=l68 lab=vdd}
T {short for a fast load node, wide for headroom at 1.30 V} 45 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1280 0 0 {name=M8 L=0.5 W=36 nf=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1250 0 1 {name=l69 lab=load_minus}
C {lab_pin.sym} 460 1280 0 0 {name=l70 lab=boost_p}
C {lab_pin.sym} 500 1310 0 1 {name=l71 lab=out}
C {lab_pin.sym} 500 1280 0 1 {name=l72 lab=vdd}
T {matches M7, gate driven by the PMOS booster} 525 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1280 0 0 {name=M9 L=1 W=16 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 940 1280 0 0 {name=l74 lab=mirror}
C {lab_pin.sym} 980 1310 0 1 {name=l75 lab=load_plus}
C {lab_pin.sym} 980 1280 0 1 {name=l76 lab=vdd}
T {lvt keeps the mirror node above M5} 1005 1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 1280 0 0 {name=M10 L=1 W=16 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1420 1280 0 0 {name=l78 lab=mirror}
C {lab_pin.sym} 1460 1310 0 1 {name=l79 lab=load_minus}
C {lab_pin.sym} 1460 1280 0 1 {name=l80 lab=vdd}
T {matches M9} 1485 1205 0 0 0.2 0.2 {}
T {output compensation} -20 1490 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l81 lab=out}
C {lab_pin.sym} 0 1630 0 1 {name=l82 lab=vss}
T {about 300 fF, holds unity feedback on a light Y to 60 degrees} 45 1525 0 0 0.2 0.2 {}
T {NMOS cascode booster} -20 1810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M11 L=0.5 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l83 lab=boost_n_tail}
C {lab_pin.sym} -20 1920 0 0 {name=l84 lab=fold_plus}
C {lab_pin.sym} 20 1950 0 1 {name=l85 lab=boost_n_mirror}
C {lab_pin.sym} 20 1920 0 1 {name=l86 lab=boost_n_tail}
T {standard Vt lets the output sit above the fold level} 45 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1920 0 0 {name=M12 L=0.5 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l87 lab=boost_n_tail}
C {lab_pin.sym} 460 1920 0 0 {name=l88 lab=fold_minus}
C {lab_pin.sym} 500 1950 0 1 {name=l89 lab=boost_n}
C {lab_pin.sym} 500 1920 0 1 {name=l90 lab=boost_n_tail}
T {matches M11, inverting side} 525 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1920 0 0 {name=M13 L=0.5 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l91 lab=boost_n_mirror}
C {lab_pin.sym} 940 1920 0 0 {name=l92 lab=boost_n_mirror}
C {lab_pin.sym} 980 1950 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 980 1920 0 1 {name=l94 lab=vss}
T {short, keeps the mirror pole past the booster crossover} 1005 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1920 0 0 {name=M14 L=0.5 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l95 lab=boost_n}
C {lab_pin.sym} 1420 1920 0 0 {name=l96 lab=boost_n_mirror}
C {lab_pin.sym} 1460 1950 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1460 1920 0 1 {name=l98 lab=vss}
T {matches M13} 1485 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1920 0 0 {name=M15 L=1 W=2.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1890 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1900 1920 0 0 {name=l100 lab=ib}
C {lab_pin.sym} 1940 1950 0 1 {name=l101 lab=boost_n_tail}
C {lab_pin.sym} 1940 1920 0 1 {name=l102 lab=vdd}
T {3 uA, crossover near 150 MHz, between the main crossover and the fold pole} 1965 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 1920 0 0 {name=CBN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 1890 0 1 {name=l139 lab=boost_n}
C {lab_pin.sym} 2880 1950 0 1 {name=l140 lab=vss}
T {about 2.6 fF, slows the booster to 45 degrees or more} 2925 1845 0 0 0.2 0.2 {}
T {PMOS cascode booster, level shift} -20 2130 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2240 0 0 {name=M16 L=0.5 W=24 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l104 lab=load_plus}
C {lab_pin.sym} 20 2270 0 1 {name=l105 lab=shift_plus}
C {lab_pin.sym} 20 2240 0 1 {name=l106 lab=vss}
T {lvt follower drops the load level so an NMOS pair fits, wide for a low shift} 45 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 2240 0 0 {name=M17 L=0.5 W=24 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 2210 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 460 2240 0 0 {name=l108 lab=load_minus}
C {lab_pin.sym} 500 2270 0 1 {name=l109 lab=shift_minus}
C {lab_pin.sym} 500 2240 0 1 {name=l110 lab=vss}
T {matches M16} 525 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 2240 0 0 {name=M18 L=2 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2210 0 1 {name=l111 lab=shift_plus}
C {lab_pin.sym} 940 2240 0 0 {name=l112 lab=bias_n}
C {lab_pin.sym} 980 2270 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 980 2240 0 1 {name=l114 lab=vss}
T {3 uA keeps the follower pole past the booster crossover} 1005 2165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=M19 L=2 W=1.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2210 0 1 {name=l115 lab=shift_minus}
C {lab_pin.sym} 1420 2240 0 0 {name=l116 lab=bias_n}
C {lab_pin.sym} 1460 2270 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1460 2240 0 1 {name=l118 lab=vss}
T {matches M18} 1485 2165 0 0 0.2 0.2 {}
T {PMOS cascode booster} -20 2450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=M20 L=0.5 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l119 lab=boost_p_mirror}
C {lab_pin.sym} -20 2560 0 0 {name=l120 lab=shift_plus}
C {lab_pin.sym} 20 2590 0 1 {name=l121 lab=boost_p_tail}
C {lab_pin.sym} 20 2560 0 1 {name=l122 lab=vss}
T {sized with M16 so M24 stays saturated at ss_cold} 45 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2560 0 0 {name=M21 L=0.5 W=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 2530 0 1 {name=l123 lab=boost_p}
C {lab_pin.sym} 460 2560 0 0 {name=l124 lab=shift_minus}
C {lab_pin.sym} 500 2590 0 1 {name=l125 lab=boost_p_tail}
C {lab_pin.sym} 500 2560 0 1 {name=l126 lab=vss}
T {matches M20, inverting side} 525 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 2560 0 0 {name=M22 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2530 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 940 2560 0 0 {name=l128 lab=boost_p_mirror}
C {lab_pin.sym} 980 2590 0 1 {name=l129 lab=boost_p_mirror}
C {lab_pin.sym} 980 2560 0 1 {name=l130 lab=vdd}
T {short for a fast mirror pole} 1005 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2560 0 0 {name=M23 L=0.5 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2530 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1420 2560 0 0 {name=l132 lab=boost_p_mirror}
C {lab_pin.sym} 1460 2590 0 1 {name=l133 lab=boost_p}
C {lab_pin.sym} 1460 2560 0 1 {name=l134 lab=vdd}
T {matches M22} 1485 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2560 0 0 {name=M24 L=2 W=2.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2530 0 1 {name=l135 lab=boost_p_tail}
C {lab_pin.sym} 1900 2560 0 0 {name=l136 lab=bias_n}
C {lab_pin.sym} 1940 2590 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1940 2560 0 1 {name=l138 lab=vss}
T {5 uA, crossover near 110 MHz for 50 degrees in the booster loop} 1965 2485 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 2560 0 0 {name=CBP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 2530 0 1 {name=l141 lab=boost_p}
C {lab_pin.sym} 2880 2590 0 1 {name=l142 lab=vdd}
T {about 2.6 fF to vdd, slows the booster to 50 degrees or more} 2925 2485 0 0 0.2 0.2 {}
