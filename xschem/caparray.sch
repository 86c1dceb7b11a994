v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray.sch  MIM array of 40 units in seven groups} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p900 lab=ta}
C {iopin.sym} -200 -180 0 0 {name=p901 lab=ba}
C {iopin.sym} -200 -160 0 0 {name=p902 lab=tb}
C {iopin.sym} -200 -140 0 0 {name=p903 lab=bb}
C {iopin.sym} -200 -120 0 0 {name=p904 lab=tc}
C {iopin.sym} -200 -100 0 0 {name=p905 lab=bc}
C {iopin.sym} -200 -80 0 0 {name=p906 lab=td}
C {iopin.sym} -200 -60 0 0 {name=p907 lab=bd}
C {iopin.sym} -200 -40 0 0 {name=p908 lab=te}
C {iopin.sym} -200 -20 0 0 {name=p909 lab=be}
C {iopin.sym} -200 0 0 0 {name=p910 lab=tf}
C {iopin.sym} -200 20 0 0 {name=p911 lab=bf}
C {iopin.sym} -200 40 0 0 {name=p912 lab=tg}
C {iopin.sym} -200 60 0 0 {name=p913 lab=bg}
C {iopin.sym} -200 80 0 0 {name=p914 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=ta}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=ba}
T {unit 75 fF at tt, perimeter terms included} 245 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 1 {name=l3 lab=ta}
C {lab_pin.sym} 350 30 0 1 {name=l4 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=ta}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 1 {name=l7 lab=ta}
C {lab_pin.sym} 650 30 0 1 {name=l8 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=ta}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 -30 0 1 {name=l11 lab=ta}
C {lab_pin.sym} 950 30 0 1 {name=l12 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C7 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=ta}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 0 0 0 {name=C8 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l15 lab=ta}
C {lab_pin.sym} 1250 30 0 1 {name=l16 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C9 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=ba}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C10 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l19 lab=tb}
C {lab_pin.sym} 200 230 0 1 {name=l20 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 200 0 0 {name=C11 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 170 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 350 230 0 1 {name=l22 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C12 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l23 lab=tb}
C {lab_pin.sym} 500 230 0 1 {name=l24 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 200 0 0 {name=C13 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 170 0 1 {name=l25 lab=tb}
C {lab_pin.sym} 650 230 0 1 {name=l26 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C14 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l27 lab=tb}
C {lab_pin.sym} 800 230 0 1 {name=l28 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 200 0 0 {name=C15 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 170 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 950 230 0 1 {name=l30 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C16 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l31 lab=tb}
C {lab_pin.sym} 1100 230 0 1 {name=l32 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 200 0 0 {name=C17 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l33 lab=tb}
C {lab_pin.sym} 1250 230 0 1 {name=l34 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C18 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l35 lab=tb}
C {lab_pin.sym} 1400 230 0 1 {name=l36 lab=bb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C19 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l37 lab=tc}
C {lab_pin.sym} 200 430 0 1 {name=l38 lab=bc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 400 0 0 {name=C20 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 370 0 1 {name=l39 lab=tc}
C {lab_pin.sym} 350 430 0 1 {name=l40 lab=bc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=C21 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l41 lab=tc}
C {lab_pin.sym} 500 430 0 1 {name=l42 lab=bc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 400 0 0 {name=C22 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 370 0 1 {name=l43 lab=tc}
C {lab_pin.sym} 650 430 0 1 {name=l44 lab=bc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C23 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l45 lab=td}
C {lab_pin.sym} 200 630 0 1 {name=l46 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 600 0 0 {name=C24 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 570 0 1 {name=l47 lab=td}
C {lab_pin.sym} 350 630 0 1 {name=l48 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C25 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l49 lab=td}
C {lab_pin.sym} 500 630 0 1 {name=l50 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 600 0 0 {name=C26 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 570 0 1 {name=l51 lab=td}
C {lab_pin.sym} 650 630 0 1 {name=l52 lab=bd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C27 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l53 lab=te}
C {lab_pin.sym} 200 830 0 1 {name=l54 lab=be}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 800 0 0 {name=C28 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 770 0 1 {name=l55 lab=te}
C {lab_pin.sym} 350 830 0 1 {name=l56 lab=be}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=C29 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l57 lab=te}
C {lab_pin.sym} 500 830 0 1 {name=l58 lab=be}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 800 0 0 {name=C30 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 770 0 1 {name=l59 lab=te}
C {lab_pin.sym} 650 830 0 1 {name=l60 lab=be}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C31 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l61 lab=tf}
C {lab_pin.sym} 200 1030 0 1 {name=l62 lab=bf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1000 0 0 {name=C32 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 970 0 1 {name=l63 lab=tf}
C {lab_pin.sym} 350 1030 0 1 {name=l64 lab=bf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=C33 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l65 lab=tf}
C {lab_pin.sym} 500 1030 0 1 {name=l66 lab=bf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1000 0 0 {name=C34 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 970 0 1 {name=l67 lab=tf}
C {lab_pin.sym} 650 1030 0 1 {name=l68 lab=bf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C35 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l69 lab=tg}
C {lab_pin.sym} 200 1230 0 1 {name=l70 lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1200 0 0 {name=C36 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 1170 0 1 {name=l71 lab=tg}
C {lab_pin.sym} 350 1230 0 1 {name=l72 lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=C37 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l73 lab=tg}
C {lab_pin.sym} 500 1230 0 1 {name=l74 lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1200 0 0 {name=C38 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 650 1170 0 1 {name=l75 lab=tg}
C {lab_pin.sym} 650 1230 0 1 {name=l76 lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C39 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l77 lab=tg}
C {lab_pin.sym} 800 1230 0 1 {name=l78 lab=bg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 1200 0 0 {name=C40 model=cap_mim_m3_1 W=5.975 L=5.975 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 1170 0 1 {name=l79 lab=tg}
C {lab_pin.sym} 950 1230 0 1 {name=l80 lab=bg}
