** the first OTA written again: other comments, spacing, case and line breaks
.SUBCKT OTA inp inn out vdd vss

xm1  out inp vss vss   sky130_fd_pr__nfet_01v8 L=1 W=2 m=1
c1 out vss 5f
+ m=1
.ENDS ota
