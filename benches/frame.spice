* Bench frame shared by the whole-circuit decks: supplies, the tester's clock, the references,
* the codec's load and the start of every OTA at vcm. The deck names the filter instance xdut
* and sets the parameter period.

* SUPPLIES
* vdd feeds the filter alone; the bench's own logic has its own supply
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* CLOCK
* the tester's square wave through a standard-cell inverter: clk rises at every whole period
vclks clks 0 pulse({vdd} 0 0 2n 2n {period/2 - 2n} {period})
xclkinv clks 0 0 vddb vddb clk sky130_fd_sc_hd__inv_1

* REFERENCES, 1 kohm each
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
vvtst vtsts 0 {vdd/2 + 0.4}
rvtst vtsts vtst 1k
vvth vths 0 {vdd/2 + 0.315}
rvth vths vth 1k

* LOADS
* codec input on vout, a gate on decision
cload vout 0 2p
cdec decision 0 5f

* START
* every OTA input and output at vcm; a railed start would take milliseconds to recover
.ic v(xdut.xs1.x1)={vdd/2} v(xdut.xs1.v1)={vdd/2} v(xdut.xs1.x2)={vdd/2} v(xdut.s1)={vdd/2}
.ic v(xdut.xs2.x1)={vdd/2} v(xdut.xs2.v1)={vdd/2} v(xdut.xs2.x2)={vdd/2} v(xdut.s2)={vdd/2}
.ic v(xdut.xs3.x1)={vdd/2} v(xdut.xs3.v1)={vdd/2} v(xdut.xs3.x2)={vdd/2} v(xdut.s3)={vdd/2}
.ic v(xdut.xs4.x1)={vdd/2} v(xdut.xs4.v1)={vdd/2} v(xdut.xs4.x2)={vdd/2} v(vout)={vdd/2}
