# PB was still slewing when the bypass opened

With the core at 18 slices, each mirror gate line carries 36 cascoded tail units and one uncascoded unit of the follower cascode replica. PB and PBD are joined while CLAMPB is low and fall together from VDD after PD falls, pulled only by trim set A (10 nA) against about 9 pF. At ss_cold this is about 1.15 V/ms, so PB reached its final level only after the bypass had opened. PBD then settled to 0.6647 V on its own, and PB stayed 4.7 mV above it behind the pseudo-resistor, whose corner is a few Hz. The unit sources ran 7 to 8 % below the unit sinks on the bias bench, the slices' inputs sat up to 14 mV off centre, and the tone bench read the gain at f0 about 1 dB above the AC figure (+1.19 dB against +0.24 dB at ss_cold). NB has its 30 nA feeder and settled in time.

The bias bench loaded the tree with 20 units a polarity and did not show it. It now carries 36 cascoded unit sinks and sources and the two replica units, as the macro does. With that load and the old tree, bias_polarity, bias_lag and, at ss_cold, bias_ready failed.

## Fix

A wake boost on PBD speeds the PB line up once NB comes up. A 10/1 nfet on NBD sinks current from PBD through a 0.42/1 switch while PBBOOST = NOR(PBDET, PDX) is high. Because its gate is NBD, the boost grows as NB rises, so PB lands shortly after NB at every corner and bias_lag stays small. PBDET is reset in power-down and rises when a 5/20 pfet on PBD outruns a reference unit on NR (5/20, about 0.56 nA), which is near the end of the PB swing. In the first version the reference unit sat behind a switch driven by PBBOOST, so the comparator latched once PBDET rose. The next section gives the detector and landing that replaced it.

A larger PB diode with its own feeder, as was done for NB, was not used. It would need about 20 nA more from VDD, roughly 36 nW at tt.

## Boost end and landing

The detector's reference is split into two 2.5/20 units on NR. One is always connected and the other is switched off by PBBOOST, so the comparator trips at about 0.56 nA and releases at 0.28 nA. Nothing latches. At NR's rise PBDET is still coupled up to about 0.6 V, but the fixed half of the reference pulls it back, and the glitch can only pause the boost. PBBOOST now dips no lower than 0.96 V at ss_cold (0.37 V with the latch). The fixed half draws 0.28 nA in operation, which adds 0.5 nW at tt.

The comparator's delay sets where the boost ends, so PB still lands up to 9 mV from its final level. The last millivolts then settle with the PB diode's own time constant, about 90 us with 10 nA into the joined PB and PBD lines. While CLAMP is high, four more PB diode units and four NB unit sinks, each cascoded like the units of the core, are connected to PBD through two 0.42/1 switches. Their currents cancel at the final level, and the diode's transconductance doubles until the bypass opens. Uncascoded units were tried first and moved PB 2 to 3 mV below its diode at every corner, because their currents differ by several percent at the pair's drain voltages.

The ramp capacitors are 8/5 um pfets in accumulation (8/7.5 before). This shortens bias-ready by 0.05 to 0.07 ms at every corner and leaves 0.12 to 0.18 ms between the later line's 90 % point and the release.

## Results

Schematic, no mismatch, mid trim code. PB error is PB minus PBD 2.9 ms after PD falls (bias bench, probed from a copy of its deck with the internal nodes saved). In the "old load" column the bench has 20 units a polarity on the old tree. In "new load" it has the macro's load on the old tree. "Latched" is the first boost with a latching detector, and "after" is the tree in the schematic.

| figure | corner | old load | new load | latched | after |
|---|---|---|---|---|---|
| bias_polarity | tt | 0.9980 | 0.9282 | 0.9999 | 1.0010 |
| bias_polarity | ss_cold | 0.9988 | 0.9198 | 0.9920 | 0.9948 |
| bias_polarity | ff_hot | 0.9964 | 0.9335 | 1.0014 | 1.0056 |
| bias_ready (ms) | tt | 0.655 | 0.811 | 0.714 | 0.652 |
| bias_ready (ms) | ss_cold | 0.825 | 1.048 | 0.898 | 0.839 |
| bias_ready (ms) | ff_hot | 0.494 | 0.575 | 0.542 | 0.476 |
| bias_lag (ms) | tt | 0.0196 | 0.302 | 0.0121 | 0.0155 |
| bias_lag (ms) | ss_cold | 0.0045 | 0.306 | 0.0036 | 0.0071 |
| bias_lag (ms) | ff_hot | 0.0026 | 0.241 | 0.0125 | 0.0168 |
| trim_low | tt, ss_cold, ff_hot | 0.7784, 0.7783, 0.7803 | same | same | same |
| trim_high | tt, ss_cold, ff_hot | 1.1661, 1.1661, 1.1648 | same | same | same |
| PB error (mV) | tt | | +4.36 | +0.005 | -0.32 |
| PB error (mV) | ss_cold | | +4.71 | +0.49 | +0.33 |
| PB error (mV) | ff_hot | | +3.76 | -0.66 | -1.47 |
| NB error (mV) | tt, ss_cold, ff_hot | | 0.00, -0.11, +0.25 | +0.02, -0.06, +0.39 | +0.14, -0.05, +0.83 |

