v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=inout}
L 7 -100 0 -80 0 {}
T {A} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=inout}
L 7 -100 20 -80 20 {}
T {B} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUT dir=inout}
L 7 -100 40 -80 40 {}
T {OUT} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTBN dir=inout}
L 7 -100 60 -80 60 {}
T {OUTBN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTBP dir=inout}
L 7 -100 80 -80 80 {}
T {OUTBP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=NB dir=inout}
L 7 -100 100 -80 100 {}
T {NB} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=NC dir=inout}
L 7 -100 120 -80 120 {}
T {NC} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PB dir=inout}
L 7 -100 140 -80 140 {}
T {PB} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PC dir=inout}
L 7 -100 160 -80 160 {}
T {PC} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VDD dir=inout}
L 7 -100 180 -80 180 {}
T {VDD} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VSS dir=inout}
L 7 -100 200 -80 200 {}
T {VSS} -75 194 0 0 0.2 0.2 {}
T {@symname} -40 245 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
