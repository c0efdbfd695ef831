.subckt ormira ip in qp qn outp outn en range_b side vdd vss
* BIAS
xbias en nbias isum vocm pd ready vdd vss ormira_bias

* SIDE SELECT
xside ip in qp qn side gip gin gqp gqn vdd vss ormira_side

* INPUT FOLLOWERS
xfip gip fip nbias pd vdd vss ormira_follower
xfin gin fin nbias pd vdd vss ormira_follower
xfqp gqp fqp nbias pd vdd vss ormira_follower
xfqn gqn fqn nbias pd vdd vss ormira_follower

* POLYPHASE FILTER
xppf fip fin fqp fqn oip oin oqp oqn range_b vdd vss ormira_ppf

* SUMMER
xsum oip oqp oin oqn outp outn outp outn vocm isum ready pd vdd vss ormira_summer

* WIRE LOADS
* The side cell sits beside the followers, about 60 um from each gate.
xwgip gip vss cparasitic c=6f
xwgin gin vss cparasitic c=6f
xwgqp gqp vss cparasitic c=6f
xwgqn gqn vss cparasitic c=6f
* Follower to stage 1 and stage 3 to summer run across the filter core, about 300 um each.
xwfip fip vss cparasitic c=30f
xwfin fin vss cparasitic c=30f
xwfqp fqp vss cparasitic c=30f
xwfqn fqn vss cparasitic c=30f
xwoip oip vss cparasitic c=30f
xwoin oin vss cparasitic c=30f
xwoqp oqp vss cparasitic c=30f
xwoqn oqn vss cparasitic c=30f
xwnbias nbias vss cparasitic c=40f
xwready ready vss cparasitic c=20f
xwpd pd vss cparasitic c=40f
.ends ormira
