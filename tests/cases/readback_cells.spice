* Two cells in the style of an extraction and a top cell that instances them, for the
* readback tests: numbered kit devices, plain wiring parasitics, one follower finger.
.subckt readback_passives ra rb ha hb ca vss
X0 ra rb vss rppd l=77u w=2u b=0
X1 ha hb vss rhigh l=30.3u w=0.5u b=19
X2 ca vss cap_cmim l=43.9u w=43.9u
C0 rb vss 1.21f
R0 hb vss 1e15
.ends readback_passives

.subckt readback_finger d g s vss
X0 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
C0 g vss 2.3f
.ends readback_finger

.subckt readback_top ra rb ha hb ca d g vss
X0 ra rb ha hb ca vss readback_passives
X1 d g vss vss readback_finger
C0 d vss 0.8f
.ends readback_top
