* Ormira side cell as Magic extracts it: one instance a finger, drain and source in either
* order, wiring capacitances
.subckt ormira_side ip in qp qn side gip gin gqp gqn vdd vss
X0 gip vss ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X1 ip vss gip vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X2 gip vdd in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X3 gqn sidet qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X4 gqn sideb qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X5 vss sideb sidet vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 qp sidet gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X7 gin vss ip vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X8 qn sidet gqp vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X9 gip vdd in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X10 ip vss gin vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X11 in vss gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X12 gqp sideb qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X13 qn sideb gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X14 qp sideb gqn vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X15 gip vdd ip vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X16 gin vss in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X17 qn sidet gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X18 gqn sideb qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X19 in vss gip vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X20 vss side sideb vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X21 gip vss ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X22 ip vdd gip vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X23 gin vdd ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X24 ip vss gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X25 gin vdd ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X26 qn sidet gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X27 qn sidet gqn vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X28 gqp sidet qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X29 in vdd gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X30 gqp sidet qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X31 in vss gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X32 gin vss in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X33 gqp sideb qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X34 ip vss gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X35 qp sideb gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X36 gip vss in vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X37 gqn sideb qn vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X38 gip vss ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X39 gqp sideb qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X40 qn sideb gqn vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X41 ip vdd gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X42 gip vdd in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X43 gin vdd ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X44 gqn sidet qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X45 qp sidet gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X46 gqp sidet qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X47 vdd side sideb vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X48 gip vdd in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X49 qp sidet gqp vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X50 gin vss in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X51 in vss gin vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X52 qn sideb gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X53 gqn sidet qp vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X54 gin vss in vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X55 gqn sideb qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X56 qp sideb gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X57 qn sideb gqp vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X58 qp sidet gqn vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X59 ip vdd gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X60 gin vdd ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X61 ip vdd gin vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X62 gip vss ip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X63 in vdd gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X64 gqn sidet qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X65 qn sidet gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X66 vdd sideb sidet vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X67 gqp sideb qp vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X68 gqp sidet qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X69 qp sidet gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X70 qp sideb gqp vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X71 gin vdd in vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X72 in vdd gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X73 in vdd gip vdd sg13_lv_pmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X74 gqp sideb qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X75 in vdd gin vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X76 in vss gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X77 gqn sidet qn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X78 qp sideb gqn vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X79 gqn sideb qp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X80 ip vss gip vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X81 qn sideb gqp vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X82 ip vdd gin vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X83 gqp sidet qn vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
Cw0 gin in 4.315e-17
Cw1 gin ip 4.315e-17
Cw2 gin qn 1.049e-17
Cw3 gin qp 1.049e-17
Cw4 gin vdd 5.398e-17
Cw5 gin vss 1.5211e-16
Cw6 gip in 4.315e-17
Cw7 gip ip 4.315e-17
Cw8 gip qn 1.049e-17
Cw9 gip qp 1.049e-17
Cw10 gip vdd 5.398e-17
Cw11 gip vss 1.5211e-16
Cw12 gqn in 1.049e-17
Cw13 gqn ip 1.049e-17
Cw14 gqn qn 4.315e-17
Cw15 gqn qp 4.315e-17
Cw16 gqn sideb 1.302e-17
Cw17 gqn sidet 1.302e-17
Cw18 gqn vdd 4.096e-17
Cw19 gqn vss 1.3909e-16
Cw20 gqp in 1.049e-17
Cw21 gqp ip 1.049e-17
Cw22 gqp qn 4.315e-17
Cw23 gqp qp 4.315e-17
Cw24 gqp sideb 1.302e-17
Cw25 gqp sidet 1.302e-17
Cw26 gqp vdd 4.096e-17
Cw27 gqp vss 1.3909e-16
Cw28 in ip 1.137e-16
Cw29 in qn 7.21e-18
Cw30 in qp 1.137e-16
Cw31 in vdd 2.583e-17
Cw32 in vss 4.5658e-16
Cw33 ip qn 7.21e-18
Cw34 ip qp 7.21e-18
Cw35 ip vdd 2.583e-17
Cw36 ip vss 4.9456e-16
Cw37 qn qp 1.137e-16
Cw38 qn vdd 2.583e-17
Cw39 qn vss 4.9935e-16
Cw40 qp vdd 2.583e-17
Cw41 qp vss 4.5657e-16
Cw42 side sideb 2.584e-17
Cw43 side vdd 7.199e-17
Cw44 side vss 7.4133e-16
Cw45 sideb sidet 4.879e-17
Cw46 sideb vdd 2.87048e-15
Cw47 sideb vss 1.40587e-15
Cw48 sidet vdd 2.74656e-15
Cw49 sidet vss 8.2378e-16
Cw50 vdd vss 3.8789e-15
.ends ormira_side
