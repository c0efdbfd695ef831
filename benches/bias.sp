* Ormira bias: start-up current left in the reference at the operating point

.include $ROOT/cells/ormira.spice

.param vcm=0.75

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 0

* INPUTS HELD THROUGH 1 KOHM
vip sip 0 {vcm}
vin sin 0 {vcm}
vqp sqp 0 {vcm}
vqn sqn 0 {vcm}
rip sip ip 1k
rin sin in 1k
rqp sqp qp 1k
rqn sqn qn 1k

xdut ip in qp qn outp outn en range_b vdd 0 ormira

* LOAD
rload outp outn 20k
cloadp outp 0 2p
cloadn outn 0 2p

.control
op

* DEVICE PROBES
* Both currents are read with device probes, not computed from node voltages. A kit MOS is
* a subcircuit around one PSP device named after its model, and the bias is simulated from
* its schematic, so the names hold. The kick is taken as a magnitude, either direction.
let kick = abs(@n.xdut.xbias.xsuk.nsg13_lv_nmos[ids])
let iref = @n.xdut.xbias.xm1.nsg13_lv_nmos[ids]
let sense = v(xdut.xbias.sense)
let ngate = v(xdut.xbias.ngate)
let iref_ua = iref * 1e6
let kick_na = kick * 1e9
echo "# reference current $&iref_ua uA, start-up kick $&kick_na nA"
echo "# sense $&sense V, ngate $&ngate V"

* A reference under 1 uA has not started, so no figure is printed.
if iref < 1e-6
  echo "# no kick figure: the reference is off ($&iref_ua uA)"
else
  let kick_pct = 100 * kick / iref
  echo "kick_pct = $&kick_pct"
end
.endc

.end
