* Ormira range switch: range_b changed with the wanted tone running, against a run in the new range

.include $ROOT/cells/ormira.spice

.param fsig=4e6 rb0=0 rb1=1
.param amp=0.05 vcm=0.75 t_switch=40u

* SUPPLY AND CONTROL
* The change comes 40 us into the run. The tone starts with a step on I, which leaves a
* differential charge on the idle switched halves of range B. It drains through their
* 2 Mohm keep resistors (about 14 us at slow), and closing the switches any earlier would
* dump it into the filter as a DC tail that belongs to the bench, not to the circuit.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 pwl(0 {rb0*vdd} {t_switch} {rb0*vdd} {t_switch+1n} {rb1*vdd})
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
save v(outp) v(outn) v(range_b) v(xdut.ready) v(xdut.pd) v(xdut.vocm)
set wr_singlescale
set wr_vecnames

* RUNS
* The tone sits at the new range's centre, where the receiver puts the wanted channel once
* the range has changed, so the figure is the time until the channel filter gets it at its
* final gain and phase. Run 0 goes from A to B at 4 MHz and run 2 from B to A at 2 MHz.
* Runs 1 and 3 are their references, held in the new range from the start.
let run = 0
while run < 4
  let reference = run - 2 * floor(run / 2)
  let to_a = floor(run / 2)
  let new = 1 - to_a
  let old = reference * new + (1 - reference) * (1 - new)
  let fs = 4e6 - 2e6 * to_a
  alterparam rb0 = $&old
  alterparam rb1 = $&new
  alterparam fsig = $&fs
  reset
  tran 2n 50u 0 10n
  linearize v(outp) v(outn) v(range_b) v(xdut.ready) v(xdut.pd) v(xdut.vocm)

  let vout = v(outp) - v(outn)
  let range_b = v(range_b)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let outcm = (v(outp) + v(outn)) / 2
  let vocm = v(xdut.vocm)

  if to_a = 0
    set change = ab
  else
    set change = ba
  end
  if reference = 0
    set file = range_switch_{$change}.txt
  else
    set file = range_switch_{$change}_ref.txt
  end
  wrdata $file vout range_b ready pd outcm vocm
  destroy all
  let run = run + 1
end
.endc

.end
