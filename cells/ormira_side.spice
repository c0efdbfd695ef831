.subckt ormira_side ip in qp qn side gip gin gqp gqn vdd vss

* GATE DRIVERS
* The pin sees one small inverter, and the second makes the true phase, so both phases have equal edges.
xdbn sideb side vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ four 64u and four 8u gates, about 0.2 pF, static
xdbp sideb side vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice wn for equal edges
xdtn sidet sideb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the 64u PMOS of the crossed gates
xdtp sidet sideb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twice wn for equal edges

* I, STRAIGHT THROUGH
* Each follower gate has one gate on and one off, the same as on Q, so the swap adds no I/Q asymmetry.
* The PMOS carries the lowest input (0.65 V at ss, 1.14 V, -20 C) where the NMOS is off:
* 8 x 8u fingers give about 400 ohm there, 2.5 kohm per 10u finger.
* Junctions as drawn: the input (d) on the end strips and every other inner strip, the follower
* gate (s) on the inner strips between them, 0.34 um end and 0.38 um inner diffusion.
xiip_n ip vdd gip vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u  $ carries the top of the input swing
xiip_p ip vss gip vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u  $ 400 ohm at 0.65 V, ss, -20 C
xiin_n in vdd gin vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xiin_p in vss gin vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
* off copies, the load of the crossed gates on Q
xxin_n in vss gip vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xxin_p in vdd gip vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
xxip_n ip vss gin vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xxip_p ip vdd gin vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u

* Q, STRAIGHT AT SIDE = 0, CROSSED AT SIDE = 1
xsqp_n qp sideb gqp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xsqp_p qp sidet gqp vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
xsqn_n qn sideb gqn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xsqn_p qn sidet gqn vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
xcqn_n qn sidet gqp vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xcqn_p qn sideb gqp vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
xcqp_n qp sidet gqn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xcqp_p qp sideb gqn vdd sg13_lv_pmos w=64u l=0.13u ng=8 as=12.16p ad=14.56p ps=67.04u pd=83.64u
.ends ormira_side
