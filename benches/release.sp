* Ormira release: differential DC step after the summer's reset release, wanted tone running

.include $ROOT/cells/ormira.spice

.param fsig=2e6 rb=0
.param amp=0.05 vcm=0.75 t_en=0.2u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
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
save v(outp) v(outn) v(xdut.ready) v(xdut.pd)
set wr_singlescale
set wr_vecnames

* RUNS
* Ready rises 1.0 to 2.2 us after en, so every run keeps at least 7.5 us after release.
let range = 0
while range < 2
  let fs = 2e6 * (1 + range)
  alterparam rb = $&range
  alterparam fsig = $&fs
  reset
  tran 2n 10u 0 10n
  linearize v(outp) v(outn) v(xdut.ready) v(xdut.pd)

  let vout = v(outp) - v(outn)
  let ready = v(xdut.ready)
  let pd = v(xdut.pd)
  let outcm = (v(outp) + v(outn)) / 2
  if range = 0
    wrdata release_a.txt vout ready pd outcm
  else
    wrdata release_b.txt vout ready pd outcm
  end
  destroy all
  let range = range + 1
end
.endc

.end
