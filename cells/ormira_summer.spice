.subckt ormira_summer inp_i inp_q inn_i inn_q aop aon outp outn vocm isum ready pd vdd vss

* CONTROL LOGIC
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four pull-ups
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, light load
xrstp1 rst ready vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, two small gates
xrstp2 rst pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, two small gates
xrstn1 rst ready rstx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, doubled width
xrstn2 rstx pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, doubled width

* INPUT AND FEEDBACK NETWORK
* Every Cin is two units of Cf's size, so the gain is still Cin/Cf = 2.
xcinpi_0 inp_i sump cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinpi_1 inp_i sump cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinpq_0 inp_q sump cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinpq_1 inp_q sump cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinni_0 inn_i sumn cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinni_1 inn_i sumn cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinnq_0 inn_q sumn cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcinnq_1 inn_q sumn cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, two per Cin, gain Cin/Cf = 2
xcfp outn sump cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, feedback factor about 0.2
xcfn outp sumn cap_cmim w=18.3u l=18.3u $ 0.5 pF unit, feedback factor about 0.2
xrdcp outn sump vss rhigh w=0.5u l=30.3u b=19 $ 2 Mohm, Rdc Cf about 1 us
xrdcn outp sumn vss rhigh w=0.5u l=30.3u b=19 $ 2 Mohm, Rdc Cf about 1 us

