v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LVT devices: at 1.62 V and 0 C (ss) a plain nfet_01v8/pfet_01v8 pair
of minimum size is near 800 kohm at mid-rail, these give 22 kohm} 160 -380 0 0 0.3 0.3 {}
T {0.42/0.15, smallest gate load on p1/p2} 100 -120 0 0 0.25 0.25 {}
T {1.26/0.35, sets Ron at mid-rail} 340 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 80 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 80 -270 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 80 -240 0 0 {name=p3 lab=ctl}
C {devices/ipin.sym} 80 -210 0 0 {name=p4 lab=ctlb}
C {devices/iopin.sym} 80 -180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 80 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M1
W=0.42
L=0.15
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=ctl}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
W=1.26
L=0.35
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=ctlb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=vdd}
