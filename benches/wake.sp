* Ormira wake: en released with the wanted tone running, against an en-high reference

.include $ROOT/cells/ormira.spice

.param fsig=2e6 rb=0 en0=0
.param amp=0.05 vcm=0.75 t_en=2u

* SUPPLY AND CONTROL
* en0 = 1 holds en high from the start for the reference run
vdd vdd 0 {vdd}
ven en 0 pwl(0 {en0*vdd} {t_en} {en0*vdd} {t_en+1n} {vdd})
vrb range_b 0 {rb*vdd}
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
save v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.sump) v(xdut.xsum.sumn) v(xdut.xsum.rst) v(xdut.vocm)
set wr_singlescale
set wr_vecnames

* RUNS
* run 0 and 1 release en at 2 us in range A and B, run 2 and 3 are their references
let run = 0
while run < 4
  let reference = floor(run / 2)
  let range = run - 2 * reference
  let fs = 2e6 * (1 + range)
  alterparam rb = $&range
  alterparam fsig = $&fs
  alterparam en0 = $&reference
  reset
  tran 2n 12u 0 10n
  linearize v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.sump) v(xdut.xsum.sumn) v(xdut.xsum.rst) v(xdut.vocm)

  let vout = v(outp) - v(outn)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let outcm = (v(outp) + v(outn)) / 2
  let vsum = (v(xdut.xsum.sump) + v(xdut.xsum.sumn)) / 2
  let vocm = v(xdut.vocm)
  let last = length(time) - 1
  let rst_end = v(xdut.xsum.rst)[last]

  if range = 0
    set band = a
  else
    set band = b
  end
  if reference = 0
    set file = wake_{$band}.txt
  else
    set file = wake_{$band}_ref.txt
  end
  wrdata $file vout ready pd outcm vsum vocm
  if rst_end > 0.5
    echo "# $file: reset still closed at the end (rst $&rst_end V)"
  end
  destroy all
  let run = run + 1
end
.endc

.end
