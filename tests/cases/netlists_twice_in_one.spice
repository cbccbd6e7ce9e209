* one file that defines tgate twice, the second time with a wider switch
.subckt tgate a b ctl vss
XM1 a ctl b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt tgate a b ctl vss
XM1 a ctl b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends
