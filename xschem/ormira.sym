v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@ip @@in @@qp @@qn @@outp @@outn @@en @@range_b @@side @@vdd @@vss ormira"
template="name=x1"
comm="The subcircuit comes from cells/ormira.spice, so the symbol has no schematic of its own."}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ip dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=qp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=qn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=outn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=range_b dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=side dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
T {ip} -115 -86 0 0 0.2 0.2 {}
T {in} -115 -66 0 0 0.2 0.2 {}
T {qp} -115 -46 0 0 0.2 0.2 {}
T {qn} -115 -26 0 0 0.2 0.2 {}
T {en} -115 34 0 0 0.2 0.2 {}
T {range_b} -115 54 0 0 0.2 0.2 {}
T {side} -115 74 0 0 0.2 0.2 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
T {outn} 115 -6 0 1 0.2 0.2 {}
T {vdd} -10 -115 0 0 0.2 0.2 {}
T {vss} -10 103 0 0 0.2 0.2 {}
