* ota
.subckt ota inp inn out vbp vdd vss
X0 a inn out vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
* biquad_ppf, extracted by Magic
.subckt biquad_ppf in out vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss
X0 x1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 x2 out sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 in x2 5.48818e-15
Cw1 out x2 1.5786e-13
.ends
