* Ormira side switch: side and the input sequence changed together with the wanted tone running, against a run in the new setting

.include $ROOT/cells/ormira.spice

.param fsig=2e6 rb=0 side0=0 side1=1
.param amp=0.05 vcm=0.75 t_switch=40u qoffset=2m

* SUPPLY AND CONTROL
* The change comes 40 us into the run, for the same reason as in the range switch bench:
* the tone's first step leaves charge on range B's idle halves that drains in about 14 us.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vrb range_b 0 {rb*vdd}
vside side 0 pwl(0 {side0*vdd} {t_switch} {side0*vdd} {t_switch+1n} {side1*vdd})

* I/Q SOURCES THROUGH 1 KOHM
* When the receiver moves the LO to the other side, the wanted channel arrives with Q turned
* round at the same instant, which the step in sequence stands for. The mixer's differential
* offset on Q (qoffset) stays where it is, so the swap flips it at the followers.
vsequence sequence 0 pwl(0 {1-2*side0} {t_switch} {1-2*side0} {t_switch+1n} {1-2*side1})
vip sip 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 90)
vin sin 0 dc {vcm} sin({vcm} {amp} {fsig} 0 0 270)
bqp sqp 0 v = {vcm+qoffset/2} + {amp}*v(sequence)*sin(2*pi*{fsig}*time)
bqn sqn 0 v = {vcm-qoffset/2} - {amp}*v(sequence)*sin(2*pi*{fsig}*time)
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
save v(outp) v(outn) v(side) v(xdut.ready) v(xdut.pd) v(xdut.vocm)
set wr_singlescale
set wr_vecnames

* RUNS
* Run 0 changes side from 0 to 1 in range A at 2 MHz, run 2 from 1 to 0 in range B at 4 MHz.
* Runs 1 and 3 are their references, held in the new setting from the start.
let run = 0
while run < 4
  let reference = run - 2 * floor(run / 2)
  let in_b = floor(run / 2)
  let new = 1 - in_b
  let old = reference * new + (1 - reference) * (1 - new)
  let fs = 2e6 + 2e6 * in_b
  alterparam rb = $&in_b
  alterparam side0 = $&old
  alterparam side1 = $&new
  alterparam fsig = $&fs
  reset
  tran 2n 50u 0 10n
  linearize v(outp) v(outn) v(side) v(xdut.ready) v(xdut.pd) v(xdut.vocm)

  let vout = v(outp) - v(outn)
  let side = v(side)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let outcm = (v(outp) + v(outn)) / 2
  let vocm = v(xdut.vocm)

  if in_b = 0
    set range = a
  else
    set range = b
  end
  if reference = 0
    set file = side_switch_{$range}.txt
  else
    set file = side_switch_{$range}_ref.txt
  end
  wrdata $file vout side ready pd outcm vocm
  destroy all
  let run = run + 1
end
.endc

.end
