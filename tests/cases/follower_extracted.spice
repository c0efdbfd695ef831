* Ormira follower in the style of an extraction: one instance a finger, drain and source
* swapped on every other finger, shorted end dummies, the switch, wiring capacitances
.subckt ormira_follower in out nbias pd vdd vss
X0 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X1 drain in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X2 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X3 out in drain vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X5 drain in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X6 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X7 out in drain vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X8 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X9 drain in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X10 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X11 out in drain vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X12 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X13 drain in out vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X14 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X15 out in drain vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X16 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X17 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X18 out nbias vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X19 vss nbias out vss sg13_lv_nmos ad=1.368p pd=7.58u as=1.368p ps=7.58u w=7.2u l=4u pre_layout=0
X20 vss vss vss vss sg13_lv_nmos ad=1.368p pd=7.58u as=0 ps=0 w=7.2u l=4u pre_layout=0
X21 vss vss vss vss sg13_lv_nmos ad=2.448p pd=15.08u as=0 ps=0 w=7.2u l=4u pre_layout=0
X22 out out out vss sg13_lv_nmos ad=3.4p pd=20.68u as=20.93p ps=0.24654m w=10u l=0.13u pre_layout=0
X23 out out out vss sg13_lv_nmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.13u pre_layout=0
X24 vdd pd drain vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.3u pre_layout=0
C0 out vss 8.12f
C1 in vss 2.3f
C2 in out 1.07f
C3 nbias vss 4.6f
C4 drain vss 3.9f
.ends ormira_follower
