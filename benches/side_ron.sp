* Ormira side-select switch: on-resistance of every on path at the lowest instantaneous input

* One switch cell for each on path, so that each path is measured alone. The path's input has a
* source of its own and the other inputs share one, both at the input level. A 1 A AC test
* current goes into the path's output, and the resistance is the output voltage over the current
* that returns through the path's own input source: a path wired to the wrong input returns almost
* none of it there and reads about 1e16 ohm (tried with qp in place of qn on xcqn). The worst of
* the eight is taken pairwise as (a + b + |a - b|) / 2.

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vrest rest 0 dc 0.65
v1 s1 0 dc 0.65
v2 s2 0 dc 0.65
v3 s3 0 dc 0.65
v4 s4 0 dc 0.65
v5 s5 0 dc 0.65
v6 s6 0 dc 0.65
v7 s7 0 dc 0.65
v8 s8 0 dc 0.65

* SIDE = 0: ip to gip, in to gin, qp to gqp, qn to gqn
*        ip   in   qp   qn   side gip  gin  gqp  gqn
x1       s1   rest rest rest 0    o1   f1b  f1c  f1d  vdd 0 ormira_side
x2       rest s2   rest rest 0    f2a  o2   f2c  f2d  vdd 0 ormira_side
x3       rest rest s3   rest 0    f3a  f3b  o3   f3d  vdd 0 ormira_side
x4       rest rest rest s4   0    f4a  f4b  f4c  o4   vdd 0 ormira_side

* SIDE = 1: ip to gip, in to gin, qn to gqp, qp to gqn
x5       s5   rest rest rest vdd  o5   f5b  f5c  f5d  vdd 0 ormira_side
x6       rest s6   rest rest vdd  f6a  o6   f6c  f6d  vdd 0 ormira_side
x7       rest rest rest s7   vdd  f7a  f7b  o7   f7d  vdd 0 ormira_side
x8       rest rest s8   rest vdd  f8a  f8b  f8c  o8   vdd 0 ormira_side

* TEST CURRENTS, into each path's output
i1 0 o1 dc 0 ac 1
i2 0 o2 dc 0 ac 1
i3 0 o3 dc 0 ac 1
i4 0 o4 dc 0 ac 1
i5 0 o5 dc 0 ac 1
i6 0 o6 dc 0 ac 1
i7 0 o7 dc 0 ac 1
i8 0 o8 dc 0 ac 1

.control
save v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7) v(o8) i(v1) i(v2) i(v3) i(v4) i(v5) i(v6) i(v7) i(v8)
ac lin 1 1e3 1e3
let r1 = abs(real(v(o1) / i(v1)))
let r2 = abs(real(v(o2) / i(v2)))
let r3 = abs(real(v(o3) / i(v3)))
let r4 = abs(real(v(o4) / i(v4)))
let r5 = abs(real(v(o5) / i(v5)))
let r6 = abs(real(v(o6) / i(v6)))
let r7 = abs(real(v(o7) / i(v7)))
let r8 = abs(real(v(o8) / i(v8)))
echo "# side 0 at 0.65 V: ip-gip $&r1, in-gin $&r2, qp-gqp $&r3, qn-gqn $&r4 ohm"
echo "# side 1 at 0.65 V: ip-gip $&r5, in-gin $&r6, qn-gqp $&r7, qp-gqn $&r8 ohm"
let w12 = (r1 + r2 + abs(r1 - r2)) / 2
let w34 = (r3 + r4 + abs(r3 - r4)) / 2
let w56 = (r5 + r6 + abs(r5 - r6)) / 2
let w78 = (r7 + r8 + abs(r7 - r8)) / 2
let wa = (w12 + w34 + abs(w12 - w34)) / 2
let wb = (w56 + w78 + abs(w56 - w78)) / 2
let ron_ohm = (wa + wb + abs(wa - wb)) / 2
echo "ron_ohm = $&ron_ohm"

* Information, no row: the same at 0.85 V, above the highest input (0.80 V at 0.75 V common mode).
alter vrest dc = 0.85
alter v1 dc = 0.85
alter v2 dc = 0.85
alter v3 dc = 0.85
alter v4 dc = 0.85
alter v5 dc = 0.85
alter v6 dc = 0.85
alter v7 dc = 0.85
alter v8 dc = 0.85
ac lin 1 1e3 1e3
let r1 = abs(real(v(o1) / i(v1)))
let r2 = abs(real(v(o2) / i(v2)))
let r3 = abs(real(v(o3) / i(v3)))
let r4 = abs(real(v(o4) / i(v4)))
let r5 = abs(real(v(o5) / i(v5)))
let r6 = abs(real(v(o6) / i(v6)))
let r7 = abs(real(v(o7) / i(v7)))
let r8 = abs(real(v(o8) / i(v8)))
let w12 = (r1 + r2 + abs(r1 - r2)) / 2
let w34 = (r3 + r4 + abs(r3 - r4)) / 2
let w56 = (r5 + r6 + abs(r5 - r6)) / 2
let w78 = (r7 + r8 + abs(r7 - r8)) / 2
let wa = (w12 + w34 + abs(w12 - w34)) / 2
let wb = (w56 + w78 + abs(w56 - w78)) / 2
let ron85 = (wa + wb + abs(wa - wb)) / 2
echo "ron_085_ohm = $&ron85"
.endc

.end
