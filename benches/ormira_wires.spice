* Ormira wiring between the blocks, for benches that simulate the top's schematic
* Taken from the drawn macro's extraction (signoff extract signoff/ormira_macro.toml ormira):
* each net's flat wiring capacitance less that of the blocks' own extractions, couplings to
* other nets counted to vss. The whole macro's own configuration simulates the extraction.

* SIDE CELL TO FOLLOWER GATES
* Full-span shielded Metal3 bus, so that the four gates see the same wiring
xwgip xdut.gip 0 cparasitic c=92f
xwgin xdut.gin 0 cparasitic c=93f
xwgqp xdut.gqp 0 cparasitic c=92f
xwgqn xdut.gqn 0 cparasitic c=93f

* FOLLOWERS TO STAGE 1
xwfip xdut.fip 0 cparasitic c=113f
xwfin xdut.fin 0 cparasitic c=114f
xwfqp xdut.fqp 0 cparasitic c=113f
xwfqn xdut.fqn 0 cparasitic c=114f

* STAGE 3 TO SUMMER
xwoip xdut.oip 0 cparasitic c=25f
xwoin xdut.oin 0 cparasitic c=24f
xwoqp xdut.oqp 0 cparasitic c=24f
xwoqn xdut.oqn 0 cparasitic c=24f

* BIAS DISTRIBUTION
xwnbias xdut.nbias 0 cparasitic c=83f
xwready xdut.ready 0 cparasitic c=12f
xwpd xdut.pd 0 cparasitic c=77f