* RESET
* The reset pulls each summing node to cms, which sits at the output common mode (the
* summing nodes' own level in operation) and carries no differential signal. Cf is never
* shorted, so the reset state has the operating gain and phase, and the release stores
* only the OTA offset times Rdc/Rreset (12 at every corner) on Cf. While the reset is
* closed the CMFB senses a mix of the output and summing-node common modes, which
* drives the summing nodes to their level faster. In power-down the switches are closed
* and cms follows the clamped outputs to ground, so the pair wakes with its gates low.
xrsswp sump rst rsp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.2 kohm on at tt, 2 % of xrsrp
xrsswn sumn rst rsn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.2 kohm on at tt, 2 % of xrsrn
xrsrp rsp cms vss rhigh w=0.5u l=50u b=0 $ 160 kohm, brings the common mode within 11 mV before ready
xrsrn rsn cms vss rhigh w=0.5u l=50u b=0 $ 160 kohm, brings the common mode within 11 mV before ready

* BIAS MIRROR
xbdio isum isum vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ unit, 8.5 uA at 1.7 uA/um
xbtail tail isum vdd vdd sg13_lv_pmos w=150u l=0.5u ng=30 as=51p ad=51p ps=312u pd=312u $ 30 units, 248 uA, 0.25 V headroom at slow
xbctail ctail isum vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=2 as=4.25p ad=4.25p ps=26u pd=26u $ 2.5 units, 20.5 uA for the CMFB

* FIRST STAGE
* The pair is drawn as a common-centroid quad, each side in two equal halves.
xinp_a d1p sump tail tail sg13_lv_pmos w=150u l=0.3u ng=15 as=51p ad=51p ps=306u pd=306u $ half of 300u, gm/ID 21, 2.7 mS a side for 5 nV/rtHz, low Vsg for tail headroom
xinp_b d1p sump tail tail sg13_lv_pmos w=150u l=0.3u ng=15 as=51p ad=51p ps=306u pd=306u $ half of 300u, gm/ID 21, 2.7 mS a side for 5 nV/rtHz, low Vsg for tail headroom
xinn_a d1n sumn tail tail sg13_lv_pmos w=150u l=0.3u ng=15 as=51p ad=51p ps=306u pd=306u $ half of 300u, gm/ID 21, 2.7 mS a side for 5 nV/rtHz, low Vsg for tail headroom
xinn_b d1n sumn tail tail sg13_lv_pmos w=150u l=0.3u ng=15 as=51p ad=51p ps=306u pd=306u $ half of 300u, gm/ID 21, 2.7 mS a side for 5 nV/rtHz, low Vsg for tail headroom
xldp d1p mid vss vss sg13_lv_nmos w=30u l=1.5u ng=6 as=10.2p ad=10.2p ps=62u pd=62u $ gm/ID 9.5, long L for a 0.38 mV OTA offset sigma
xldn d1n mid vss vss sg13_lv_nmos w=30u l=1.5u ng=6 as=10.2p ad=10.2p ps=62u pd=62u $ gm/ID 9.5, long L for a 0.38 mV OTA offset sigma
xrcmp d1p mid vss rhigh w=0.5u l=33u b=1 $ 200 kohm first-stage CM sense, above the load ro
xrcmn d1n mid vss rhigh w=0.5u l=33u b=1 $ 200 kohm first-stage CM sense, above the load ro
xccmp d1p mid cap_cmim w=11.5u l=11.5u $ 0.2 pF holds the first-stage CM at high frequency
xccmn d1n mid cap_cmim w=11.5u l=11.5u $ 0.2 pF holds the first-stage CM at high frequency

* SECOND STAGE
xoutp aop d1p vss vss sg13_lv_nmos w=20u l=1.5u ng=4 as=6.8p ad=6.8p ps=42u pd=42u $ 2/3 of the load, 84 uA, gm 0.79 mS
xoutn aon d1n vss vss sg13_lv_nmos w=20u l=1.5u ng=4 as=6.8p ad=6.8p ps=42u pd=42u $ 2/3 of the load, 84 uA, gm 0.79 mS
xrzp d1p ccp vss rppd w=1u l=13u $ 3.4 kohm, above 1/gm of xoutp, so the Miller zero sits in the left half-plane
xrzn d1n ccn vss rppd w=1u l=13u $ 3.4 kohm, above 1/gm of xoutn, so the Miller zero sits in the left half-plane
xccp ccp aop cap_cmim w=32.5u l=32.5u $ 1.6 pF, unity loop gain 25 MHz at tt, 21 MHz at slow
xccn ccn aon cap_cmim w=32.5u l=32.5u $ 1.6 pF, unity loop gain 25 MHz at tt, 21 MHz at slow

* COMMON-MODE FEEDBACK
xrsnp outp cms vss rhigh w=0.5u l=33u b=1 $ 200 kohm sense, light next to the 20 kohm load
xrsnn outn cms vss rhigh w=0.5u l=33u b=1 $ 200 kohm sense, light next to the 20 kohm load
xcsnp outp cms cap_cmim w=11.5u l=11.5u $ 0.2 pF bypass, removes the sense pole
xcsnn outn cms cap_cmim w=11.5u l=11.5u $ 0.2 pF bypass, removes the sense pole
* The CMFB pair is a common-centroid quad too.
xcma_a da cms ctail ctail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21u pd=21u $ half of 20u, weak inversion, low Vsg at 0.45 V gates
xcma_b da cms ctail ctail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21u pd=21u $ half of 20u, weak inversion, low Vsg at 0.45 V gates
xcmb_a db vocm ctail ctail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21u pd=21u $ half of 20u, weak inversion, low Vsg at 0.45 V gates
xcmb_b db vocm ctail ctail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21u pd=21u $ half of 20u, weak inversion, low Vsg at 0.45 V gates
xcmda da da vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8.8 uA diode
xcmdb db db vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 11.7 uA diode, balances the pair
xcmmr cmfb da vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 fold to the PMOS diode
xcmpd cmfb cmfb vdd vdd sg13_lv_pmos w=6.25u l=0.5u as=2.1p ad=2.1p ps=13.2u pd=13.2u $ 10.4 uA at the unit density
xcmsp aop cmfb vdd vdd sg13_lv_pmos w=56.25u l=0.5u ng=9 as=19.1p ad=19.1p ps=114.6u pd=114.6u $ 9x the diode, 96 uA, all of the output pull-up
xcmsn aon cmfb vdd vdd sg13_lv_pmos w=56.25u l=0.5u ng=9 as=19.1p ad=19.1p ps=114.6u pd=114.6u $ 9x the diode, 96 uA, all of the output pull-up

* The CMFB sets the whole pull-up and also drives a small pull-down from db. With a
* fixed pull-up half, outputs and summing nodes at vdd were a stable state (pair off).
xcmkp aop db vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of db, 12 uA, up to the 20 uA CMFB tail with the outputs high
xcmkn aon db vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of db, 12 uA, up to the 20 uA CMFB tail with the outputs high

* POWER-DOWN CLAMPS
xpdisum isum pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the mirror gates at vdd
xpdcmfb cmfb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parks the CMFB gates at vdd
xpdmid mid pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pull-down
xpdtail tail pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pull-down
xpdctail ctail pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pull-down
xpdda da pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pull-down
xpddb db pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small pull-down
xpdoutp outp pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output low, 2.4 pF per side
xpdoutn outn pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the output low, 2.4 pF per side
.ends ormira_summer
