Jorvaf stopband: whole filter on transistors, 4.7 kHz
.option num_threads=1
.include spice/jorvaf.spice

.param fs=56k period={1/fs} ftone=4.7k
* 0.4 V peak at the filter input, after the 0.959 loss of the preamplifier pole
.param amp=0.417
.param fade=1m
* first sample at the end of p1 of cycle 280, 96 samples (eight periods)
.param tfirst={280*period + period/2 - 100n} tlast={tfirst + 95*period}

.include benches/frame.spice

* SIGNAL
bsig sig 0 v = {vdd/2} + {amp} * (time < {fade} ? 0.5 - 0.5 * cos(pi * time / {fade}) : 1) * sin(2 * pi * {ftone} * time)
rpre sig vin 10k
cpre vin 0 1n

* SAMPLE MARKS
* a breakpoint at every sample instant, so no sample is interpolated across a switching edge
vmark mark 0 pulse(0 1 {tfirst} 1n 1n 1n {period})
rmark mark 0 1k

* FILTER
xdut vin vout vcm vtst vth clk 0 0 0 0 decision vdd 0 jorvaf

.save v(vin) v(vout)
.tran {period} {tlast} {tfirst}

.control
run
linearize v(vin) v(vout)
set wr_singlescale
set wr_vecnames
wrdata stopband.data v(vin) v(vout)
.endc
.end
