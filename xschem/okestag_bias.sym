v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBIAS dir=inout}
L 7 -120 40 -100 40 {}
T {IBIAS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PD dir=in}
L 7 -120 60 -100 60 {}
T {PD} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=TRIM2 dir=in}
L 7 -120 80 -100 80 {}
T {TRIM2} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM1 dir=in}
L 7 -120 100 -100 100 {}
T {TRIM1} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM0 dir=in}
L 7 -120 120 -100 120 {}
T {TRIM0} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=NB dir=out}
L 7 100 0 120 0 {}
T {NB} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=NC dir=out}
L 7 100 20 120 20 {}
T {NC} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=PB dir=out}
L 7 100 40 120 40 {}
T {PB} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=PC dir=out}
L 7 100 60 120 60 {}
T {PC} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=PDB dir=out}
L 7 100 80 120 80 {}
T {PDB} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=CLAMP dir=out}
L 7 100 100 120 100 {}
T {CLAMP} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=CLAMPB dir=out}
L 7 100 120 120 120 {}
T {CLAMPB} 95 114 0 1 0.2 0.2 {}
T {@symname} -50 145 0 0 0.25 0.25 {}
T {@name} -50 -40 0 0 0.25 0.25 {}
