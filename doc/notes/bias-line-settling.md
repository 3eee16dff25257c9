# PB was still slewing when the bypass opened

With the core at 18 slices, each mirror gate line carries 36 cascoded tail units and one uncascoded unit of the follower cascode replica. PB and PBD are joined while CLAMPB is low and fall together from VDD after PD falls, pulled only by trim set A (10 nA) against about 9 pF. At ss_cold this is about 1.15 V/ms, so PB reached its final level only after the bypass had opened. PBD then settled to 0.6647 V on its own, and PB stayed 4.7 mV above it behind the pseudo-resistor, whose corner is a few Hz. The unit sources ran 7 to 8 % below the unit sinks on the bias bench, the slices' inputs sat up to 14 mV off centre, and the tone bench read the gain at f0 about 1 dB above the AC figure (+1.19 dB against +0.24 dB at ss_cold). NB has its 30 nA feeder and settled in time.

The bias bench loaded the tree with 20 units a polarity and did not show it. It now carries 36 cascoded unit sinks and sources and the two replica units, as the macro does. With that load and the old tree, bias_polarity, bias_lag and, at ss_cold, bias_ready failed.

## Fix

A wake boost on PBD speeds the PB line up once NB comes up. A 10/1 nfet on NBD sinks current from PBD through a 0.42/1 switch while PBBOOST = NOR(PBDET, PDX) is high. Because its gate is NBD, the boost grows as NB rises, so PB lands shortly after NB at every corner and bias_lag stays small. PBDET is reset in power-down and rises when a 5/20 pfet on PBD outruns a reference unit on NR (5/20, about 0.56 nA), which is near the end of the PB swing. The reference unit sits behind a switch driven by PBBOOST, so once PBDET rises the comparator draws no current and PBDET stays high until the next power-down. In operation the boost adds no supply current.

A larger PB diode with its own feeder, as was done for NB, was not used. It would need about 20 nA more from VDD, roughly 36 nW at tt.

## Results

Schematic, no mismatch, mid trim code. PB error is PB minus PBD 2.9 ms after PD falls (bias bench, probed from a copy of its deck). In the "old load" column the bench has 20 units a polarity on the old tree. In "new load" it has the macro's load on the old tree, and in "after" the macro's load on the changed tree.

| figure | corner | old load | new load | after |
|---|---|---|---|---|
| bias_polarity | tt | 0.9980 | 0.9282 | 0.9999 |
| bias_polarity | ss_cold | 0.9988 | 0.9198 | 0.9920 |
| bias_polarity | ff_hot | 0.9964 | 0.9335 | 1.0014 |
| bias_ready (ms) | tt | 0.655 | 0.811 | 0.714 |
| bias_ready (ms) | ss_cold | 0.825 | 1.048 | 0.898 |
| bias_ready (ms) | ff_hot | 0.494 | 0.575 | 0.542 |
| bias_lag (ms) | tt | 0.0196 | 0.302 | 0.0121 |
| bias_lag (ms) | ss_cold | 0.0045 | 0.306 | 0.0036 |
| bias_lag (ms) | ff_hot | 0.0026 | 0.241 | 0.0125 |
| trim_low | tt, ss_cold, ff_hot | 0.7784, 0.7783, 0.7803 | same | same |
| trim_high | tt, ss_cold, ff_hot | 1.1661, 1.1661, 1.1648 | same | same |
| PB error (mV) | tt | | +4.36 | +0.005 |
| PB error (mV) | ss_cold | | +4.71 | +0.49 |
| PB error (mV) | ff_hot | | +3.76 | -0.66 |
| NB error (mV) | tt, ss_cold, ff_hot | | 0.00, -0.11, +0.25 | +0.02, -0.06, +0.39 |

Tone and AC benches on the schematic, with the changed tree:

| corner | tone gain_db | ac gain_f0_db | difference | wake_ms | thd_pct |
|---|---|---|---|---|---|
| tt | 0.193 | 0.280 | -0.087 | 1.95 | 1.60 |
| ss_cold | 0.266 | 0.236 | +0.030 | 2.28 | 1.72 |
| ff_hot | 0.094 | 0.201 | -0.107 | 1.64 | 1.49 |

Before the change the tone bench read +1.18, +1.19 and +1.00 dB at tt, ss_cold and ff_hot against +0.28, +0.24 and +0.21 dB from the AC bench. Power at tt stays at 0.402 uW.

Commands, at each corner:

    signoff sim signoff/okestag.toml bias --corner ss_cold --samples 0 -j 3 --out build/work_bias/b4_ss_cold
    signoff sim signoff/okestag.toml tone --corner ss_cold --schematic --samples 0 -j 3 --out build/work_bias/tone_ss_cold
    signoff sim signoff/okestag.toml ac --corner ss_cold --schematic --samples 0 -j 3 --out build/work_bias/ac_ss_cold
    signoff sim signoff/okestag.toml supply --corner tt --schematic --samples 0 -j 3 --out build/work_bias/supply_tt

## Open points

- At ff_hot the boost ends about 8 mV past the final level, and PB is still 0.66 mV below PBD when the bypass opens, against a target of 0.5 mV. At ss_cold PB is 0.49 mV high, which costs 0.8 % on bias_polarity.
- At ss_cold, when NR rises under the reference boost, PBDET is coupled up to about 0.6 V and PBBOOST dips to 0.37 V for a few microseconds before the reference unit pulls PBDET back down. Because the comparator latches, a larger disturbance would end the boost early. A smaller reference device (1/4 um) removed most of the coupling but conducts about twice the unit current, so the boost ended 50 mV early and PB kept a 3.3 mV error at ss_cold. That variant is not in the schematic.
- bias_ready at ss_cold is 0.898 ms, inside the 0.9 ms budget by 2 us. It is now set by the RN ramp, because NB itself arrives later under the larger load.
- The crossings and the mismatch runs have not been repeated with the new load.
