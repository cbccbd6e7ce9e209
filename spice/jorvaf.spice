.include banks.spice
.include switches.spice
.include input_mux.spice
.include biquad1.spice
.include biquad2.spice
.include biquad3.spice
.include biquad_ppf.spice
.include test_comparator.spice

* Jorvaf top level. The sequencer is logic outside this netlist: test_en, test_level, cmp_en and
* cmp_clr come from it, decision goes back to it.
.subckt jorvaf vin vout vcm vtst vth clk test_en test_level cmp_en cmp_clr decision vdd vss

* BIAS AND CLOCKS
xbias vdd vss vbp bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss clock_gen

* SIGNAL PATH
xmux vin vtst vcm test_en test_level fin vdd vss input_mux
xs1 fin s1 vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss biquad1
xs2 s1 s2 vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss biquad2
xs3 s2 s3 vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss biquad3
xs4 s3 vout vcm p1 p1b p1d p1db p2 p2b p2d p2db vbp vdd vss biquad_ppf

* SELF-TEST
* strobed at the rise of p2, before p2d lets vout move, so it judges vout as at the end of p1
xtest vout vth p2 cmp_en cmp_clr decision vdd vss test_comparator
* the input multiplexer's switched load kicks vtst at every level change
xdtst vtst vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ESTIMATED WIRE LOADS
cw_vcm vcm vss 200f
cw_vout vout vss 50f
cw_fin fin vss 20f
cw_vth vth vss 30f
cw_vtst vtst vss 30f
.ends jorvaf
