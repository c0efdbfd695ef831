* Ormira bias: start-up current left in the reference at the operating point

.include $ROOT/cells/ormira.spice

.param vcm=0.75

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 0
vside side 0 0

* INPUTS HELD THROUGH 1 KOHM
vip sip 0 {vcm}
vin sin 0 {vcm}
vqp sqp 0 {vcm}
vqn sqn 0 {vcm}
rip sip ip 1k
rin sin in 1k
rqp sqp qp 1k
rqn sqn qn 1k

xdut ip in qp qn outp outn en range_b side vdd 0 ormira
.include $ROOT/benches/ormira_wires.spice

* LOAD
rload outp outn 20k
cloadp outp 0 2p
cloadn outn 0 2p

* REPLICAS OF XSUK AND XM1
* The extracted bias renumbers its devices, so device probes inside it fail, but its inner nets
* keep their schematic names. Each replica sees copies of those nets through unity VCVS and
* draws nothing from the circuit, so its current is the original's at the operating point.
epgate rep_pgate 0 xdut.xbias.pgate 0 1
esense rep_sense 0 xdut.xbias.sense 0 1
engate rep_ngate 0 xdut.xbias.ngate 0 1
xsuk_copy rep_pgate rep_sense rep_ngate 0 sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_copy rep_ngate rep_ngate 0 0 sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.control
op

* The kick is taken as a magnitude, either direction.
let kick = abs(@n.xsuk_copy.nsg13_lv_nmos[ids])
let iref = @n.xm1_copy.nsg13_lv_nmos[ids]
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
