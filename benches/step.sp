Jorvaf OTA step path: settling of a large step within a phase, and the step path off at its end
.option num_threads=1

.param half=8.5u hold=40u height=0.8
.param t1=2u t2={t1 + hold} t3={t2 + hold}

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vvcm vcms 0 {vdd/2}
rvcm vcms vcm 1k
xbias vdd 0 vbp bias

* OTA UNDER THE LARGEST LOAD
* biquad3.ota2 in p1 carries the largest load of design/loads.csv, 7.83 pF at cap high with its
* integrating capacitor of 117 units. Here the integrator inverts by one, so the same 117 units
* also form the input capacitor and the load is cut to 69 units to keep 7.83 pF at the output.
xota vcm x out vbp vdd 0 ota
xcf x out sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117
xcin x in sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=117
xcl out vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=69
* 1 Tohm closes the DC loop without moving the output by more than 0.01 mV within a hold
rdc out x 1t

* STEPS
* The output falls by height/2 to its low level and is held, rises by height and is held, then
* falls by height again. Edges take 10 ns.
vin in 0 pwl(0 {vdd/2} {t1} {vdd/2} {t1 + 10n} {vdd/2 + height/2}
+ {t2} {vdd/2 + height/2} {t2 + 10n} {vdd/2 - height/2}
+ {t3} {vdd/2 - height/2} {t3 + 10n} {vdd/2 + height/2})

.ic v(x)={vdd/2} v(out)={vdd/2}
.save v(out) @m.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
.tran 10n {t3 + hold} 0 20n

.control
run
* the netlist's parameters are not seen here, so they are repeated
let half = 8.5u
let hold = 40u
let t2 = 42u
let t3 = 82u
let boost = @m.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]

* RISING STEP
let t_end = t2 + half
let t_final = t3 - 0.1u
meas tran up_end find v(out) at=$&t_end
meas tran up_final find v(out) at=$&t_final
meas tran up_on max boost from=$&t2 to=$&t_end
meas tran up_off find boost at=$&t_end
let settle_error_mv = 1000 * (up_end - up_final)
print settle_error_mv

* FALLING STEP
let t_end = t3 + half
let t_final = t3 + hold - 0.1u
meas tran down_end find v(out) at=$&t_end
meas tran down_final find v(out) at=$&t_final
meas tran down_off find boost at=$&t_end
let settle_error_mv = 1000 * (down_end - down_final)
print settle_error_mv

* STEP PATH
* The rising step must fire the path, so a peak under 0.5 uA reads as a failed bench.
let boost_on_ua = 1e6 * up_on
print boost_on_ua
let boost_off_pct = 100 * max(abs(up_off), abs(down_off)) / up_on
if up_on < 0.5u
  let boost_off_pct = 100
end
print boost_off_pct
.endc
.end
