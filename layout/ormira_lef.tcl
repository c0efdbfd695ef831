# Magic script: the macro's LEF abstract from its GDS (make lef). MACRO_GDS, MACRO_LEF and
# MACRO_BOX (the prBoundary in um, x0 y0 x1 y1) come from the Makefile.
gds readonly true
gds read $env(MACRO_GDS)
load ormira
select top cell

# PINS
port makeall
foreach name {ip in qp qn en range_b side} {
    port $name class input
    port $name use signal
}
foreach name {outp outn} {
    port $name class output
    port $name use signal
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

# SIZE
# Magic reads no prBoundary, so the abstract takes its size from the boundary given here.
lassign $env(MACRO_BOX) x0 y0 x1 y1
box ${x0}um ${y0}um ${x1}um ${y1}um
property FIXED_BBOX [box values]

lef write $env(MACRO_LEF) -hide
quit -noprompt
