# Gain at f0 below 0 dB on the extracted core

The extracted core read -0.381 dB at tt, -0.479 dB at ss_cold and -0.435 dB at ff_hot (ac bench, `signoff sim signoff/okestag.toml ac`, build/slice/ac_tt0 at tt and runs of the same tree at the other two corners). Each section peaked well below gm1/gm2 = 1.5 (3.52 dB), at 2.94 dB in A and 2.33 dB in B, and the cascade came near 0 dB only because the two sections sat closer together than the design (fb/fa = 1.71 against 1.79).

## Cause

An AC run of one slice at tt put 0.217 pF between A and B. The nmos quad units (2/15 um) carried most of it: their gate-source capacitance is about 60 fF a unit in weak inversion, and SN follows (4 vA + 15 vB)/19 just as SP does, so it floats between the inputs like the pmos gate capacitance. With the unit at 0.5/15 um the slice reads 0.103 pF. The extracted IN to LA and ZA to LB couplings (about 130 fF) add to the floating capacitance of FCS1, and each section also loses a few percent of its peak to the damping at Z.

Shrinking the nmos units alone made the gain worse (-1.75 dB, build/slice/mc_tt3), because the nmos gate capacitance to VSS had also pulled section B down towards section A. With the sections at their proper spacing the whole loss shows.

## Fix

The nmos quad unit is 0.5/15 um, and both sections run at Q of about 1.51 instead of 1.84 with the design's spacing, which brings the cascade back to 0 dB at f0 and keeps the bandwidth near 0.8 f0. A lower Q also lowers Cf/C1T, which scales with w0 Q / gm. The capacitors of scripts/core_table.tcl were set from the measured section poles and Q in two steps.

| corner | gain at f0 | f0 | bandwidth | section A | section B |
|---|---|---|---|---|---|
| tt | +0.122 dB | 987 Hz | 795 Hz | 736 Hz, Q 1.51 | 1337 Hz, Q 1.51 |
| ss_cold | +0.116 dB | 846 Hz | 688 Hz | 629 Hz, Q 1.52 | 1148 Hz, Q 1.52 |
| ff_hot | -0.049 dB | 1165 Hz | 928 Hz | 872 Hz, Q 1.49 | 1575 Hz, Q 1.49 |

Figures are from the ac bench on the extracted core, build/slice/ac_tt11, ac_ss_cold11 and ac_ff_hot11. Note that f0 now spreads 1.376 from ss_cold to ff_hot against 1.337 before, because less of each node's capacitance is nmos gate, which does not follow the MIM corner.

## What did not work

Four tail units with quads twice as wide (build/slice/ac_tt1) doubled gm against the same Cf/gm, but FCS1 sinks its follower signal current into VCM, and the VCM ripple rose to 3.44 % against its 2 % row. The gain fell to -0.89 dB at tt, partly from that ripple. The slice current stays at two units.

The sections have since returned to Q 1.84 with the follower cascodes and the slice counts of doc/notes/butterworth-sections.md, and the drawn core no longer couples the section inputs into the low-pass nodes by wire.
