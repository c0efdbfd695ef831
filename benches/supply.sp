* Ormira supply: active and power-down current from a transient, inputs held at 0.75 V

.include $ROOT/cells/ormira.spice

.param vcm=0.75

* SUPPLY AND CONTROL
* en falls at 10 us, range_b rises at 40 us with the block still powered down
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vrb range_b 0 pwl(0 0 40u 0 40.01u {vdd})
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

.control
save vdd#branch v(vdd) v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)
tran 10n 70u 0 200n
linearize vdd#branch v(vdd) v(outp) v(outn) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)
let t = time
let idd = -vdd#branch
let cm = (v(outp) + v(outn)) / 2
let ok = 1

* ACTIVE WINDOW
let win = (t ge 8e-6) * (t le 10e-6)
let share = mean(win)
let supply = mean(v(vdd) * win) / share
let ready = mean(v(xdut.ready) * win) / share
let pd = mean(v(xdut.pd) * win) / share
let rst = mean(v(xdut.xsum.rst) * win) / share
let cm_active = mean(cm * win) / share
let i_active = mean(idd * win) / share
if ready < 0.9 * supply
  let ok = 0
end
if pd > 0.1 * supply
  let ok = 0
end
if rst > 0.1 * supply
  let ok = 0
end
if abs(cm_active - 0.375 * supply) > 0.1
  let ok = 0
end
echo "# active: output common mode $&cm_active V, ready $&ready V, pd $&pd V, rst $&rst V"

* POWER-DOWN WINDOWS
* Each window starts 20 us after its last edge, past the charging tail of the PPF and summer nodes.
let win_a = (t ge 30e-6) * (t le 40e-6)
let win_b = (t ge 60e-6) * (t le 70e-6)
let i_down_a = mean(idd * win_a) / mean(win_a)
let i_down_b = mean(idd * win_b) / mean(win_b)
let pd_low = vecmin(v(xdut.pd) + 10 * (1 - win_a - win_b))
let ok_down = 1
if pd_low < 0.9 * supply
  let ok_down = 0
end

let idd_ma = i_active * 1e3
let ipd_a = i_down_a * 1e6
let ipd_b = i_down_b * 1e6
let ipd_ua = max(ipd_a, ipd_b)
echo "# power-down current: range A $&ipd_a uA, range B $&ipd_b uA"
if ok > 0.5
  echo "idd_ma = $&idd_ma"
else
  echo "# no idd figure: the block is in reset, in power-down or off its common mode ($&idd_ma mA)"
end
if ok_down > 0.5
  echo "ipd_ua = $&ipd_ua"
else
  echo "# no ipd figure: pd is not asserted in a power-down window ($&ipd_ua uA)"
end
.endc

.end
