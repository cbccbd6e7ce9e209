* Plain section (F type). Both integrators take their charge in p1, so out settles in p1 and
* holds in p2. The damping Cs sits across the second integrator in p1 and is emptied in p2.
* Capacitor banks come from banks.spice, top plate on the summing node.
.subckt biquad3 in out vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss

* FIRST INTEGRATOR
xota1 vcm x1 v1 vbp vdd vss ota
xd x1 v1 biquad3_d
xk1sw in x1 k1l k1r vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sw_iu
xk1 k1r k1l biquad3_k1
xcsw out x1 cl cr vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sw_iu
xc cr cl biquad3_c

* SECOND INTEGRATOR
xota2 vcm x2 out vbp vdd vss ota
xb x2 out biquad3_b
xasw v1 x2 al ar vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sw_nd
xa ar al biquad3_a
xk2 x2 in biquad3_k2

* DAMPING
xcssw out x2 csl csr vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd vss sw_iu
xcs csr csl biquad3_cs

* ESTIMATED WIRE LOADS
cw_x1 x1 vss 15f
cw_x2 x2 vss 15f
cw_v1 v1 vss 20f
cw_out out vss 30f
* switch to bank wiring
cw_k1l k1l vss 10f
cw_k1r k1r vss 10f
cw_cl cl vss 10f
cw_cr cr vss 10f
cw_csl csl vss 10f
cw_csr csr vss 10f
cw_al al vss 10f
cw_ar ar vss 10f
.ends biquad3
