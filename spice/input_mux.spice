.subckt input_mux vin vtst vcm test_en test_level out vdd vss

* SELECT DECODE
xenb test_en vss vss vdd vdd test_en_b sky130_fd_sc_hd__inv_1
xlvb test_level vss vss vdd vdd test_level_b sky130_fd_sc_hd__inv_1
xtst test_en_b test_level_b vss vss vdd vdd sel_tst sky130_fd_sc_hd__nor2_1
xcm test_en_b test_level vss vss vdd vdd sel_cm sky130_fd_sc_hd__nor2_1
xtstb sel_tst vss vss vdd vdd sel_tst_b sky130_fd_sc_hd__inv_1
xcmb sel_cm vss vss vdd vdd sel_cm_b sky130_fd_sc_hd__inv_1

* SWITCHES
xsin vin out test_en_b test_en vdd vss tgate
xstst vtst out sel_tst sel_tst_b vdd vss tgate
xscm vcm out sel_cm sel_cm_b vdd vss tgate

.ends input_mux
