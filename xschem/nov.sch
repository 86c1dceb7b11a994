v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nov.sch  Break and make strobes from the clock} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -200 -300 0 0 {name=p900 lab=clk}
C {ipin.sym} -200 -280 0 0 {name=p901 lab=cmp_en}
C {ipin.sym} -200 -140 0 0 {name=p908 lab=change}
C {opin.sym} -200 -260 0 0 {name=p902 lab=brk_t_n}
C {opin.sym} -200 -240 0 0 {name=p903 lab=brk_b_n}
C {opin.sym} -200 -220 0 0 {name=p904 lab=mk}
C {opin.sym} -200 -200 0 0 {name=p905 lab=strobe}
C {iopin.sym} -200 -180 0 0 {name=p906 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p907 lab=vss}
T {clock input} 200 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdd}
T {sharpens the 1 ns bench edge} 245 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP2 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=ck}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 480 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=vss}
T {delay chain} 200 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP3 L=1.0 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 220 530 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 220 500 0 1 {name=l20 lab=vdd}
T {long channel sets about 0.6 ns a stage at tt; the line has seven stages, two of them slow} 245 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN3 L=1.0 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 180 700 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 220 730 0 1 {name=l23 lab=s1_pull}
C {lab_pin.sym} 220 700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP4 L=0.7 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 520 530 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 520 500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MN4 L=0.7 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 480 700 0 0 {name=l30 lab=s1}
C {lab_pin.sym} 520 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP5 L=2.9 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 820 530 0 1 {name=l35 lab=s5}
C {lab_pin.sym} 820 500 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN5 L=2.9 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l37 lab=s5}
C {lab_pin.sym} 780 700 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 820 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=MP8 L=1.0 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1680 500 0 0 {name=l58 lab=s5}
C {lab_pin.sym} 1720 530 0 1 {name=l59 lab=s6}
C {lab_pin.sym} 1720 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MN8 L=1.0 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l61 lab=s6}
C {lab_pin.sym} 1680 700 0 0 {name=l62 lab=s5}
C {lab_pin.sym} 1720 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MP9 L=1.0 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 500 0 0 {name=l66 lab=s6}
C {lab_pin.sym} 2020 530 0 1 {name=l67 lab=s7}
C {lab_pin.sym} 2020 500 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MN9 L=1.0 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l69 lab=s7}
C {lab_pin.sym} 1980 700 0 0 {name=l70 lab=s6}
C {lab_pin.sym} 2020 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 500 0 0 {name=MP10 L=0.45 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2280 500 0 0 {name=l74 lab=s7}
C {lab_pin.sym} 2320 530 0 1 {name=l75 lab=s8}
C {lab_pin.sym} 2320 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MN10 L=0.45 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 670 0 1 {name=l77 lab=s8}
C {lab_pin.sym} 2280 700 0 0 {name=l78 lab=s7}
C {lab_pin.sym} 2320 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2320 700 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 500 0 0 {name=MP11 L=5.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2580 500 0 0 {name=l82 lab=s8}
C {lab_pin.sym} 2620 530 0 1 {name=l83 lab=s13}
C {lab_pin.sym} 2620 500 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MN11 L=5.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l85 lab=s13}
C {lab_pin.sym} 2580 700 0 0 {name=l86 lab=s8}
C {lab_pin.sym} 2620 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2620 700 0 1 {name=l88 lab=vss}
T {pulse gates} 200 1000 0 0 0.3 0.3 {}
T {Each pulse gate has a third input, change, that keeps the strobes idle at edges where no enable changes.} 200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MP16c L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l235 lab=change_d}
C {lab_pin.sym} 1020 1230 0 1 {name=l236 lab=nbt}
C {lab_pin.sym} 1020 1200 0 1 {name=l237 lab=vdd}
T {change low holds the line idle} 1045 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MN16c L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l238 lab=ybt}
C {lab_pin.sym} 980 1800 0 0 {name=l239 lab=change_d}
C {lab_pin.sym} 1020 1830 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l241 lab=vss}
T {at the bottom, as change settles half a clock early} 1045 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP18c L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l243 lab=change_d}
C {lab_pin.sym} 2020 1230 0 1 {name=l244 lab=nbb}
C {lab_pin.sym} 2020 1200 0 1 {name=l245 lab=vdd}
T {change low holds the line idle} 2045 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MN18c L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l246 lab=ybb}
C {lab_pin.sym} 1980 1800 0 0 {name=l247 lab=change_d}
C {lab_pin.sym} 2020 1830 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l249 lab=vss}
T {at the bottom, as change settles half a clock early} 2045 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=MP20c L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l251 lab=change_d}
C {lab_pin.sym} 3020 1230 0 1 {name=l252 lab=nmk}
C {lab_pin.sym} 3020 1200 0 1 {name=l253 lab=vdd}
T {change low holds the line idle} 3045 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MN20c L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1770 0 1 {name=l254 lab=ymk}
C {lab_pin.sym} 2980 1800 0 0 {name=l255 lab=change_d}
C {lab_pin.sym} 3020 1830 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 3020 1800 0 1 {name=l257 lab=vss}
T {at the bottom, as change settles half a clock early} 3045 1875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MP16a L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 180 1200 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 220 1230 0 1 {name=l123 lab=nbt}
C {lab_pin.sym} 220 1200 0 1 {name=l124 lab=vdd}
T {rising clock and a later inverted tap, so the falling edge gives nothing} 245 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MP16b L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l126 lab=s5}
C {lab_pin.sym} 520 1230 0 1 {name=l127 lab=nbt}
C {lab_pin.sym} 520 1200 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MN16a L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l129 lab=nbt}
C {lab_pin.sym} 180 1400 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 220 1430 0 1 {name=l131 lab=xbt}
C {lab_pin.sym} 220 1400 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MN16b L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l133 lab=xbt}
C {lab_pin.sym} 180 1600 0 0 {name=l134 lab=s5}
C {lab_pin.sym} 220 1630 0 1 {name=l135 lab=ybt}
C {lab_pin.sym} 220 1600 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP17 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=nbt}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=brk_t}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=vdd}
T {drives one line inverter} 845 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN17 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l141 lab=brk_t}
C {lab_pin.sym} 780 1400 0 0 {name=l142 lab=nbt}
C {lab_pin.sym} 820 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP18a L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=s2}
C {lab_pin.sym} 1220 1230 0 1 {name=l147 lab=nbb}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MP18b L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l150 lab=s7}
C {lab_pin.sym} 1520 1230 0 1 {name=l151 lab=nbb}
C {lab_pin.sym} 1520 1200 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN18a L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l153 lab=nbb}
C {lab_pin.sym} 1180 1400 0 0 {name=l154 lab=s2}
C {lab_pin.sym} 1220 1430 0 1 {name=l155 lab=xbb}
C {lab_pin.sym} 1220 1400 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MN18b L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l157 lab=xbb}
C {lab_pin.sym} 1180 1600 0 0 {name=l158 lab=s7}
C {lab_pin.sym} 1220 1630 0 1 {name=l159 lab=ybb}
C {lab_pin.sym} 1220 1600 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MP19 L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l162 lab=nbb}
C {lab_pin.sym} 1820 1230 0 1 {name=l163 lab=brk_b}
C {lab_pin.sym} 1820 1200 0 1 {name=l164 lab=vdd}
T {drives one line inverter} 1845 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MN19 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l165 lab=brk_b}
C {lab_pin.sym} 1780 1400 0 0 {name=l166 lab=nbb}
C {lab_pin.sym} 1820 1430 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MP20a L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2180 1200 0 0 {name=l170 lab=s8}
C {lab_pin.sym} 2220 1230 0 1 {name=l171 lab=nmk}
C {lab_pin.sym} 2220 1200 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MP20b L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2480 1200 0 0 {name=l174 lab=s13}
C {lab_pin.sym} 2520 1230 0 1 {name=l175 lab=nmk}
C {lab_pin.sym} 2520 1200 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=MN20a L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l177 lab=nmk}
C {lab_pin.sym} 2180 1400 0 0 {name=l178 lab=s8}
C {lab_pin.sym} 2220 1430 0 1 {name=l179 lab=xmk}
C {lab_pin.sym} 2220 1400 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1600 0 0 {name=MN20b L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l181 lab=xmk}
C {lab_pin.sym} 2180 1600 0 0 {name=l182 lab=s13}
C {lab_pin.sym} 2220 1630 0 1 {name=l183 lab=ymk}
C {lab_pin.sym} 2220 1600 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MP21 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2780 1200 0 0 {name=l186 lab=nmk}
C {lab_pin.sym} 2820 1230 0 1 {name=l187 lab=mk}
C {lab_pin.sym} 2820 1200 0 1 {name=l188 lab=vdd}
T {drives all 32 mk inputs} 2845 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MN21 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l189 lab=mk}
C {lab_pin.sym} 2780 1400 0 0 {name=l190 lab=nmk}
C {lab_pin.sym} 2820 1430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2820 1400 0 1 {name=l192 lab=vss}
T {comparator strobe} 200 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MP22a L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 180 2000 0 0 {name=l194 lab=cmp_en}
C {lab_pin.sym} 220 2030 0 1 {name=l195 lab=nst}
C {lab_pin.sym} 220 2000 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 2000 0 0 {name=MP22b L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 480 2000 0 0 {name=l198 lab=ckb}
C {lab_pin.sym} 520 2030 0 1 {name=l199 lab=nst}
C {lab_pin.sym} 520 2000 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MN22a L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l201 lab=nst}
C {lab_pin.sym} 180 2200 0 0 {name=l202 lab=cmp_en}
C {lab_pin.sym} 220 2230 0 1 {name=l203 lab=xst}
C {lab_pin.sym} 220 2200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MN22b L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l205 lab=xst}
C {lab_pin.sym} 180 2400 0 0 {name=l206 lab=ckb}
C {lab_pin.sym} 220 2430 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 220 2400 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MP23 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l210 lab=nst}
C {lab_pin.sym} 820 2030 0 1 {name=l211 lab=strobe}
C {lab_pin.sym} 820 2000 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MN23 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l213 lab=strobe}
C {lab_pin.sym} 780 2200 0 0 {name=l214 lab=nst}
C {lab_pin.sym} 820 2230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l216 lab=vss}
T {break lines, active low} 200 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=MP24 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 180 2800 0 0 {name=l218 lab=brk_t}
C {lab_pin.sym} 220 2830 0 1 {name=l219 lab=brk_t_n}
C {lab_pin.sym} 220 2800 0 1 {name=l220 lab=vdd}
T {ends the top break on 15 driver inputs} 245 2725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3000 0 0 {name=MN24 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2970 0 1 {name=l221 lab=brk_t_n}
C {lab_pin.sym} 180 3000 0 0 {name=l222 lab=brk_t}
C {lab_pin.sym} 220 3030 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 220 3000 0 1 {name=l224 lab=vss}
T {starts the top break within 0.3 ns} 245 3075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2800 0 0 {name=MP25 L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 780 2800 0 0 {name=l226 lab=brk_b}
C {lab_pin.sym} 820 2830 0 1 {name=l227 lab=brk_b_n}
C {lab_pin.sym} 820 2800 0 1 {name=l228 lab=vdd}
T {ends the bottom break on 17 driver inputs} 845 2725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=MN25 L=0.15 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=l229 lab=brk_b_n}
C {lab_pin.sym} 780 3000 0 0 {name=l230 lab=brk_b}
C {lab_pin.sym} 820 3030 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 820 3000 0 1 {name=l232 lab=vss}
T {starts the bottom break within 0.3 ns} 845 3075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 500 0 0 {name=MP3c L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 470 0 1 {name=l950 lab=vdd}
C {lab_pin.sym} 4180 500 0 0 {name=l951 lab=change_d}
C {lab_pin.sym} 4220 530 0 1 {name=l952 lab=s1}
C {lab_pin.sym} 4220 500 0 1 {name=l953 lab=vdd}
T {change low parks the chain, so idle edges stop at ck} 4245 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 700 0 0 {name=MN3c L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l954 lab=s1_pull}
C {lab_pin.sym} 4180 700 0 0 {name=l955 lab=change_d}
C {lab_pin.sym} 4220 730 0 1 {name=l956 lab=vss}
C {lab_pin.sym} 4220 700 0 1 {name=l957 lab=vss}
T {change is launched by the falling clock edge, so it reaches the gates through two slow inverters after ck has fallen} 4245 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 900 0 0 {name=MP26 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 1 {name=l960 lab=vdd}
C {lab_pin.sym} 4180 900 0 0 {name=l961 lab=change}
C {lab_pin.sym} 4220 930 0 1 {name=l962 lab=change_b}
C {lab_pin.sym} 4220 900 0 1 {name=l963 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1100 0 0 {name=MN26 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1070 0 1 {name=l964 lab=change_b}
C {lab_pin.sym} 4180 1100 0 0 {name=l965 lab=change}
C {lab_pin.sym} 4220 1130 0 1 {name=l966 lab=vss}
C {lab_pin.sym} 4220 1100 0 1 {name=l967 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 900 0 0 {name=MP27 L=0.5 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 870 0 1 {name=l968 lab=vdd}
C {lab_pin.sym} 4480 900 0 0 {name=l969 lab=change_b}
C {lab_pin.sym} 4520 930 0 1 {name=l970 lab=change_d}
C {lab_pin.sym} 4520 900 0 1 {name=l971 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1100 0 0 {name=MN27 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1070 0 1 {name=l972 lab=change_d}
C {lab_pin.sym} 4480 1100 0 0 {name=l973 lab=change_b}
C {lab_pin.sym} 4520 1130 0 1 {name=l974 lab=vss}
C {lab_pin.sym} 4520 1100 0 1 {name=l975 lab=vss}
T {shorter, to carry the slow stage's gate} 545 425 0 0 0.2 0.2 {}
T {one slow stage for three, ends the top break near 3.3 ns} 845 425 0 0 0.2 0.2 {}
T {shorter, to carry the slow stage's gate} 2345 425 0 0 0.2 0.2 {}
T {one slow stage for five, ends the make near 8.0 ns} 2645 425 0 0 0.2 0.2 {}
