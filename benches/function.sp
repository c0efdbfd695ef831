* Ormira function: wanted and image tones at both range centres, transient

.include $ROOT/cells/ormira.spice

.param fsig=2e6 img=0 rb=0 side=0
.param amp=0.05 vcm=0.75

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 {rb*vdd}
vside side 0 {side*vdd}

* I/Q SOURCES THROUGH 1 KOHM
* I = cos, Q = sin for the wanted sequence (Q lagging), Q = -sin for the image.
* With side = 1 the wanted channel arrives with Q leading, so both sequences turn round.
vip sip 0 dc {vcm} ac {amp} 0 sin({vcm} {amp} {fsig} 0 0 90)
vin sin 0 dc {vcm} ac {amp} 180 sin({vcm} {amp} {fsig} 0 0 270)
vqp sqp 0 dc {vcm} ac {amp} {-90+180*img+180*side} sin({vcm} {amp} {fsig} 0 0 {180*img+180*side})
vqn sqn 0 dc {vcm} ac {amp} {90+180*img+180*side} sin({vcm} {amp} {fsig} 0 0 {180+180*img+180*side})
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
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) v(ip) v(in) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst) v(xdut.vocm)

* window of whole cycles at both centres, after the Rdc Cf tail has gone
let t_from = 8e-6
let t_stop = 12e-6
let dt = 2e-9
let ok = 1

* RANGE CENTRES
* The centre of the region with more than 30 dB of image rejection must lie within half
* an octave of its range's centre (2 or 4 MHz), which catches an inverted or stuck range
* driver at every corner. The wanted-sequence gain falls slowly with frequency and has no
* peak to look for.
let f_lo = vector(2)
let f_hi = vector(2)
let f_lo[0] = 1.414e6
let f_hi[0] = 2.828e6
let f_lo[1] = 2.828e6
let f_hi[1] = 5.657e6
let peak = vector(2)
let range = 0
while range < 2
  alterparam rb = $&range
  alterparam img = 0
  reset
  ac dec 100 0.5e6 12e6
  let wanted = mag(v(outp) - v(outn))
  let wanted_in = mag(v(ip) - v(in))
  set wanted_plot = $curplot
  alterparam img = 1
  reset
  ac dec 100 0.5e6 12e6
  let irr = {$wanted_plot}.wanted / mag(v(outp) - v(outn))
  let irr_curve_db = 20 * log10(irr)
  let gain_curve_db = 20 * log10({$wanted_plot}.wanted / {$wanted_plot}.wanted_in)
  if range < 0.5
    wrdata curve_a.txt irr_curve_db gain_curve_db
  else
    wrdata curve_b.txt irr_curve_db gain_curve_db
  end
  let n = length(irr)
  let first = -1
  let last = -1
  let k = 0
  while k < n
    if irr[k] > 31.62
      if first < 0
        let first = k
      end
      let last = k
    end
    let k = k + 1
  end
  if first < 0
    let first = 0
    let last = 0
    let ok = 0
  end
  let f = real(frequency)
  let peak[range] = sqrt(f[first] * f[last])
  if peak[range] < f_lo[range]
    let ok = 0
  end
  if peak[range] > f_hi[range]
    let ok = 0
  end
  destroy all
  let range = range + 1
end
let centre_a_mhz = peak[0] / 1e6
let centre_b_mhz = peak[1] / 1e6
echo "centre_a_mhz = $&centre_a_mhz"
echo "centre_b_mhz = $&centre_b_mhz"

* TONES
let amp_out = vector(4)
let amp_in = vector(4)
let run = 0
while run < 4
  let range = floor(run / 2)
  let image = run - 2 * range
  let fs = 2e6 * (1 + range)
  alterparam rb = $&range
  alterparam img = $&image
  alterparam fsig = $&fs
  reset
  tran 2n 12u 0 10n
  linearize v(vdd) v(outp) v(outn) v(ip) v(in) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst) v(xdut.vocm)

  * the block must be out of reset and out of power-down, with the output common mode at vocm
  let t = time
  let last = length(t) - 1
  let vd = v(xdut.vocm)
  let supply = v(vdd)[last]
  let cm = (v(outp) + v(outn)) / 2
  if v(xdut.ready)[last] < 0.9 * supply
    let ok = 0
  end
  if v(xdut.pd)[last] > 0.1 * supply
    let ok = 0
  end
  if v(xdut.xsum.rst)[last] > 0.1 * supply
    let ok = 0
  end
  if abs(cm[last] - vd[last]) > 0.1
    let ok = 0
  end

  * single-bin Fourier amplitude over whole cycles
  let win = (t ge t_from) * (t le t_stop - dt / 2)
  let cw = cos(2 * pi * fs * t) * win
  let sw = sin(2 * pi * fs * t) * win
  let share = mean(win)
  let vo = v(outp) - v(outn)
  let vi = v(ip) - v(in)
  let amp_out[run] = 2 * sqrt(mean(vo * cw) ^ 2 + mean(vo * sw) ^ 2) / share
  let amp_in[run] = 2 * sqrt(mean(vi * cw) ^ 2 + mean(vi * sw) ^ 2) / share
  destroy all
  let run = run + 1
end

let irr_a = 20 * log10(amp_out[0] / amp_out[1])
let irr_b = 20 * log10(amp_out[2] / amp_out[3])
let gain_a = 20 * log10(amp_out[0] / amp_in[0])
let gain_b = 20 * log10(amp_out[2] / amp_in[2])
echo "# range A: irr $&irr_a dB, gain $&gain_a dB; range B: irr $&irr_b dB, gain $&gain_b dB"
let irr_db = min(irr_a, irr_b)
let gain_db = min(gain_a, gain_b)
if ok > 0.5
  echo "irr_db = $&irr_db"
  echo "gain_db = $&gain_db"
else
  echo "# no figure: a range centre is outside its band, or the block is in reset, in power-down or off its common mode"
end
.endc

.end
