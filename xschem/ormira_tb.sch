v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I/Q sources through 1 kohm} 60 -960 0 0 0.4 0.4 {}
T {Supply and controls} 60 -560 0 0 0.4 0.4 {}
T {Load} 1080 -960 0 0 0.4 0.4 {}
N 100 -850 100 -880 {lab=ip}
N 100 -790 100 -730 {lab=sip}
N 100 -670 100 -650 {lab=GND}
N 220 -850 220 -880 {lab=in}
N 220 -790 220 -730 {lab=sin}
N 220 -670 220 -650 {lab=GND}
N 340 -850 340 -880 {lab=qp}
N 340 -790 340 -730 {lab=sqp}
N 340 -670 340 -650 {lab=GND}
N 460 -850 460 -880 {lab=qn}
N 460 -790 460 -730 {lab=sqn}
N 460 -670 460 -650 {lab=GND}
N 100 -430 100 -460 {lab=vdd}
N 100 -370 100 -350 {lab=GND}
N 220 -430 220 -460 {lab=en}
N 220 -370 220 -350 {lab=GND}
N 340 -430 340 -460 {lab=range_b}
N 340 -370 340 -350 {lab=GND}
N 460 -430 460 -460 {lab=side}
N 460 -370 460 -350 {lab=GND}
N 600 -580 660 -580 {lab=ip}
N 600 -560 660 -560 {lab=in}
N 600 -540 660 -540 {lab=qp}
N 600 -520 660 -520 {lab=qn}
N 600 -460 660 -460 {lab=en}
N 600 -440 660 -440 {lab=range_b}
N 600 -420 660 -420 {lab=side}
N 940 -520 1000 -520 {lab=outp}
N 940 -500 1000 -500 {lab=outn}
N 800 -640 800 -680 {lab=vdd}
N 800 -360 800 -320 {lab=GND}
N 1100 -830 1100 -860 {lab=outp}
N 1100 -770 1100 -740 {lab=outn}
N 1220 -830 1220 -860 {lab=outp}
N 1220 -770 1220 -750 {lab=GND}
N 1340 -830 1340 -860 {lab=outn}
N 1340 -770 1340 -750 {lab=GND}
C {ormira.sym} 800 -500 0 0 {name=xdut}
C {lab_pin.sym} 600 -580 0 0 {name=p1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 600 -560 0 0 {name=p2 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 -540 0 0 {name=p3 sig_type=std_logic lab=qp}
C {lab_pin.sym} 600 -520 0 0 {name=p4 sig_type=std_logic lab=qn}
C {lab_pin.sym} 600 -460 0 0 {name=p5 sig_type=std_logic lab=en}
C {lab_pin.sym} 600 -440 0 0 {name=p6 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 600 -420 0 0 {name=p7 sig_type=std_logic lab=side}
C {lab_pin.sym} 1000 -520 0 1 {name=p8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 -500 0 1 {name=p9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -680 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 800 -320 0 0 {name=l1 lab=GND}
C {devices/res.sym} 100 -820 0 0 {name=rip value=1k m=1}
C {devices/res.sym} 220 -820 0 0 {name=rin value=1k m=1}
C {devices/res.sym} 340 -820 0 0 {name=rqp value=1k m=1}
C {devices/res.sym} 460 -820 0 0 {name=rqn value=1k m=1}
C {lab_pin.sym} 100 -880 0 0 {name=p11 sig_type=std_logic lab=ip}
C {lab_pin.sym} 220 -880 0 0 {name=p12 sig_type=std_logic lab=in}
C {lab_pin.sym} 340 -880 0 0 {name=p13 sig_type=std_logic lab=qp}
C {lab_pin.sym} 460 -880 0 0 {name=p14 sig_type=std_logic lab=qn}
C {lab_pin.sym} 100 -730 0 0 {name=p15 sig_type=std_logic lab=sip}
C {lab_pin.sym} 220 -730 0 0 {name=p16 sig_type=std_logic lab=sin}
C {lab_pin.sym} 340 -730 0 0 {name=p17 sig_type=std_logic lab=sqp}
C {lab_pin.sym} 460 -730 0 0 {name=p18 sig_type=std_logic lab=sqn}
C {devices/vsource.sym} 100 -700 0 0 {name=vip value="dc \{vcm\} ac \{amp\} 0 sin(\{vcm\} \{amp\} \{fsig\} 0 0 90)" savecurrent=false}
C {devices/vsource.sym} 220 -700 0 0 {name=vin value="dc \{vcm\} ac \{amp\} 180 sin(\{vcm\} \{amp\} \{fsig\} 0 0 270)" savecurrent=false}
C {devices/vsource.sym} 340 -700 0 0 {name=vqp value="dc \{vcm\} ac \{amp\} \{-90+180*img+180*side\} sin(\{vcm\} \{amp\} \{fsig\} 0 0 \{180*img+180*side\})" savecurrent=false}
C {devices/vsource.sym} 460 -700 0 0 {name=vqn value="dc \{vcm\} ac \{amp\} \{90+180*img+180*side\} sin(\{vcm\} \{amp\} \{fsig\} 0 0 \{180+180*img+180*side\})" savecurrent=false}
C {devices/gnd.sym} 100 -650 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 220 -650 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 340 -650 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} 460 -650 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} 100 -400 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/vsource.sym} 220 -400 0 0 {name=ven value=\{vdd\} savecurrent=false}
C {devices/vsource.sym} 340 -400 0 0 {name=vrb value=\{rb*vdd\} savecurrent=false}
C {devices/vsource.sym} 460 -400 0 0 {name=vside value=\{side*vdd\} savecurrent=false}
C {lab_pin.sym} 100 -460 0 0 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -460 0 0 {name=p20 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 -460 0 0 {name=p21 sig_type=std_logic lab=range_b}
C {lab_pin.sym} 460 -460 0 0 {name=p22 sig_type=std_logic lab=side}
C {devices/gnd.sym} 100 -350 0 0 {name=l6 lab=GND}
C {devices/gnd.sym} 220 -350 0 0 {name=l7 lab=GND}
C {devices/gnd.sym} 340 -350 0 0 {name=l8 lab=GND}
C {devices/gnd.sym} 460 -350 0 0 {name=l9 lab=GND}
C {devices/res.sym} 1100 -800 0 0 {name=rload value=20k m=1}
C {devices/capa.sym} 1220 -800 0 0 {name=cloadp value=2p m=1}
C {devices/capa.sym} 1340 -800 0 0 {name=cloadn value=2p m=1}
C {lab_pin.sym} 1100 -860 0 0 {name=p23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 -740 0 0 {name=p24 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 -860 0 0 {name=p25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 -860 0 0 {name=p26 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 1220 -750 0 0 {name=l10 lab=GND}
C {devices/gnd.sym} 1340 -750 0 0 {name=l11 lab=GND}
C {devices/code_shown.sym} 60 -240 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
"}
C {devices/code_shown.sym} 620 -240 0 0 {name=CELLS only_toplevel=true
format="tcleval( @value )"
value=".include [file normalize [xschem get current_dirname]/../cells/ormira_bias.spice]
.include [file normalize [xschem get current_dirname]/../cells/ormira_side.spice]
.include [file normalize [xschem get current_dirname]/../cells/ormira_follower.spice]
.include [file normalize [xschem get current_dirname]/../cells/ormira_ppf.spice]
.include [file normalize [xschem get current_dirname]/../cells/ormira_summer.spice]
.include [file normalize [xschem get current_dirname]/../cells/ormira.spice]
"}
C {devices/code_shown.sym} 1500 -980 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=1.2 rb=0 side=0 img=0
.param amp=0.05 vcm=0.75 fsig=2e6
.option seed=1 reltol=1e-4 method=gear
.temp 27

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(ip) v(in) v(xdut.ready) v(xdut.pd) v(xdut.xsum.rst)
let ok = 1

* OPERATING POINT
op
let supply = v(vdd)
let ready = v(xdut.ready)
let pd = v(xdut.pd)
let rst = v(xdut.xsum.rst)
let cm = (v(outp) + v(outn)) / 2
if ready < 0.9 * supply
  let ok = 0
end
if pd > 0.1 * supply
  let ok = 0
end
if rst > 0.1 * supply
  let ok = 0
end
if abs(cm - 0.375 * supply) > 0.1
  let ok = 0
end
echo output common mode $&cm V ready $&ready V pd $&pd V rst $&rst V
destroy all

* WANTED AND IMAGE SEQUENCE, RANGE A
* 81 points put 2 MHz at index 40.
ac lin 81 1.6e6 2.4e6
let wanted = mag(v(outp) - v(outn))
let wanted_in = mag(v(ip) - v(in))
set wanted_plot = $curplot
alterparam img = 1
reset
ac lin 81 1.6e6 2.4e6
let irr = 20 * log10(\{$wanted_plot\}.wanted / mag(v(outp) - v(outn)))
let gain = 20 * log10(\{$wanted_plot\}.wanted / \{$wanted_plot\}.wanted_in)
let f = real(frequency)
let frequency_mhz = f[40] / 1e6
let irr_2mhz_db = irr[40]
let gain_2mhz_db = gain[40]
let irr_band_db = vecmin(irr)
if ok > 0.5
  echo frequency_mhz = $&frequency_mhz
  echo irr_2mhz_db = $&irr_2mhz_db
  echo irr_band_db = $&irr_band_db
  echo gain_2mhz_db = $&gain_2mhz_db
else
  echo no figure: the block is in reset, in power-down or off its common mode
end
.endc
"}
