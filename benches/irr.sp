* Ormira IRR: wanted and image sequence AC sweeps over the band of each range

.include $ROOT/cells/ormira.spice

.param img=0 rb=0 side=0
.param amp=0.05 vcm=0.75

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 {rb*vdd}
vside side 0 {side*vdd}

* I/Q SOURCES THROUGH 1 KOHM
* I = cos, Q = sin for the wanted sequence (Q lagging), Q = -sin for the image.
* With side = 1 the wanted channel arrives with Q leading, so both sequences turn round.
vip sip 0 dc {vcm} ac {amp} 0
vin sin 0 dc {vcm} ac {amp} 180
vqp sqp 0 dc {vcm} ac {amp} {-90+180*img+180*side}
vqn sqn 0 dc {vcm} ac {amp} {90+180*img+180*side}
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
save v(vdd) v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)

* 81 points a band, edges included
let f_lo = vector(2)
let f_hi = vector(2)
let f_lo[0] = 1.6e6
let f_hi[0] = 2.4e6
let f_lo[1] = 3.2e6
let f_hi[1] = 4.8e6
let worst = vector(2)
let ok = 1

let range = 0
while range < 2
  alterparam rb = $&range

  * OPERATING POINT
  * The sweeps recompute this same point, so the state checked here is the one they linearise.
  alterparam img = 0
  reset
  op
  let supply = v(vdd)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let rst = v(xdut.xsum.rst)
  let cm = (v(outp) + v(outn)) / 2
  if ready < 0.9 * supply
    let ok = 0
  end
  if pd > 0.1 * supply
    let ok = 0
  end
  if rst > 0.1 * supply
    let ok = 0
  end
  if abs(cm - 0.375 * supply) > 0.1
    let ok = 0
  end
  echo "# range $&range: output common mode $&cm V, ready $&ready V, pd $&pd V, rst $&rst V"
  destroy all

  * WANTED AND IMAGE SWEEPS
  let lo = f_lo[range]
  let hi = f_hi[range]
  ac lin 81 $&lo $&hi
  let wanted = mag(v(outp) - v(outn))
  set wanted_plot = $curplot
  alterparam img = 1
  reset
  ac lin 81 $&lo $&hi
  let irr = 20 * log10({$wanted_plot}.wanted / mag(v(outp) - v(outn)))
  let worst[range] = vecmin(irr)
  destroy all
  let range = range + 1
end

let irr_a_db = worst[0]
let irr_b_db = worst[1]
if ok > 0.5
  echo "irr_a_db = $&irr_a_db"
  echo "irr_b_db = $&irr_b_db"
else
  echo "# no figure: the block is in reset, in power-down or off its common mode (IRR A $&irr_a_db dB, B $&irr_b_db dB)"
end
.endc

.end
