v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STROBE GATING} 160 -480 0 0 0.4 0.4 {}
T {STRONGARM LATCH} 960 -480 0 0 0.4 0.4 {}
T {SR LATCH, CLR DOMINANT} 160 -1000 0 0 0.4 0.4 {}
T {8/1 pair: offset sigma 3.1 mV in 24 mismatch samples at tt} 1100 -120 0 0 0.25 0.25 {}
T {1/1 latch devices keep their share of the offset small} 1500 -120 0 0 0.25 0.25 {}
T {clr pulls q low in every state, so a judge window always opens on 0} 160 -1060 0 0 0.25 0.25 {}
T {estimated wire load} 2100 -120 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -1300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -1270 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 60 -1240 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 60 -1210 0 0 {name=p4 lab=en}
C {devices/ipin.sym} 60 -1180 0 0 {name=p5 lab=clr}
C {devices/opin.sym} 60 -1150 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 60 -1120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 60 -1090 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MG1 W=0.42 L=0.18}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=sb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=g1m}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MG2 W=0.42 L=0.18}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=g1m}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MG3 W=0.42 L=0.18}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 lab=sb}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MG4 W=0.42 L=0.18}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=sb}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MG5 W=0.84 L=0.18}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l17 lab=s}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l18 lab=sb}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MG6 W=1.68 L=0.18}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 lab=sb}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l23 lab=s}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MT W=1 L=0.15}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=s}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MIA W=8 L=1}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l29 lab=xa}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MIB W=8 L=1}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l33 lab=xb}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l34 lab=inn}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MNA W=1 L=1}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l37 lab=qa}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l39 lab=xa}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MNB W=1 L=1}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l41 lab=qb}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l42 lab=qa}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l43 lab=xb}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MPA W=1 L=1}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l47 lab=qa}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MPB W=1 L=1}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l50 lab=qa}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l51 lab=qb}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MR3 W=0.42 L=0.15}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l54 lab=s}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l55 lab=xa}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MR4 W=0.42 L=0.15}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l58 lab=s}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l59 lab=xb}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MR1 W=0.42 L=0.15}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l62 lab=s}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=l63 lab=qa}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MR2 W=0.42 L=0.15}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l66 lab=s}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l67 lab=qb}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l68 lab=vdd}
C {devices/capa.sym} 2100 -200 0 0 {name=CQA value=2f}
C {devices/lab_pin.sym} 2100 -230 0 1 {name=l69 lab=qa}
C {devices/lab_pin.sym} 2100 -170 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 2200 -200 0 0 {name=CQB value=2f}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MIAN W=0.42 L=0.18}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l73 lab=sa}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l74 lab=qa}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MIAP W=0.84 L=0.18}
C {devices/lab_pin.sym} 220 -930 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 180 -900 0 0 {name=l78 lab=qa}
C {devices/lab_pin.sym} 220 -870 0 1 {name=l79 lab=sa}
C {devices/lab_pin.sym} 220 -900 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MIBN W=0.42 L=0.18}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l81 lab=ra}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MIBP W=0.84 L=0.18}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l87 lab=ra}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MQ1 W=0.42 L=0.18}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l90 lab=ra}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MQ2 W=0.42 L=0.18}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l93 lab=q}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l94 lab=clr}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MQ3 W=0.42 L=0.18}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l97 lab=q}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l98 lab=qbar}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MQ4 W=1.26 L=0.18}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l102 lab=ra}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l103 lab=q1m}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MQ5 W=1.26 L=0.18}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l105 lab=q1m}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l106 lab=clr}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l107 lab=q2m}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=MQ6 W=1.26 L=0.18}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l109 lab=q2m}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l110 lab=qbar}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MQ7 W=0.42 L=0.18}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l113 lab=qbar}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l114 lab=sa}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MQ8 W=0.42 L=0.18}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l117 lab=qbar}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=MQ9 W=0.84 L=0.18}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l122 lab=sa}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l123 lab=q3m}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MQ10 W=0.84 L=0.18}
C {devices/lab_pin.sym} 1120 -930 0 1 {name=l125 lab=q3m}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l126 lab=q}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l127 lab=qbar}
C {devices/lab_pin.sym} 1120 -900 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -700 0 0 {name=MO1N W=0.42 L=0.18}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l129 lab=ob}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1320 -700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=MO1P W=0.84 L=0.18}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l134 lab=q}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l135 lab=ob}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=MO2N W=0.42 L=0.18}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l137 lab=out}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l138 lab=ob}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -900 0 0 {name=MO2P W=0.84 L=0.18}
C {devices/lab_pin.sym} 1520 -930 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l142 lab=ob}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l143 lab=out}
C {devices/lab_pin.sym} 1520 -900 0 1 {name=l144 lab=vdd}
