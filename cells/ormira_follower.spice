.subckt ormira_follower in out nbias pd vdd vss

* DRAIN SWITCH
* L=0.3u keeps the off leakage at ff/85C in the pA range, W=10u drops about 58 mV at 120 uA
* (48 mV was measured at 100 uA)
xsw drain pd vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLLOWER
* 8 x 10u fingers at 1.5 uA/um sit near weak inversion, so Rout stays under 400 ohm
* minimum L because the halo raises VT and holds the output common mode down
xsf drain in out vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* CURRENT SOURCE
* gm/ID 10 keeps VDSAT near 0.19 V, L=4u and W*L=346 um2 give a 3-sigma current error near 0.65%
* 12 x 7.2u fingers, each a copy of the nbias diode in ormira_bias: 120 uA, because at the slow
* corner 72 uA (ten fingers) left Rout at 446 ohm, at the weak-inversion limit of xsf
xcs out nbias vss vss sg13_lv_nmos w=86.4u l=4u ng=12 as=18.58p ad=16.42p ps=105.9u pd=90.96u
.ends ormira_follower
