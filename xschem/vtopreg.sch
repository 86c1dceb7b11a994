v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtopreg.sch  Held supply of the top-plate drivers} -200 -360 0 0 0.4 0.4 {}
C {iopin.sym} -200 -300 0 0 {name=p900 lab=vdd}
C {ipin.sym} -200 -280 0 0 {name=p901 lab=refresh}
C {opin.sym} -200 -260 0 0 {name=p902 lab=vtop}
C {iopin.sym} -200 -240 0 0 {name=p903 lab=vss}
T {refresh and hold} -400 -110 0 0 0.3 0.3 {}
T {followers} -400 190 0 0 0.3 0.3 {}
T {bleed} -400 490 0 0 0.3 0.3 {}
T {decoupling} -400 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MI1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l2 lab=refresh}
C {lab_pin.sym} 820 30 0 1 {name=l3 lab=refresh_n}
C {lab_pin.sym} 820 0 0 1 {name=l4 lab=vdd}
T {least size, the inverter only moves the gate of MS} 845 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l5 lab=refresh_n}
C {lab_pin.sym} 1180 0 0 0 {name=l6 lab=refresh}
C {lab_pin.sym} 1220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l8 lab=vss}
T {least size} 1245 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MS L=0.5 W=1 nf=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=refresh_n}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {charges the held node within 0.1 us of the ramp, and with its gate at VDD in hold leaks too little to move it within a row} 45 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MH L=8 W=7 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {about 0.45 pF, to swamp the followers' gate-drain overlap to VDD} 445 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=hold}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=refresh_n}
T {lifts the held node by about 4 % of VDD when the refresh ends, which takes back part of the followers' drop} 1645 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 300 0 0 {name=MF1 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=vtop}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
T {0.6 um bin, whose drain moves its source by about -19 dB where the 0.5 um bin gave -3 dB at ff_hot} 45 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 300 0 0 {name=MF2 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=vtop}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vss}
T {sixteen in parallel hold the refreshed drop near 0.25 V at ss_cold} 445 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 300 0 0 {name=MF3 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=vtop}
C {lab_pin.sym} 820 300 0 1 {name=l30 lab=vss}
T {same as MF1} 845 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 300 0 0 {name=MF4 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=hold}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=vtop}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=vss}
T {same as MF1} 1245 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 300 0 0 {name=MF5 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 1620 330 0 1 {name=l37 lab=vtop}
C {lab_pin.sym} 1620 300 0 1 {name=l38 lab=vss}
T {same as MF1} 1645 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 300 0 0 {name=MF6 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l40 lab=hold}
C {lab_pin.sym} 2020 330 0 1 {name=l41 lab=vtop}
C {lab_pin.sym} 2020 300 0 1 {name=l42 lab=vss}
T {same as MF1} 2045 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2400 300 0 0 {name=MF7 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=l44 lab=hold}
C {lab_pin.sym} 2420 330 0 1 {name=l45 lab=vtop}
C {lab_pin.sym} 2420 300 0 1 {name=l46 lab=vss}
T {same as MF1} 2445 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 300 0 0 {name=MF8 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2780 300 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 2820 330 0 1 {name=l49 lab=vtop}
C {lab_pin.sym} 2820 300 0 1 {name=l50 lab=vss}
T {same as MF1} 2845 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3200 300 0 0 {name=MF9 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3180 300 0 0 {name=l52 lab=hold}
C {lab_pin.sym} 3220 330 0 1 {name=l53 lab=vtop}
C {lab_pin.sym} 3220 300 0 1 {name=l54 lab=vss}
T {same as MF1} 3245 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3600 300 0 0 {name=MF10 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=l56 lab=hold}
C {lab_pin.sym} 3620 330 0 1 {name=l57 lab=vtop}
C {lab_pin.sym} 3620 300 0 1 {name=l58 lab=vss}
T {same as MF1} 3645 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4000 300 0 0 {name=MF11 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3980 300 0 0 {name=l60 lab=hold}
C {lab_pin.sym} 4020 330 0 1 {name=l61 lab=vtop}
C {lab_pin.sym} 4020 300 0 1 {name=l62 lab=vss}
T {same as MF1} 4045 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4400 300 0 0 {name=MF12 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 4380 300 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 4420 330 0 1 {name=l65 lab=vtop}
C {lab_pin.sym} 4420 300 0 1 {name=l66 lab=vss}
T {same as MF1} 4445 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4800 300 0 0 {name=MF13 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4780 300 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 4820 330 0 1 {name=l69 lab=vtop}
C {lab_pin.sym} 4820 300 0 1 {name=l70 lab=vss}
T {same as MF1} 4845 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5200 300 0 0 {name=MF14 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5220 270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 5180 300 0 0 {name=l72 lab=hold}
C {lab_pin.sym} 5220 330 0 1 {name=l73 lab=vtop}
C {lab_pin.sym} 5220 300 0 1 {name=l74 lab=vss}
T {same as MF1} 5245 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 300 0 0 {name=MF15 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 5580 300 0 0 {name=l76 lab=hold}
C {lab_pin.sym} 5620 330 0 1 {name=l77 lab=vtop}
C {lab_pin.sym} 5620 300 0 1 {name=l78 lab=vss}
T {same as MF1} 5645 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6000 300 0 0 {name=MF16 L=0.6 W=1 nf=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6020 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 5980 300 0 0 {name=l80 lab=hold}
C {lab_pin.sym} 6020 330 0 1 {name=l81 lab=vtop}
C {lab_pin.sym} 6020 300 0 1 {name=l82 lab=vss}
T {same as MF1} 6045 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MB1 L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l83 lab=vtop}
C {lab_pin.sym} -20 600 0 0 {name=l84 lab=vtop}
C {lab_pin.sym} 20 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l86 lab=vss}
T {bleeds 3.3 to 6.1 uA, so the followers recover from an edge within a clock} 45 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MD1 L=8 W=7 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l88 lab=vtop}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l90 lab=vss}
T {three of about 0.45 pF keep the dip of an edge of all 15 drivers near 0.1 V} 45 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MD2 L=8 W=7 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=vtop}
C {lab_pin.sym} 420 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l94 lab=vss}
T {same as MD1} 445 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MD3 L=8 W=7 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l96 lab=vtop}
C {lab_pin.sym} 820 930 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l98 lab=vss}
T {same as MD1} 845 825 0 0 0.2 0.2 {}
