.subckt ormira_bias en nbias isum vocm pd ready vdd vss

* ENABLE BUFFER
xi1p en_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS for equal edges
xi1n en_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, light load on en
xi2p enb en_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ x2 taper, drives the enb clamps
xi2n enb en_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ x2 taper
xi3p pd enb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives pd to every block, about 0.3 pF
xi3n pd enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives pd to every block, about 0.3 pF

* BETA MULTIPLIER
* The reference is 9.95 uA at tt, 7.18 uA at slow and 14.1 uA at fast (0.72 and 1.42 times),
* and the currents copied into the other blocks move by 0.65 to 0.70 and 1.43 to 1.50.
* Currents in the comments are those at tt.
* The cascodes xc1 and xc2 hold the drain of xm2a-d near that of xm1. Without them that drain
* followed vdd, and the reference rose 6 % from 1.14 to 1.26 V at ss and -20 C.
xp1 ncasc pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA, long L for mirror output resistance
xp2 pgate pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA, matches xp1
xc1 ncasc ncasc ngate vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ cascode bias, leaves xp1 0.45 V at slow
xm1 ngate ngate vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ unit of the 1:4 ratio, near weak inversion
xc2 pgate ncasc drain2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ matches xc1
xm2a drain2 ngate source vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ one of four units, ratio 4
xm2b drain2 ngate source vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ one of four units, ratio 4
xm2c drain2 ngate source vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ one of four units, ratio 4
xm2d drain2 ngate source vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ one of four units, ratio 4
xrs source foot vss rppd w=2u l=42u $ 5.5 kohm sets 10 uA at typical
* Footers open the reference and the isum sink in power-down. Parking the gates alone
* left about 1 uA of subthreshold leakage through xm2a-d at the fast corner.
xfoot foot enb vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 60 ohm on, under 1 % of xrs

* START-UP
* xsun copies the reference and pulls sense to a few mV against the pull-up, and xsuk
* then sits at a negative Vgs because its source is on ngate. With no reference current,
* sense rises and xsuk draws pgate down into ngate.
xsupa sense pd pullup vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, 0.29 uA with xsupb
xsupb pullup pd vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ in series with xsupa
xsun sense ngate vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ copy of xm1, over 15 times the pull-up
xsuo sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, holds sense low in power-down
xsuk pgate sense ngate vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ kick from pgate into ngate, long L limits its pull

* POWER-DOWN CLAMPS
xoffp pgate enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the PMOS gates at vdd
xoffn ngate pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the NMOS gates at ground

* NBIAS
xp3 nbias pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 10 uA, copy of xp1
xmnb nbias nbias vss vss sg13_lv_nmos w=7.2u l=4u as=2.448p ad=2.448p ps=15.08u pd=15.08u $ one finger of the follower current source
xnboff nbias pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks nbias at ground

* ISUM SINK
xmis isum ngate sinkfoot vss sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=34.96u pd=17.52u $ 0.8 of xm1, 8.5 uA into the summer diode
xmisfoot sinkfoot enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2.8 mV at 8.5 uA, opens the sink in power-down

* VOCM DIVIDER
xvsw top pd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.1 kohm on, beside the 320 kohm string
xrv1 top t1 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv2 t1 t2 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv3 t2 t3 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv4 t3 t4 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv5 t4 vocm vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv6 vocm b1 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv7 b1 b2 vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xrv8 b2 vss vss rhigh w=1u l=27u $ eight equal units, tap at 3/8
xcv vocm vss cap_cmim w=20u l=20u $ 0.6 pF filters the divider noise

* READY
* A timer, not a current monitor. A 1/16 copy of the reference charges xcd against a 2.3 Mohm
* leak (3.2 Mohm at slow), so ready rises 2.2 us after en at slow and 1.4 us at tt, once the
* followers have brought the filter and the summing nodes to their common mode. The leak holds
* ready low only while the reference is under about 30 % of its working current.
xp5 detect pgate vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1/16 of xp1, sets the delay with xcd
xrd1 detect d1 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd2 d1 d2 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd3 d2 d3 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd4 d3 d4 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd5 d4 d5 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd6 d5 d6 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd7 d6 d7 vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xrd8 d7 vss vss rhigh w=0.5u l=90u $ eight units of 290 kohm, the leak
xcd detect vss cap_cmim w=33u l=33u $ 1.6 pF, sets the delay with xp5
xdoff detect pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties xcd in power-down
xrap ready_n detect vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long L limits crowbar current on the slow ramp
xran ready_n detect vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L limits crowbar current on the slow ramp
xrbp ready ready_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives ready, about 0.1 pF
xrbn ready ready_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives ready, about 0.1 pF

.ends ormira_bias
