v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {L = 1 keeps the off leakage at ff 70 C far below the
damping conductance of the node it holds} 120 -120 0 0 0.3 0.3 {}
T {minimum width, so that the gate and junction load on the node stays small} 120 100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=VCM}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=CLAMP}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=CLAMPB}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l2 lab=VCM}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 60 0 0 {name=l4 lab=CLAMP}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=VCM}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l6 lab=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 lab=CLAMPB}
