# Butterworth sections at Q 1.84

The sections ran at Q 1.51 while FCS1's followers drained into VCM, because their signal current reached VCM through its 50 kOhm source and both sections lost peak gain to it. The measured losses at Q 1.51 (6.4 % in A, 11 % in B) were about twice what the floating capacitance alone explains.

## Follower cascodes

Each FCS1 slice now has its own follower drains. The nmos followers drain into an nfet_01v8_lvt 1/1 um cascode to VDD and the pmos followers into a pfet_01v8_lvt 1/1 um cascode to VSS. Both cascode gates come from diodes of the same device with their sources on VCM, fed by a unit source and a unit sink, so the follower drains sit at VCM as before (equal VDS for follower and output devices) while their signal current goes to the rails. The replica leaves no DC current in VCM, since its source and sink carry the same unit current.

With the cascodes the VCM ripple fell from 1.54 % to 0.02 % of the input at tt, and with the sections retuned to Q 1.83 and 1.85 their peaks read 3.20 and 3.89 dB against 3.52 and 4.44 dB for gm1/gm2 = 1.5 and 5/3 (schematic, `signoff sim signoff/okestag.toml ac --corner tt --schematic --samples 0`). The losses are now 3.6 and 6.1 %, about what the slices' own floating capacitance gives.

## Slice counts

At f0 each Butterworth section sits at 0.678 of its peak, so the peaks must multiply to 2.17. Section A keeps gm1/gm2 = 1.5 and section B takes 5/3, which brings the cascade to +0.2 dB at f0 on the schematic. 7/4 in section B put it at +0.48 dB.

The spread of the gain at f0 then decided the counts. Each figure below is the sigma of gain_f0_db over the 30 fixed-seed samples at ss_cold on the schematic (`signoff sim signoff/okestag.toml ac --corner ss_cold --schematic`), with the pmos quad units at 2 x 0.42/14 um.

| section A | section B | nmos quad unit | slices | gain sigma | mean gain |
|---|---|---|---|---|---|
| 3:2 | 5:3 | 0.5/15 um | 13 | 0.275 dB | +0.29 dB |
| 3:2 | 5:3 | 1/15 um | 13 | 0.285 dB | +0.77 dB |
| 3:2 | 7:4 | 1/15 um | 16 | 0.239 dB | +0.99 dB |
| 6:4 | 5:3 | 0.5/15 um | 18 | 0.225 dB | +0.18 dB |
| 6:4 | 7:4 | 1/15 um | 21 | 0.214 dB | +0.32 dB |

The first row missed the 0.25 dB row at ss_cold. A linear fit over its samples gives the gain as 0.72 dB per dB of either peak and -9.6 dB per unit of spacing, with 0.007 dB left over, so the spread is the slices' gm mismatch, through the peaks and through the spacing. The fcs bench over 30 samples at ss_cold puts one slice's gm at 1.5 % sigma, with kp (3.4 %) and kn (2.4 %) correlated most with it. Wider nmos quad units did not move the sigma beyond the sampling error of a 30-sample sigma (about 13 %). Doubling section A's slices did, because section A's peak and pole carry the most. Section A is therefore six FCS1 and four FCS2 slices, section B five and three.

The cost is power and area. The slices draw 90 nA against 50 nA before, and section A's capacitors double.
