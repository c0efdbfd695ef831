* Ormira noise: output noise at each range centre, referred to the differential I input

.include $ROOT/cells/ormira.spice

.param rb=0
.param amp=0.05 vcm=0.75

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 {rb*vdd}
vside side 0 0

* I/Q SOURCES THROUGH 1 KOHM
* wanted sequence: I = cos, Q = sin (Q lagging)
vip sip 0 dc {vcm} ac {amp} 0
vin sin 0 dc {vcm} ac {amp} 180
vqp sqp 0 dc {vcm} ac {amp} -90
vqn sqn 0 dc {vcm} ac {amp} 90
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

.control
* The deck writes each range's noise plot, with its gain and operating state, to
* noise_a.txt and noise_b.txt. benches/noise_contributions.py judges the state, sorts the
* contributors by the nets of the netlist in this folder and prints the figures.
set filetype=ascii
let centre = vector(2)
let centre[0] = 2e6
let centre[1] = 4e6
let gains = vector(2)
let supplies = vector(2)
let readies = vector(2)
let pds = vector(2)
let rsts = vector(2)
let cms = vector(2)

let range = 0
while range < 2
  alterparam rb = $&range
  reset
  let fc = centre[range]

  * OPERATING POINT
  save v(vdd) v(outp) v(outn) v(ip) v(in) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)
  op
  let supplies[range] = v(vdd)
  let readies[range] = v(xdut.ready)
  let pds[range] = v(xdut.pd)
  let rsts[range] = v(xdut.xsum.rst)
  let cms[range] = (v(outp) + v(outn)) / 2
  let cm = cms[range]
  let ready = readies[range]
  let pd = pds[range]
  let rst = rsts[range]
  echo "# range $&range: output common mode $&cm V, ready $&ready V, pd $&pd V, rst $&rst V"

  * WANTED-SEQUENCE GAIN
  ac lin 1 $&fc $&fc
  let gains[range] = mag(v(outp) - v(outn)) / mag(v(ip) - v(in))
  let gain_db = 20 * log10(gains[range])
  echo "# range $&range: gain $&gain_db dB at $&fc Hz"

  * NOISE
  * The save list must be cleared first, because a .noise run with a save list keeps no data.
  delete all
  noise v(outp,outn) vip lin 1 $&fc $&fc 1
  let bench_range = range
  let bench_gain = gains[range]
  let bench_vdd = supplies[range]
  let bench_ready = readies[range]
  let bench_pd = pds[range]
  let bench_rst = rsts[range]
  let bench_cm = cms[range]
  if range < 0.5
    write noise_a.txt
  else
    write noise_b.txt
  end
  destroy all
  let range = range + 1
end
.endc

.end
