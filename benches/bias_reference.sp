* Ormira bias: reference current against supply, on the bias alone

* SUPPLY AND CONTROL
vdd vdd 0 1.14
ven en 0 1.14

xdut en nbias isum vocm pd ready vdd 0 ormira_bias

* LOADS
* The reference is read at isum, whose sink is 0.8 of it, through a copy of the summer's
* diode, because the extracted netlist renames the devices.
xdio dio dio vdd vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vis dio isum 0

* Four follower current sources on nbias, each held at the follower output level
vfollow fout 0 0.35
xcs1 fout nbias 0 0 sg13_lv_nmos w=86.4u l=4u ng=12 as=18.58p ad=16.42p ps=105.9u pd=90.96u
xcs2 fout nbias 0 0 sg13_lv_nmos w=86.4u l=4u ng=12 as=18.58p ad=16.42p ps=105.9u pd=90.96u
xcs3 fout nbias 0 0 sg13_lv_nmos w=86.4u l=4u ng=12 as=18.58p ad=16.42p ps=105.9u pd=90.96u
xcs4 fout nbias 0 0 sg13_lv_nmos w=86.4u l=4u ng=12 as=18.58p ad=16.42p ps=105.9u pd=90.96u
cvocm vocm 0 0.1p
cready ready 0 0.1p

.control
save i(vis) v(nbias) v(vocm) v(ready)

* SUPPLY STEPS
* en moves with vdd.
let supply = vector(3)
let supply[0] = 1.14
let supply[1] = 1.2
let supply[2] = 1.26
let sink = vector(3)
let step = 0
while step < 3
  let level = supply[step]
  alter vdd dc = $&level
  alter ven dc = $&level
  op
  let sink[step] = i(vis)
  let isum_ua = i(vis) * 1e6
  let nbias_v = v(nbias)
  let vocm_v = v(vocm)
  let ready_v = v(ready)
  echo "# vdd $&level V: isum $&isum_ua uA, nbias $&nbias_v V, vocm $&vocm_v V, ready $&ready_v V"
  destroy all
  let step = step + 1
end

* A sink under 1 uA means the reference has not started, so no figure is printed.
if vecmin(sink) < 1e-6
  echo "# no figure: the reference is off"
else
  let change = 100 * abs(sink[2] - sink[0]) / sink[0]
  echo "iref_supply_pct = $&change"
end
.endc

.end
