v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror load, W 2 L 16
long devices sit in moderate inversion, so the load adds
little thermal and flicker noise and the mirror pole
stays near three times the unity-gain frequency} 360 -420 0 0 0.25 0.25 {}
T {input pair, W 8 L 6
48 um2 each for flicker noise, about 75 fF at INP
in unity gain since source and INN follow the input} 360 -200 0 0 0.25 0.25 {}
T {power-down switch, W 2 L 1
under 1 mV of drop when on, off with PDB low} 200 -30 0 0 0.25 0.25 {}
T {tail, W 20 L 3, 60 um2 of gate on NB
33 times the unit's W/L because L 3 carries less current
per W/L than the L 10 unit, so the tail mirrors about
27 unit currents (67 nA at tt)} 200 120 0 0 0.25 0.25 {}
T {output clamp, W 1 L 0.5
takes the 2 pF load from 0.3 V off VCM to within 1 mV
in 2.5 us at ss, 1.62 V, 0 C} 700 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -420 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -380 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -260 -340 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -300 -300 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -300 -260 0 0 {name=p5 lab=NC}
C {devices/ipin.sym} -300 -220 0 0 {name=p6 lab=PDB}
C {devices/ipin.sym} -300 -180 0 0 {name=p7 lab=CLAMP}
C {devices/ipin.sym} -300 -140 0 0 {name=p8 lab=CLAMPB}
C {devices/iopin.sym} -300 -100 0 0 {name=p9 lab=VCM}
C {devices/iopin.sym} -300 -60 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=M1 L=16 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=mirror}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -360 0 0 {name=M2 L=16 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M3 L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l9 lab=mirror}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l11 lab=common}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=M4 L=6 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l15 lab=common}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l17 lab=common}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l18 lab=PDB}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 110 0 0 {name=M6 L=3 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 80 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 80 110 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 120 140 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 110 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l26 lab=CLAMP}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l30 lab=CLAMPB}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l32 lab=VDD}
