* an .ends with no subcircuit open
XM1 a ctl b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
