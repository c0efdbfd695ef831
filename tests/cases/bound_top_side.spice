* Top in the shape of Ormira's with the side cell, for the bound script's tests
.subckt ormira ip in qp qn outp outn en range_b side vdd vss
xside ip in qp qn side gip gin gqp gqn vdd vss ormira_side
xfip gip fip nbias pd vdd vss ormira_follower
xfin gin fin nbias pd vdd vss ormira_follower
xfqp gqp fqp nbias pd vdd vss ormira_follower
xfqn gqn fqn nbias pd vdd vss ormira_follower
xppf fip fin fqp fqn oip oin oqp oqn range_b vdd vss ormira_ppf
.ends ormira
