* the same OTA with its capacitor line removed, under the same name
.subckt ota inp inn out vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
+ m=1
.ends
