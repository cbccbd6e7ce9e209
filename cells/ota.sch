v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -820 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -800 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 180 -820 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 60 -760 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} 180 -800 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 180 -780 0 0 {name=p6 lab=vss}
T {FIRST STAGE} 80 -900 0 0 0.4 0.4 {}
T {input pair 80/1.8 lvt, 144 um2 each for flicker} 80 -520 0 0 0.3 0.3 {}
T {weak inversion, gm near 23 uS each at tt, so 6.9 pF crosses over at 0.45 MHz} 80 -500 0 0 0.3 0.3 {}
T {bulk tied to the tail, so no body effect eats headroom at 1.62 V} 80 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M1
L=1.8
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2
L=1.8
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=tail}
T {tail 9 fingers of 6/12, about 2.4 uA at tt} 340 -760 0 0 0.3 0.3 {}
T {The long tail keeps its current stiff when the inputs move together. At 8 um a follower kept only 72 dB at slow_cold.} 340 -740 0 0 0.3 0.3 {}
T {Its gate area loads vbp in all eight OTAs, so 16 um slowed the bias start-up to 74 us.} 340 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 0 0 {name=M5
L=12
W=54
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -640 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt mirror 48/2, 96 um2 each, degeneration cuts its share of the noise} 80 -220 0 0 0.3 0.3 {}
T {The low Vt puts nd level with n1, so M1 and M2 see the same drain voltage.} 80 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=M3
L=2
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l13 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l14 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l15 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=M4
L=2
W=48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l18 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l19 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {each leg about 120 kohm in two halves, drawn as a U} 80 40 0 0 0.3 0.3 {}
T {I R near 0.15 V at tt, taken from the 0.3 V that M4 keeps over vdsat} 80 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=R2
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l21 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l22 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -20 0 0 {name=R3
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 10 0 0 {name=l24 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -120 0 0 {name=R4
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l27 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l28 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -20 0 0 {name=R5
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 10 0 0 {name=l30 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l32 sig_type=std_logic lab=vss}
T {SECOND STAGE} 700 -900 0 0 0.4 0.4 {}
T {pull-up at rest 4 fingers of the bias unit, about 1.4 uA} 740 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -640 0 0 {name=M7
L=4
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M6 8/2 in weak inversion for gm, its Vgs sets n1 level with nd} 740 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=M6
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l39 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Cc 6.9 pF, five 26 um plates, set by the held noise and the 0.4 MHz floor} 540 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -420 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -450 0 0 {name=l41 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 540 -390 0 0 {name=l42 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l43 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l44 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -420 0 0 {name=C3 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l45 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 660 -390 0 0 {name=l46 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -420 0 0 {name=C4 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l47 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l48 sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -420 0 0 {name=C5 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l49 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 780 -390 0 0 {name=l50 sig_type=std_logic lab=out}
T {about 56 kohm puts the zero near 1 MHz, above the crossover} 540 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -330 0 0 {name=R1
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l51 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l52 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l53 sig_type=std_logic lab=vss}
T {STEP PATH} 1100 -900 0 0 0.4 0.4 {}
T {M8 copies a quarter of M6 against a quarter of a unit from M9, so h rises only} 1100 -870 0 0 0.3 0.3 {}
T {when M6 falls below about a quarter of its rest current on a large rising step} 1100 -850 0 0 0.3 0.3 {}
T {M10 then pulls g low and M12 lets the eight units of M13 into the output} 1100 -830 0 0 0.3 0.3 {}
T {At rest g sits at vdd and M13 carries no current, so the path adds no noise.} 1100 -810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M8
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l54 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l56 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -640 0 0 {name=M9
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -610 0 0 {name=l58 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=M10
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l62 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l64 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -640 0 0 {name=M11
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -610 0 0 {name=l66 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1320 -670 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -640 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 -640 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {M12 long, so its leakage at rest stays near 1 nA at fast_hot} 1500 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=M12
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l71 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l72 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -640 0 0 {name=M13
L=4
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -610 0 0 {name=l74 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1520 -670 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -640 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 460 160 0 0 {name=C6 m=1 value=5f}
C {devices/lab_pin.sym} 460 130 0 0 {name=l78 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 460 190 0 0 {name=l79 sig_type=std_logic lab=vss}
T {estimated wire load} 440 210 0 0 0.3 0.3 {}
C {devices/capa.sym} 860 160 0 0 {name=C7 m=1 value=5f}
C {devices/lab_pin.sym} 860 130 0 0 {name=l80 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 190 0 0 {name=l81 sig_type=std_logic lab=vss}
T {estimated wire load} 840 210 0 0 0.3 0.3 {}
C {devices/capa.sym} 1160 160 0 0 {name=C8 m=1 value=5f}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l82 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1160 190 0 0 {name=l83 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 210 0 0 0.3 0.3 {}
