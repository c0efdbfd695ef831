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

.ends ormira
