v {xschem version=3.4.7 file_version=1.2
* spice_sym_def is set because no schematic stands behind this symbol. Without it the netlister
* writes an empty tahr_fda subcircuit next to the one in ip/tahr_fda.spice.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tahr_fda is defined in ip/tahr_fda.spice"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -140 -60 -100 -60 {}
L 4 -140 -20 -100 -20 {}
L 4 100 -60 140 -60 {}
L 4 100 -20 140 -20 {}
L 4 -140 60 -100 60 {}
L 4 -40 -160 -40 -120 {}
L 4 40 -160 40 -120 {}
L 4 -60 120 -60 160 {}
L 4 -20 120 -20 160 {}
L 4 40 120 40 160 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=gp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=gn dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=outp dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=outn dir=out}
B 5 -142.5 57.5 -137.5 62.5 {name=vref dir=in}
B 5 -42.5 -162.5 -37.5 -157.5 {name=ibias dir=in}
B 5 -62.5 157.5 -57.5 162.5 {name=gain4 dir=in}
B 5 -22.5 157.5 -17.5 162.5 {name=pd dir=in}
B 5 37.5 -162.5 42.5 -157.5 {name=vdd dir=inout}
B 5 37.5 157.5 42.5 162.5 {name=vss dir=inout}
T {gp} -95 -66 0 0 0.2 0.2 {}
T {gn} -95 -26 0 0 0.2 0.2 {}
T {outp} 95 -66 0 1 0.2 0.2 {}
T {outn} 95 -26 0 1 0.2 0.2 {}
T {vref} -95 54 0 0 0.2 0.2 {}
T {ibias} -34 -115 1 0 0.2 0.2 {}
T {vdd} 46 -115 1 0 0.2 0.2 {}
T {gain4} -54 115 1 1 0.2 0.2 {}
T {pd} -14 115 1 1 0.2 0.2 {}
T {vss} 46 115 1 1 0.2 0.2 {}
T {@symname} 0 20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 105 -145 0 0 0.2 0.2 {}
