* Ormira noise run folder in miniature, for the contributor table's tests
.include /nokit/models/corner.lib
.include cells.spice
.subckt ormira ip in qp qn outp outn en range_b vdd vss
xbias en nbias isum vocm pd ready vdd vss ormira_bias
xfip ip fip nbias pd vdd vss ormira_follower
xfin in fin nbias pd vdd vss ormira_follower
xfqp qp fqp nbias pd vdd vss ormira_follower
xfqn qn fqn nbias pd vdd vss ormira_follower
xppf fip fin fqp fqn oip oin oqp oqn range_b vdd vss ormira_ppf
xsum oip oqp oin oqn outp outn outp outn vocm isum ready pd vdd vss ormira_summer
xwfip fip vss cparasitic c=30f
.ends ormira
vdd vdd 0 1.2
ven en 0 1.2
vrb range_b 0 0
vip sip 0 dc 0.75 ac 0.05 0
vin sin 0 dc 0.75 ac 0.05 180
vqp sqp 0 dc 0.75 ac 0.05 -90
vqn sqn 0 dc 0.75 ac 0.05 90
rip sip ip 1k
rin sin in 1k
rqp sqp qp 1k
rqn sqn qn 1k
xdut ip in qp qn outp outn en range_b vdd 0 ormira
rload outp outn 20k
cloadp outp 0 2p
cloadn outn 0 2p
.control
* a control block holds no devices
xnot a b c ormira_ppf
noise v(outp,outn) vip lin 1 2e6 2e6 1
.endc
.end
