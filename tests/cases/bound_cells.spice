* Small netlist in the shape of the Ormira cells, for the bound script's tests
.subckt ormira_follower in out nbias pd vdd vss
xswitch drain pd vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
xfollower drain in out vss sg13_lv_nmos w=20u l=0.5u
+ as=6.8p ad=6.8p ps=40.7u pd=40.7u
xsource out nbias vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u
.ends ormira_follower

.subckt ormira_ppf ip in qp qn oip oin oqp oqn range_b vdd vss
* stage 1
xr1ip ip s1ip vss rppd w=2u l=77u
xr1qp qp s1qp vss rppd w=2u l=77u
xr1in in s1in vss rppd w=2u l=77u
xr1qn qn s1qn vss rppd w=2u l=77u
xc1ip qn s1ip cap_cmim w=62u l=62u
xc1qp ip s1qp cap_cmim w=62u l=62u
xc1in qp s1in cap_cmim w=62u l=62u
xc1qn in s1qn cap_cmim w=62u l=62u
xk1ip qn s1ip_m cap_cmim w=62u l=62u
xk1qp ip s1qp_m cap_cmim w=62u l=62u
xk1in qp s1in_m cap_cmim w=62u l=62u
xk1qn in s1qn_m cap_cmim
+ w=62u l=62u
xs1ip s1ip_m gate s1ip vss sg13_lv_nmos w=20u l=0.13u
xs1qp s1qp_m gate s1qp vss sg13_lv_nmos w=20u l=0.13u
xs1in s1in_m gate s1in vss sg13_lv_nmos w=20u l=0.13u
xs1qn s1qn_m gate s1qn vss sg13_lv_nmos w=20u l=0.13u
* stage 2
xr2ip s1ip oip vss rppd w=2u l=77u
xr2qp s1qp oqp vss rppd w=2u l=77u
xr2in s1in oin vss rppd w=2u l=77u
xr2qn s1qn oqn vss rppd w=2u l=77u
xc2ip s1qn oip cap_cmim w=50u l=50u
xc2qp s1ip oqp cap_cmim w=50u l=50u
xc2in s1qp oin cap_cmim w=50u l=50u
xc2qn s1in oqn cap_cmim w=50u l=50u
xk2ip s1qn oip_m cap_cmim w=50u l=50u
xk2qp s1ip oqp_m cap_cmim w=50u l=50u
xk2in s1qp oin_m cap_cmim w=50u l=50u
xk2qn s1in oqn_m cap_cmim w=50u l=50u
xs2ip oip_m gate oip vss sg13_lv_nmos w=20u l=0.13u
xs2qp oqp_m gate oqp vss sg13_lv_nmos w=20u l=0.13u
xs2in oin_m gate oin vss sg13_lv_nmos w=20u l=0.13u
xs2qn oqn_m gate oqn vss sg13_lv_nmos w=20u l=0.13u
.ends ormira_ppf
