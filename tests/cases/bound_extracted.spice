* Small netlist in the style of the extracted filter core, for the bound script's tests:
* flat, numbered devices, switches with drain and source either way round, plain C
* parasitics, a floating resistor body, dummies tied to vss and inner nets renamed.
.subckt ormira_follower in out nbias pd vdd vss
xswitch drain pd vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xfollower drain in out vss sg13_lv_nmos w=20u l=0.5u
+ as=6.8p ad=6.8p ps=40.7u pd=40.7u
xsource out nbias vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
.ends ormira_follower

* ormira_ppf, extracted
.subckt ormira_ppf ip in qp qn oip oin oqp oqn range_b vdd vss
X0 net_7_n12_3 ip vss rppd l=77u w=2u b=0
X1 qp net_9_n12_3 vss rppd l=77u w=2u b=0
X2 net_11_n12_3 in vss rppd l=77u w=2u b=0
X3 qn net_13_n12_3 vss rppd l=77u w=2u b=0
X4 vss vss vss rppd l=77u w=2u b=0
X5 net_7_n12_3 qn cap_cmim l=62u w=62u
X6 net_9_n12_3 ip cap_cmim l=62u w=62u
X7 net_11_n12_3 qp cap_cmim l=62u w=62u
X8 net_13_n12_3 in cap_cmim l=62u w=62u
X9 net_8_n40_1 qn cap_cmim l=62u w=62u
X10 net_10_n40_1 ip cap_cmim l=62u w=62u
X11 net_12_n40_1 qp cap_cmim l=62u w=62u
X12 net_14_n40_1 in cap_cmim l=62u w=62u
X13 vss vss cap_cmim l=62u w=62u
X14 net_7_n12_3 range_a net_8_n40_1 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X15 net_10_n40_1 range_a net_9_n12_3 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X16 net_11_n12_3 range_a net_12_n40_1 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X17 net_14_n40_1 range_a net_13_n12_3 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X18 net_7_n12_3 oip vss rppd l=77u w=2u b=0
X19 oip net_9_n12_3 cap_cmim l=50u w=50u
X21 oqp net_9_n12_3 vss rppd l=77u w=2u b=0
X22 net_11_n12_3 oin vss rppd l=77u w=2u b=0
X23 oqn net_13_n12_3 vss rppd l=77u w=2u b=0
X24 oqp net_11_n12_3 cap_cmim l=50u w=50u
X25 net_13_n12_3 oin cap_cmim l=50u w=50u
X26 oqn net_7_n12_3 cap_cmim l=50u w=50u
X27 net_30_n40_1 net_9_n12_3 cap_cmim l=50u w=50u
X28 net_31_n40_1 net_11_n12_3 cap_cmim l=50u w=50u
X29 net_13_n12_3 net_32_n40_1 cap_cmim l=50u w=50u
X30 net_33_n40_1 net_7_n12_3 cap_cmim l=50u w=50u
X31 oip range_a net_30_n40_1 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X32 net_31_n40_1 range_a oqp vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X33 oin range_a net_32_n40_1 vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X34 net_33_n40_1 range_a oqn vss sg13_lv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=0.13u pre_layout=0
X20 range_a range_b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 ip net_7_n12_3 4.6126e-16
Cw1 qp net_7_n12_3 1.82589e-14
Cw2 net_8_n40_1 vss 2.1e-15
Cw3 range_a vss 1.7e-15
Rfloat0 net_43_n77_2 0 1e15
.ends ormira_ppf
