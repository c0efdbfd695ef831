* Ormira summer loop: differential phase margin of the summer alone, driven through the filter's last stage in range A

.param inj=0
.param vdrive=0.35

* SUPPLY, BIAS AND CONTROL
* isum is the bias cell's sink current at the corner, vocm its 3/8 divider tap.
vdd vdd 0 {vdd}
iisum isum 0 dc {isum}
vvocm vocm 0 {0.375*vdd}
vready ready 0 {vdd}
vpd pd 0 0

* FILTER'S LAST STAGE
* Each summer input is a stage-3 output: the 10 kohm rppd from its stage-2 node and, range A
* being the heavier, all four 1.45 pF units (5.8 pF) to the next branch's stage-2 node, the
* switched pair through its range switch held on. The stage-2 nodes sit at the followers'
* level and are taken as AC ground, because at the loop's unity gain their own capacitors
* hold them far below the 10 kohm of the last stage.
vs2ip s2ip 0 {vdrive}
vs2qp s2qp 0 {vdrive}
vs2in s2in 0 {vdrive}
vs2qn s2qn 0 {vdrive}

xr3ip s2ip oip 0 rppd w=2u l=77u
xc3ip_f0 oip s2qp cap_cmim w=31.05u l=31.05u
xc3ip_f1 oip s2qp cap_cmim w=31.05u l=31.05u
xc3ip_s0 oip_m s2qp cap_cmim w=31.05u l=31.05u
xc3ip_s1 oip_m s2qp cap_cmim w=31.05u l=31.05u
xs3ip oip_m vdd oip 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xr3qp s2qp oqp 0 rppd w=2u l=77u
xc3qp_f0 oqp s2in cap_cmim w=31.05u l=31.05u
xc3qp_f1 oqp s2in cap_cmim w=31.05u l=31.05u
xc3qp_s0 oqp_m s2in cap_cmim w=31.05u l=31.05u
xc3qp_s1 oqp_m s2in cap_cmim w=31.05u l=31.05u
xs3qp oqp_m vdd oqp 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xr3in s2in oin 0 rppd w=2u l=77u
xc3in_f0 oin s2qn cap_cmim w=31.05u l=31.05u
xc3in_f1 oin s2qn cap_cmim w=31.05u l=31.05u
xc3in_s0 oin_m s2qn cap_cmim w=31.05u l=31.05u
xc3in_s1 oin_m s2qn cap_cmim w=31.05u l=31.05u
xs3in oin_m vdd oin 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

xr3qn s2qn oqn 0 rppd w=2u l=77u
xc3qn_f0 oqn s2ip cap_cmim w=31.05u l=31.05u
xc3qn_f1 oqn s2ip cap_cmim w=31.05u l=31.05u
xc3qn_s0 oqn_m s2ip cap_cmim w=31.05u l=31.05u
xc3qn_s1 oqn_m s2ip cap_cmim w=31.05u l=31.05u
xs3qn oqn_m vdd oqn 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* stage 3 to summer wiring, as in the top
xwoip oip 0 cparasitic c=30f
xwoin oin 0 cparasitic c=30f
xwoqp oqp 0 cparasitic c=30f
xwoqn oqn 0 cparasitic c=30f

xdut oip oqp oin oqn aop aon outp outn vocm isum ready pd vdd 0 ormira_summer

* TIAN PROBES
* Both halves in antiphase; inj = 0 is the voltage injection, inj = 1 the current injection.
vprobep outp aop dc 0 ac {1-inj} 0
vproben outn aon dc 0 ac {1-inj} 180
iprobep 0 aop dc 0 ac {inj} 0
iproben 0 aon dc 0 ac {inj} 180

* LOAD
rload outp outn 20k
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(vdd) v(outp) v(outn) v(aop) v(aon) v(xdut.sump) v(xdut.sumn) vprobep#branch vproben#branch
let ok = 1

* OPERATING POINT
op
let supply = v(vdd)
let cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(xdut.sump) + v(xdut.sumn)) / 2
if abs(cm - 0.375 * supply) > 0.1
  let ok = 0
end
let vcm_mv = 1000 * cm
let sum_mv = 1000 * sum_cm
echo "# output common mode $&vcm_mv mV, summing nodes $&sum_mv mV"
destroy all

* VOLTAGE AND CURRENT INJECTION
alterparam inj = 0
reset
ac dec 50 1e3 10e9
let tv = -(v(aop) - v(aon)) / (v(outp) - v(outn))
set voltage_plot = $curplot

alterparam inj = 1
reset
ac dec 50 1e3 10e9
let il_p = -vprobep#branch
let il_n = -vproben#branch
let idrv_p = il_p - 1
let idrv_n = il_n + 1
let ti = -(idrv_p - idrv_n) / (il_p - il_n)
let tv = {$voltage_plot}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)

* UNITY CROSSING
let gain_db = db(loop_gain)
let phase = cph(loop_gain) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
let f = real(frequency)
let n = length(f)
let crossings = 0
let f_unity = 0
let pm = 0
let k = 1
while k < n
  if (gain_db[k - 1] > 0) ne (gain_db[k] > 0)
    let crossings = crossings + 1
    let x = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    let f_unity = f[k - 1] * (f[k] / f[k - 1]) ^ x
    let pm = 180 + phase[k - 1] + x * (phase[k] - phase[k - 1])
  end
  let k = k + 1
end
let dc_db = gain_db[0]
let unity_mhz = f_unity / 1e6
echo "# loop gain $&dc_db dB at 1 kHz, $&crossings unity crossings"

* FIGURES
if ok > 0.5
  if crossings = 1
    let pm_dm_deg = pm
    echo "pm_dm_deg = $&pm_dm_deg"
    echo "unity_mhz = $&unity_mhz"
  else
    echo "# no pm_dm_deg: the loop gain has no single unity crossing"
  end
else
  echo "# no figure: the output common mode is off 3/8 vdd ($&vcm_mv mV)"
end
.endc

.end
