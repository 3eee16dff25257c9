# Spread of the gain at f0

The 30-sample mismatch run at tt gave the gain at f0 a sigma of 0.265 dB against the 0.25 dB row, with the nmos quad unit at 2/15 um. Slice gm alone spreads only 0.9 % (40 fixed-seed samples of one slice with ideal bias lines), which would give about 0.1 dB.

## Cause

The mismatch decks of that run were rerun outside signoff with the mismatch of one device family at a time (16 samples each):

| mismatch in | peak A sigma | peak B sigma | gain at f0 sigma |
|---|---|---|---|
| pfet_01v8_lvt (pmos quads) | 0.091 dB | 0.094 dB | 0.167 dB |
| nfet_01v8_lvt (nmos quads) | 0.040 dB | 0.033 dB | 0.055 dB |
| pfet_01v8 and nfet_01v8 (tails, bias tree, buffer) | 0.143 dB | 0.154 dB | 0.222 dB |

In the last group the DC input of FCS1 (IN - LA and ZA - LB) moves by 2.2 mV sigma, the two sections together (correlation 0.93), and each section peak follows it with a correlation of 0.98. Any imbalance between the pmos and nmos unit currents must leave through Z, since LA takes no DC, so FCS1 settles at an input offset of about 1.5 (Ip - In) / gm of a slice. Because nN is lower than nP the slice gm has a slope of about 0.75 % a millivolt there. Most of the imbalance comes from the ratio of the bias tree's PB and NB lines, which every slice shares. The slices' own tails give about 0.8 mV of the 2.2 mV.

## Fix

The nmos quad unit went from 2/15 to 0.5/15 um. Its slope factor rises from 1.24 to 1.34 in the slice fit, which flattens gm against the offset and outweighs the nmos quads' own larger spread. With the same bias tree the gain sigma at tt was 0.220 dB with 1/15 um units (build/slice/mc_tt2) and 0.207 dB with 0.5/15 um units and the final capacitors (build/slice/mc_tt6). With the bias tree as it now stands it reads:

| corner | gain at f0 sigma | f0 over 30 samples |
|---|---|---|
| tt | 0.224 dB | 974 to 1003 Hz |
| ss_cold | 0.242 dB | 834 to 861 Hz |
| ff_hot | 0.200 dB | 1151 to 1182 Hz |

Figures are from the 30-sample runs build/slice/mc_tt11, mc_ss_cold11 and mc_ff_hot11, extracted core. An nmos unit of 0.42/20 um, with its higher nN, gave 0.241 dB at ss_cold and 0.200 dB at ff_hot against 0.223 and 0.185 dB for 0.5/15 um on the same bias tree (mc_ss_cold10, mc_ff_hot10 against the runs of build/slice/mc_corners6.log).

The pmos quads cannot grow, because their current density is held by the quad VDS at ff_hot and the source headroom at ss_cold and their gate area is floating capacitance. More tail units fail the VCM ripple row. The remaining spread is set mostly by the PB to NB unit current ratio of the bias tree, so the gain sigma follows that tree's own matching.
