* Ormira start-up: supply ramp from zero with en high, against a run on a steady supply

.include $ROOT/cells/ormira.spice

.param fsig=2e6 vdd0=0
.param amp=0.05 vcm=0.75

* SUPPLY AND CONTROL
* vdd0 = 1 holds the supply at {vdd} from the start for the reference run
vdd vdd 0 pwl(0 {vdd0*vdd} 1u {vdd})
ven en vdd 0
vrb range_b 0 0
vside side 0 0

* I/Q SOURCES THROUGH 1 KOHM
vip sip 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 90)
vin sin 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 270)
vqp sqp 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 0)
vqn sqn 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 180)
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
save v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)
set wr_singlescale
set wr_vecnames

* RAMP, THEN REFERENCE
let reference = 0
while reference < 2
  alterparam vdd0 = $&reference
  reset
  tran 2n 12u 0 10n
  linearize v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)

  let vout = v(outp) - v(outn)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let outcm = (v(outp) + v(outn)) / 2
  let last = length(time) - 1
  let rst_end = v(xdut.xsum.rst)[last]

  if reference = 0
    set file = startup_a.txt
  else
    set file = startup_a_ref.txt
  end
  wrdata $file vout ready pd outcm
  if rst_end > 0.5
    echo "# $file: reset still closed at the end (rst $&rst_end V)"
  end
  destroy all
  let reference = reference + 1
end
.endc

.end
