* Ormira filter core: image rejection of the core alone, driven as by the followers into the summer inputs

.param img=0 rb=0

* Follower output level and resistance of the extracted ormira_follower at tt, from its own
* bench (signoff/ormira_follower.toml, follower_rout): 0.341 V and 340 ohm from an AC current
* into the output at 2 MHz (389 ohm at slow, 288 ohm at fast).
.param vcm=0.34
.param rfollow=340

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vrb range_b 0 {rb*vdd}

* FOLLOWER OUTPUTS
* I = cos, Q = sin for the wanted sequence (Q lagging), Q = -sin for the image
vip sip 0 dc {vcm} ac 1 0
vin sin 0 dc {vcm} ac 1 180
vqp sqp 0 dc {vcm} ac 1 {-90+180*img}
vqn sqn 0 dc {vcm} ac 1 {90+180*img}
rip sip ip {rfollow}
rin sin in {rfollow}
rqp sqp qp {rfollow}
rqn sqn qn {rfollow}

xdut ip in qp qn oip oin oqp oqn range_b vdd 0 ormira_ppf

* SUMMER INPUTS
* The OTA holds both summing nodes at Vocm, so each source reads its node's current.
* Each Cin is two 0.5 pF units, as drawn in ormira_summer.
xcinpi_0 oip sump cap_cmim w=18.3u l=18.3u
xcinpi_1 oip sump cap_cmim w=18.3u l=18.3u
xcinpq_0 oqp sump cap_cmim w=18.3u l=18.3u
xcinpq_1 oqp sump cap_cmim w=18.3u l=18.3u
xcinni_0 oin sumn cap_cmim w=18.3u l=18.3u
xcinni_1 oin sumn cap_cmim w=18.3u l=18.3u
xcinnq_0 oqn sumn cap_cmim w=18.3u l=18.3u
xcinnq_1 oqn sumn cap_cmim w=18.3u l=18.3u
vsump sump 0 dc 0.45
vsumn sumn 0 dc 0.45

.control
save v(sip) v(oip) v(oin) v(oqp) v(oqn) i(vsump) i(vsumn)

* 81 points a band, edges included
let f_lo = vector(2)
let f_hi = vector(2)
let f_lo[0] = 1.6e6
let f_hi[0] = 2.4e6
let f_lo[1] = 3.2e6
let f_hi[1] = 4.8e6
let worst = vector(2)
let gain = vector(2)
let ok = 1

let range = 0
while range < 2
  alterparam rb = $&range

  * OPERATING POINT
  * No DC current flows through the core, so every output must sit at the drive level.
  alterparam img = 0
  reset
  op
  let spread = abs(v(oip) - v(sip)) + abs(v(oin) - v(sip)) + abs(v(oqp) - v(sip)) + abs(v(oqn) - v(sip))
  if spread > 0.01
    let ok = 0
  end
  echo "# range $&range: outputs off the drive level by $&spread V in all"
  destroy all

  * WANTED AND IMAGE SWEEPS
  let lo = f_lo[range]
  let hi = f_hi[range]
  ac lin 81 $&lo $&hi
  let wanted = mag(i(vsump) - i(vsumn))
  set wanted_plot = $curplot

  * Wanted-tone gain at the range centre (point 40): the summing-node current against the
  * current that one 1 pF input capacitor would draw from the differential drive.
  let drive = mag(v(sip) - v(sin))
  let through = wanted / (2 * pi * real(frequency) * 1e-12 * drive)
  let centre = real(through[40])
  let gain[range] = 20 * log10(centre)
  alterparam img = 1
  reset
  ac lin 81 $&lo $&hi
  let irr = 20 * log10({$wanted_plot}.wanted / mag(i(vsump) - i(vsumn)))
  let worst[range] = vecmin(irr)
  destroy all
  let range = range + 1
end

let band_a = worst[0]
let band_b = worst[1]
let gain_a_db = gain[0]
let gain_b_db = gain[1]
let irr_db = vecmin(worst)
echo "# range A (1.6 to 2.4 MHz): $&band_a dB"
echo "# range B (3.2 to 4.8 MHz): $&band_b dB"
if ok > 0.5
  echo "irr_db = $&irr_db"
  echo "gain_a_db = $&gain_a_db"
  echo "gain_b_db = $&gain_b_db"
else
  echo "# no figure: an output is off the drive level, so the core is not connected as drawn (IRR $&irr_db dB)"
end
.endc

.end
