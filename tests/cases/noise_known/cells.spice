* The cells of bench noise
* ormira_ppf in the extracted style: flat, numbered devices, inner nets renamed,
* a stage-2 branch drawn as two rppd in series, dummies, plain C parasitics
.subckt ormira_ppf ip in qp qn oip oin oqp oqn range_b vdd vss
X0 range_a range_b vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 n_201 oip vss rppd l=77u w=2u b=0
X2 oqp n_202 vss rppd l=77u w=2u b=0
X3 n_203 oin vss rppd l=77u w=2u b=0
X4 n_204 oqn vss rppd l=77u w=2u b=0
X5 vss vss vss rppd l=77u w=2u b=0
X6 n_101 n_201 vss rppd l=77u w=2u b=0
X7 n_102 n_202 vss rppd l=77u w=2u b=0
X8 n_103 n_203 vss rppd l=77u w=2u b=0
X9 n_104 n_250 vss rppd l=38.5u w=2u b=0
X10 n_250 n_204 vss rppd l=38.5u
+ w=2u b=0
X11 ip n_101 vss rppd l=77u w=2u b=0
X12 n_102 qp vss rppd l=77u w=2u b=0
X13 in n_103 vss rppd l=77u w=2u b=0
X14 qn n_104 vss rppd l=77u w=2u b=0
X15 n_101 qp cap_cmim l=43.9u w=43.9u
X16 n_102 in cap_cmim l=43.9u w=43.9u
X17 n_103 qn cap_cmim l=43.9u w=43.9u
X18 n_104 ip cap_cmim l=43.9u w=43.9u
X19 n_111 qp cap_cmim l=43.9u w=43.9u
X20 n_112 in cap_cmim l=43.9u w=43.9u
X21 n_113 qn cap_cmim l=43.9u w=43.9u
X22 n_114 ip cap_cmim l=43.9u w=43.9u
X23 n_101 range_a n_111 vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
X24 n_112 range_a n_102 vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
X25 n_103 range_a n_113 vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
X26 n_114 range_a n_104 vss sg13_lv_nmos w=10u l=0.13u pre_layout=0
X27 n_111 n_101 vss rhigh l=30.3u w=0.5u b=19 ps=0.18u
X28 n_102 n_112 vss rhigh l=30.3u w=0.5u b=19 ps=0.18u
X29 n_113 n_103 vss rhigh l=30.3u w=0.5u b=19 ps=0.18u
X30 n_114 n_104 vss rhigh l=30.3u w=0.5u b=19 ps=0.18u
X31 n_201 n_102 cap_cmim l=36.9u w=36.9u
X32 n_202 n_103 cap_cmim l=36.9u w=36.9u
X33 n_203 n_104 cap_cmim l=36.9u w=36.9u
X34 n_204 n_101 cap_cmim l=36.9u w=36.9u
X35 oip n_202 cap_cmim l=31.05u w=31.05u
X36 oqp n_203 cap_cmim l=31.05u w=31.05u
X37 oin n_204 cap_cmim l=31.05u w=31.05u
X38 oqn n_201 cap_cmim l=31.05u w=31.05u
X39 vss vss cap_cmim l=31.05u w=31.05u
Cw0 n_250 vss 2.1e-15
Cw1 ip qp 3.06e-15
Rfloat0 n_900 0 1e15
.ends ormira_ppf

* ormira_bias
.subckt ormira_bias en nbias isum vocm pd ready vdd vss
xref nbias nbias vss vss sg13_lv_nmos w=5u l=1u  $ stands for the whole bias block
.ends ormira_bias

* ormira_follower
.subckt ormira_follower in out nbias pd vdd vss
xsw drain pd vdd vdd sg13_lv_pmos w=10u l=0.3u
xsf drain in out vss sg13_lv_nmos w=80u l=0.13u ng=8
xcs out nbias vss vss sg13_lv_nmos w=72u l=4u ng=10
.ends ormira_follower

* ormira_summer
.subckt ormira_summer inp_i inp_q inn_i inn_q aop aon outp outn vocm isum ready pd vdd vss
xcinpi inp_i sump cap_cmim w=26u l=26u
xrdcp outn sump vss rhigh w=0.5u l=30.3u b=19
xrdcn outp sumn vss rhigh w=0.5u l=30.3u b=19
xinp d1p sump tail tail sg13_lv_pmos w=300u l=0.3u ng=30
xinn d1n sumn tail tail sg13_lv_pmos w=300u l=0.3u ng=30
xldp d1p mid vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xldn d1n mid vss vss sg13_lv_nmos w=15u l=0.5u ng=3
xoutp aop d1p vss vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends ormira_summer
