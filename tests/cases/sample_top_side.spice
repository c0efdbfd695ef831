* Top in the shape of Ormira's with the side cell, for the per-sample agreement's tests. Each
* follower's name and gate net name another branch than the one it drives, so only a mapping
* by nets holds.
.subckt ormira ip in qp qn outp outn en range_b side vdd vss
xside ip in qp qn side ga gb gc gd vdd vss ormira_side
xfip gd fa nbias pd vdd vss ormira_follower
xfin gc fb nbias pd vdd vss ormira_follower
xfqp ga fc nbias pd vdd vss ormira_follower
xfqn gb fd nbias pd vdd vss ormira_follower
xcore fc fd fb fa oip oin oqp oqn range_b vdd vss ormira_ppf
.ends ormira
