* ota
.subckt ota inp inn out vbp vdd vss
X0 a inn out vss sky130_fd_pr__nfet_01v8 w=1 l=1
cw_out out vss 30f
.ends
* biquad_ppf
.subckt biquad_ppf in out vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss
xota1 vcm x1 v1 vbp vdd vss ota
xd x1 v1 biquad_ppf_d
cw_x1 x1 vss 15f
.ends biquad_ppf
* tgate
.subckt tgate a b ctl ctlb vdd vss
cw_a a vss 10f
.ends
