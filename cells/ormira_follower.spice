.subckt ormira_follower in out nbias pd vdd vss

* DRAIN SWITCH
* L=0.3u keeps the off leakage at ff/85C in the pA range, W=10u drops 48 mV at 100 uA
* (67 mV at 143 uA at fast)
xsw drain pd vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLLOWER
* 8 x 10u fingers at 1.25 uA/um sit near weak inversion (gm/ID 24), so Rout stays under 400 ohm
* minimum L because the halo raises VT and holds the output common mode down
xsf drain in out vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* CURRENT SOURCE
* gm/ID 10 keeps VDSAT near 0.19 V, L=4u and W*L=288 um2 give a 3-sigma current error near 0.7%
* 10 x 7.2u fingers, each a copy of the nbias diode in ormira_bias
xcs out nbias vss vss sg13_lv_nmos w=72u l=4u ng=10 as=15.84p ad=13.68p ps=90.8u pd=75.8u

* WIRE LOADS
xcw_out out vss cparasitic c=20f
xcw_drain drain vss cparasitic c=10f
.ends ormira_follower
