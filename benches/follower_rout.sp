* Ormira input follower: output resistance at 2 MHz, driven from 1 kohm at the input common mode

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vpd pd 0 0

* NBIAS
* The bias cell makes nbias with a diode that copies one current-source finger. Here an ideal
* source feeds that diode the bias cell's reference current at each corner (ibias).
ibias vdd nbias dc {ibias}
xnb nbias nbias 0 0 sg13_lv_nmos w=7.2u l=4u as=2.448p ad=2.448p ps=15.08u pd=15.08u

* INPUT
vsig sig 0 dc 0.75 ac 0
rsig sig in 1k

xdut in out nbias pd vdd 0 ormira_follower

* OUTPUT
* The filter's input is open at DC, so the test current is the only load.
itest 0 out dc 0 ac 1

.control
save v(out) v(nbias)
op
let level = v(out)
let bias = v(nbias)
echo "# output level $&level V, nbias $&bias V"
ac lin 1 2e6 2e6
let zout = v(out)
let rout_ohm = real(zout)
let xout_ohm = imag(zout)
echo "# output impedance $&rout_ohm + j $&xout_ohm ohm"
echo "rout_ohm = $&rout_ohm"
.endc

.end
