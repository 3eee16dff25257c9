# Bias tree first cuts

- Cascode lines fed at the same C/I as the mirror lines came up late after PD fell, and the unit sinks overshot by 8 % at ss_cold. The NC and PC feeders now carry about twice the unit current.
- A single W = 4 um feeder in place of two W = 2 um units gave less current and left the unit mirrors 0.129 V of VDS at ff 1.62 V 0 C. The NC feeder is two unit instances again.
- The bias-ready inverter on a single 0.42/10 um pair drew about 75 nA of crossbar current while its slow ramp crossed the threshold. Four 0.42/10 um devices in series bring it to 20 to 60 nA for about 0.1 ms.
- A bench PTAT mirror of W = 20, L = 10 um delivered 1.7 % more than its input through the VDS difference. The benches use W = 2 or 4, L = 20 um pairs.
