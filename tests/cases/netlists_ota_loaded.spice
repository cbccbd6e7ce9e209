* a cell's OTA with an estimated wire load
.subckt ota inp inn out vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
+ m=1
C1 out vss 5f m=1
.ends
