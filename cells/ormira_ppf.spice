.subckt ormira_ppf ip in qp qn oip oin oqp oqn range_b vdd vss

* RANGE DRIVER
* One inverter, so range_b = 0 turns the switches on (range A).
xdrvn range_a range_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twelve switch gates, about 0.1 pF, static
xdrvp range_a range_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice wn for equal edges

* In range B each switch's drain would float. A 2 Mohm rhigh across the switch gives it a DC
* level for the operating point, and leaves the idle half as the same weak path in every branch.

* Every branch capacitor sits with its bottom plate (MINUS) on the input side, so the
* plate parasitic loads the driving node and not the floating mid node in range B.

* STAGE 1
* 11.6 pF per branch, zero at 1.37 MHz
xr1ip ip s1ip vss rppd w=2u l=77u  $ 10 kohm, 0.4 % 3-sigma on the matching-critical stage
xr1qp qp s1qp vss rppd w=2u l=77u  $ 10 kohm, 0.4 % 3-sigma on the matching-critical stage
xr1in in s1in vss rppd w=2u l=77u  $ 10 kohm, 0.4 % 3-sigma on the matching-critical stage
xr1qn qn s1qn vss rppd w=2u l=77u  $ 10 kohm, 0.4 % 3-sigma on the matching-critical stage

xc1ip_f0 s1ip qp cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1ip_f1 s1ip qp cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1ip_s0 s1ip_m qp cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xc1ip_s1 s1ip_m qp cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xs1ip s1ip_m range_a s1ip vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs1ip_keep s1ip_m s1ip vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc1qp_f0 s1qp in cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1qp_f1 s1qp in cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1qp_s0 s1qp_m in cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xc1qp_s1 s1qp_m in cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xs1qp s1qp_m range_a s1qp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs1qp_keep s1qp_m s1qp vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc1in_f0 s1in qn cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1in_f1 s1in qn cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1in_s0 s1in_m qn cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xc1in_s1 s1in_m qn cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xs1in s1in_m range_a s1in vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs1in_keep s1in_m s1in vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc1qn_f0 s1qn ip cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1qn_f1 s1qn ip cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per fixed half, zero at 1.37 MHz
xc1qn_s0 s1qn_m ip cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xc1qn_s1 s1qn_m ip cap_cmim w=43.9u l=43.9u  $ 2.9 pF unit, two per switched half, zero at 1.37 MHz
xs1qn s1qn_m range_a s1qn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs1qn_keep s1qn_m s1qn vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

* STAGE 2
* 8.2 pF per branch, zero at 1.93 MHz
xr2ip s1ip s2ip vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr2qp s1qp s2qp vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr2in s1in s2in vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr2qn s1qn s2qn vss rppd w=2u l=77u  $ 10 kohm, same as stage 1

xc2ip_f0 s2ip s1qp cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2ip_f1 s2ip s1qp cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2ip_s0 s2ip_m s1qp cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xc2ip_s1 s2ip_m s1qp cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xs2ip s2ip_m range_a s2ip vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs2ip_keep s2ip_m s2ip vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc2qp_f0 s2qp s1in cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2qp_f1 s2qp s1in cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2qp_s0 s2qp_m s1in cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xc2qp_s1 s2qp_m s1in cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xs2qp s2qp_m range_a s2qp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs2qp_keep s2qp_m s2qp vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc2in_f0 s2in s1qn cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2in_f1 s2in s1qn cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2in_s0 s2in_m s1qn cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xc2in_s1 s2in_m s1qn cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xs2in s2in_m range_a s2in vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs2in_keep s2in_m s2in vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc2qn_f0 s2qn s1ip cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2qn_f1 s2qn s1ip cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per fixed half, zero at 1.93 MHz
xc2qn_s0 s2qn_m s1ip cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xc2qn_s1 s2qn_m s1ip cap_cmim w=36.9u l=36.9u  $ 2.05 pF unit, two per switched half, zero at 1.93 MHz
xs2qn s2qn_m range_a s2qn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs2qn_keep s2qn_m s2qn vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

* STAGE 3
* 5.8 pF per branch, zero at 2.75 MHz
xr3ip s2ip oip vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr3qp s2qp oqp vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr3in s2in oin vss rppd w=2u l=77u  $ 10 kohm, same as stage 1
xr3qn s2qn oqn vss rppd w=2u l=77u  $ 10 kohm, same as stage 1

xc3ip_f0 oip s2qp cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3ip_f1 oip s2qp cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3ip_s0 oip_m s2qp cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xc3ip_s1 oip_m s2qp cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xs3ip oip_m range_a oip vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs3ip_keep oip_m oip vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc3qp_f0 oqp s2in cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3qp_f1 oqp s2in cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3qp_s0 oqp_m s2in cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xc3qp_s1 oqp_m s2in cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xs3qp oqp_m range_a oqp vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs3qp_keep oqp_m oqp vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc3in_f0 oin s2qn cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3in_f1 oin s2qn cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3in_s0 oin_m s2qn cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xc3in_s1 oin_m s2qn cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xs3in oin_m range_a oin vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs3in_keep oin_m oin vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

xc3qn_f0 oqn s2ip cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3qn_f1 oqn s2ip cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per fixed half, zero at 2.75 MHz
xc3qn_s0 oqn_m s2ip cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xc3qn_s1 oqn_m s2ip cap_cmim w=31.05u l=31.05u  $ 1.45 pF unit, two per switched half, zero at 2.75 MHz
xs3qn oqn_m range_a oqn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Ron 290 ohm at ss, -20 C, 1.14 V gate, 0.41 V channel
xs3qn_keep oqn_m oqn vss rhigh w=0.5u l=30.3u b=19  $ 2 Mohm keeps the idle node at the branch DC level

.ends ormira_ppf