The bias bench at the crossings of scripts/crossings.toml, latched and after:

| corner | bias_ready (ms) | bias_polarity | bias_lag (ms) | PB error (mV) |
|---|---|---|---|---|
| ss_hot | 0.642, 0.597 | 0.9915, 0.9963 | 0.0080, 0.0029 | +0.22, +0.02 |
| ff_cold_low | 0.844, 0.783 | 0.9963, 1.0010 | 0.0298, 0.0364 | +0.39, -0.13 |
| ss_cold_mim_low | 0.898, 0.839 | 0.9920, 0.9948 | 0.0036, 0.0071 | +0.49, +0.33 |
| ff_hot_mim_high | 0.542, 0.476 | 1.0014, 1.0056 | 0.0125, 0.0168 | -0.66, -1.47 |

The bias tree holds no MIM, so the two MIM crossings repeat ss_cold and ff_hot. trim_low and trim_high are unchanged at the crossings.

The 30-sample mismatch run of the bias bench at ss_cold gave bias_polarity 0.9747 to 1.0066 (sigma 0.0068), bias_ready 0.831 to 0.855 ms, bias_lag at most 0.035 ms and ready_fraction at least 0.992. bias_ready exceeds 0.85 ms in some samples, by at most 5 us. The run was not repeated on the latched tree. Copies of the sample decks with internal nodes saved did not reproduce the samples' unit currents, so no PB error is given under mismatch.

Tone and AC benches on the schematic, with the changed tree:

| corner | tone gain_db | ac gain_f0_db | difference | wake_ms | thd_pct |
|---|---|---|---|---|---|
| tt | 0.225 | 0.277 | -0.052 | 1.95 | 1.62 |
| ss_cold | 0.211 | 0.233 | -0.022 | 2.28 | 1.72 |
| ff_hot | 0.125 | 0.195 | -0.070 | 1.64 | 1.53 |

With the latching boost the differences were -0.087, +0.030 and -0.107 dB, and before any boost the tone bench read +1.18, +1.19 and +1.00 dB against +0.28, +0.24 and +0.21 dB from the AC bench. Power at tt is 0.4026 uW (supply bench), and the bias tree's active supply current rose by 0.28 nA.

Commands, at each corner:

    signoff sim signoff/okestag.toml bias --corner ss_cold --samples 0 -j 3 --out build/work_bias/new_ss_cold
    signoff sim scripts/crossings.toml bias --corner ss_hot --samples 0 -j 3 --out build/work_bias/new_ss_hot
    signoff sim signoff/okestag.toml bias --corner ss_cold --samples 30 -j 3 --out build/work_bias/mc_new_ss_cold
    signoff sim signoff/okestag.toml tone --corner ss_cold --schematic --samples 0 -j 3 --out build/work_bias/tone_new_ss_cold
    signoff sim signoff/okestag.toml ac --corner ss_cold --schematic --samples 0 -j 3 --out build/work_bias/ac_new_ss_cold
    signoff sim signoff/okestag.toml supply --corner tt --schematic --samples 0 -j 3 --out build/work_bias/supply_new_tt

## Open points

- PB error at ff_hot is -1.47 mV, against a target of 0.5 mV, and NB is 0.83 mV high. Both follow NR, which the reference boost drives about 90 mV past its final level at ff_hot (54 mV at ss_cold). NR then settles with a time constant of about 95 us, and at release it is still 0.3 mV high, so every line is parted a little early. The PB boost does not set this. With the 8/7.5 ramp capacitors the error was -0.7 mV whatever the boost did. A wider or shorter detector on NR reduced the overshoot, but slowed the wake at ss_cold by 0.04 to 0.13 ms, because the overshoot also speeds the trim currents.
- At ss_cold bias_ready is set by NB's arrival, and the shorter ramps leave 0.13 ms between the later line and the release. A faster NB line would give back ramp time at ss_cold without shortening it at ff_hot.
- In the mismatch run at ss_cold the slowest sample released at 0.855 ms, 5 us past the 0.85 ms design target.
