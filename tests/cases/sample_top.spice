* Top in the shape of Ormira's, for the per-sample agreement's tests. Each follower's name
* names another branch than the one it drives, so a mapping by instance names goes wrong and
* only a mapping by nets holds.
.subckt ormira ip in qp qn outp outn en range_b vdd vss
xfip qn fa nbias pd vdd vss ormira_follower
xfin qp fb nbias pd vdd vss ormira_follower
xfqp ip fc nbias pd vdd vss ormira_follower
xfqn in fd nbias pd vdd vss ormira_follower
xcore fc fd fb fa oip oin oqp oqn range_b vdd vss ormira_ppf
.ends ormira
