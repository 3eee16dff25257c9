# Bias lines parted from disturbed diodes in the drawn tree

When bias-ready rises, CLAMP falls and CLAMPB opens the bypass of each pseudo-resistor, so NB and PB keep the level their diode lines NBD and PBD had at that moment. Any offset between a filtered line and its diode then stays for tens of milliseconds, because the pseudo-resistor's corner is a few Hz. With the drawn tree extracted in the macro benches, bias_polarity read 1.011, 1.010 and 1.016 at tt, ss_cold and ff_hot, against 1.001, 0.995 and 1.007 with the schematic tree. The tone bench at ff_hot read the gain at f0 0.33 dB below the AC bench.

## Cause

Copies of the bias bench deck with the internal nodes saved show that NB is parted from a disturbed NBD in the drawn tree. In the schematic NB is within 0.1 mV of NBD when CLAMP crosses half supply, and in the extracted tree it is 1.0 to 1.5 mV above it. The CLAMP wire ran beside an NBD track (15.5 fF), and CLAMPB beside another (4.6 fF), so the falling CLAMP edge pulled NBD down by 0.8 to 1.5 mV. NB sat behind the weak bypass at that instant (its gate at VSS and its source at NBD, about 0.35 V), did not follow, and was parted there when CLAMPB rose 0.3 us later. Runs of the extracted copies with these couplings (CLAMP and CLAMPB to NB, PB, NBD, PBD and the pseudo-resistor midpoints) removed gave unit ratios of 1.006 at tt and 1.008 at ff_hot, against 1.012 and 1.016 with them. At ss_cold the ratio stayed at 1.010.

The diode lines were also coupled to the lines that are still settling at release. PBD had 127 fF to NR, 118 fF to PM and 65 fF to PC, and NBD had 90 fF to NC and 36 fF to PC. NR is still 0.3 to 0.9 mV from its final level at release (see "PB was still slewing when the bypass opened", Open points), and NC and PC settle with it. Through these couplings the diodes' levels at release followed the floor plan, which is why bias_polarity changed with every version of it (see "Drawn bias tree", Checks). With every coupling from NBD and PBD to nets other than the supplies removed from the extracted copies, the unit ratios came to 0.9992, 0.9998 and 1.0026 at tt, ss_cold and ff_hot.

A third part remains at ff_hot. The drawn tree wakes faster than the schematic, because the IN boost ends later (BOOSTB rises 27 us after PD falls against 21 us) and NR peaks 125 mV above its final level (93 mV in the schematic). NB then arrives before the PB boost ends, the boost runs at full strength, and PBD undershoots by 50 mV (6.5 mV in the schematic). Release comes 45 us earlier than in the schematic, and PBD is still 3 mV below its final level. The same holds with the couplings removed.

Line errors are the filtered line minus its diode line, at release (CLAMP at half supply) and 2.9 ms after PD falls, with no mismatch and mid trim code. The ratio is bias_polarity from the bench itself.

| corner | tree | release (ms) | PB error at release (mV) | NB error at release (mV) | PB error at 2.9 ms (mV) | NB error at 2.9 ms (mV) | bias_polarity |
|---|---|---|---|---|---|---|---|
| tt | schematic | 0.650 | -0.03 | -0.07 | -0.30 | +0.14 | 1.0015 |
| tt | extracted | 0.641 | +0.07 | +1.19 | -0.30 | -0.28 | 1.0107 |
| ss_cold | schematic | 0.836 | +0.27 | -0.10 | +0.33 | -0.05 | 0.9951 |
| ss_cold | extracted | 0.866 | +0.16 | +1.50 | -0.06 | -0.31 | 1.0100 |
| ff_hot | schematic | 0.477 | 0.00 | -0.08 | -1.41 | +0.83 | 1.0073 |
| ff_hot | extracted | 0.432 | +0.05 | +0.97 | -2.84 | +1.37 | 1.0160 |

The diode lines against their final levels 5 us before release, and the wake:

| corner | tree | PBD (mV) | NBD (mV) | NR (mV) | BOOSTB rises (ms) | NR peak (mV) | PB boost ends (ms) | PBD undershoot (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | -0.23 | +0.14 | +0.04 | 0.035 | 74 | 0.469 | 0.3 |
| tt | extracted | -0.10 | -0.12 | -0.07 | 0.043 | 99 | 0.414 | 38 |
| ss_cold | schematic | +0.43 | -0.03 | -0.02 | 0.064 | 54 | 0.666 | none |
| ss_cold | extracted | +0.17 | -0.34 | -0.21 | 0.076 | 74 | 0.644 | 26 |
| ff_hot | schematic | -1.37 | +0.86 | +0.39 | 0.021 | 93 | 0.298 | 6.5 |
| ff_hot | extracted | -2.82 | +1.74 | +0.85 | 0.027 | 125 | 0.224 | 50 |

In both trees PBD moves up by about 8 mV and NBD down by 2 to 4 mV within 20 us after release, as the landing units leave PBD, and both recover within about 100 us. This kick is alike in the two trees and does not set the difference between them.

## Fix

NBD and PBD are routed as quiet nets, like RN, RP, the detectors and the outputs, so that every track of theirs lies between VSS shield tracks and their spine columns sit next to the rows. Their couplings to other signals fall from 261 to 89 fF (NBD) and from 447 to 81 fF (PBD), and their capacitance to VSS rises by about 210 and 330 fF, which is small beside the gates they carry. No device changes, and the schematic is unchanged.

| coupling | before (fF) | after (fF) |
|---|---|---|
| CLAMP to NBD | 15.5 | 0.4 |
| CLAMPB to NBD | 4.6 | 0.8 |
| CLAMP to PBD | 3.1 | 0.7 |
| NR to PBD | 126.6 | 1.6 |
| PM to PBD | 118.4 | 1.4 |
| PC to PBD | 65.2 | 6.4 |
| NC to NBD | 89.6 | 19.9 |
| PC to NBD | 36.3 | 8.2 |

The extra shield tracks make the block 24.75 um taller, 317.7 x 424.01 um (1.347e5 um2), and the macro 1061.0 x 426.4 um. `signoff run signoff/okestag_bias.toml` passes, with its ip_ratio row at 0.9988 to 0.9998 as before, and Magic's antenna check reports no violation.

Bias bench with the drawn tree extracted, before and after:

| row | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| bias_polarity | 1.0107 | 1.0012 | 1.0100 | 1.0011 | 1.0160 | 1.0041 |
| bias_ready (ms) | 0.641 | 0.647 | 0.866 | 0.875 | 0.432 | 0.432 |
| bias_lag (ms) | 0.0357 | 0.0335 | 0.0072 | 0.0015 | 0.0233 | 0.0220 |
| trim_low | 0.7784 | 0.7784 | 0.7783 | 0.7783 | 0.7803 | 0.7803 |
| trim_high | 1.1661 | 1.1661 | 1.1661 | 1.1661 | 1.1648 | 1.1648 |
| PB error at 2.9 ms (mV) | -0.30 | -0.53 | -0.06 | -0.45 | -2.84 | -3.03 |
| NB error at 2.9 ms (mV) | -0.28 | +0.36 | -0.31 | +0.21 | +1.37 | +2.13 |
| unit sink (nA) | 2.461 | 2.498 | 2.197 | 2.229 | 2.970 | 3.020 |

At the crossings of scripts/crossings.toml, on the drawn tree:

| row | ss_hot before | ss_hot after | ff_cold_low before | ff_cold_low after |
|---|---|---|---|---|
| bias_polarity | 1.0099 | 1.0020 | 1.0197 | 1.0021 |
| bias_ready (ms) | 0.597 | 0.597 | 0.800 | 0.798 |
| bias_lag (ms) | 0.0065 | 0.0016 | 0.0505 | 0.0484 |

trim_low and trim_high do not change. Before the change bias_lag missed its 0.05 ms limit at ff_cold_low.

The bench prints lag_ms in ms, and at ss_cold the two polarities now arrive 1.5 us apart, so the bias bench lists lag_ms under as_printed.

The tone bench at ff_hot reads gain_db -0.337 dB against -0.239 dB from the AC bench, 0.10 dB below it. Before the change it read -0.565 dB, 0.33 dB below the AC bench, whose figure did not change. thd_pct reads 1.75 % (1.68 % before).

## Open points

- At ff_hot both lines are still parted from diodes that have not settled, PB 3.0 mV low and NB 2.1 mV high. The two errors raise both unit currents, so bias_polarity is close to 1, but the unit sink is 3.020 nA at 2.9 ms against 2.936 nA with the schematic tree. The cause is the faster wake of the drawn tree and the late end of the IN boost, and fixing it needs either a later release at ff_hot alone or a shorter NR overshoot. The first costs bias_ready at ss_cold, which has 25 us left to its 0.9 ms budget. The second slowed the wake at ss_cold when it was tried on the schematic (see "PB was still slewing when the bypass opened", Open points).
- bias_ready at ss_cold is 0.875 ms, 9 us later than before, probably because of the added capacitance on NBD and PBD. It leaves 25 us to the 0.9 ms budget.
- The bypass still opens 0.3 us after CLAMP falls, while the landing units leave PBD. Opening it after the diodes have settled from that kick would remove the last dependence on the switching edges, but it needs a delay the tree does not have.
- bias_lag at ff_cold_low reads 0.0484 ms against its 0.05 ms limit (0.0357 ms with the schematic tree, from the same command with `--schematic`).
- After the change the tone bench reads the gain at f0 0.105 dB below the AC bench at tt (-0.300 against -0.196 dB) and 0.176 dB below it at ss_cold (-0.447 against -0.271 dB). These differences have not been traced.
- The landing units tie PBD half to NB until release, so a slip in trim set A shows on bias_polarity at 2.9 ms at about half its final size. With set A typed with 13 fixed units (the planted fault trim_set_a_13), the clean clone's sign-off run read bias_polarity 0.975, 0.976 and 0.973 at tt, ss_cold and ff_hot, about 2.7 % under the design's figures against the 5.6 % that 17/18 gives in an operating point. The fault is caught, with 0.4 to 0.7 % in hand below the 0.98 limit.
- The tree has not been run with mismatch since the change. The macro's own sign-off passed with the taller block on the clean clone (gain at f0 after PD release -0.18, -0.25 and -0.27 dB at tt, ss_cold and ff_hot).

## Runs

Bias bench, at each corner, extracted and with `--schematic`:

    signoff sim signoff/okestag.toml bias --corner ff_hot -j 2 --out build/work_settle/bias_ff
    signoff sim signoff/okestag.toml bias --corner ff_hot --schematic -j 2 --out build/work_settle/bias_ff_sch

After the change, and the tone and AC benches at ff_hot before and after:

    signoff sim signoff/okestag.toml bias --corner ff_hot -j 2 --out build/work_settle/shield_ff
    signoff sim signoff/okestag.toml tone --corner ff_hot -j 2 --out build/work_settle/tone_ff
    signoff sim signoff/okestag.toml ac --corner ff_hot --samples 0 -j 2 --out build/work_settle/ac_ff0
    signoff sim scripts/crossings.toml bias --corner ff_cold_low --samples 0 -j 1 --out build/work_settle/x_ff_cold_low

The figures before the change come from the same commands on the floor plan of the previous commit. The line errors come from copies of each run's deck (spec/bias/CORNER/run.sp with its cells.spice) that save xbias.pbd, xbias.nbd and xbias.nr and measure them at the CLAMP crossing and at 3.1 ms. The unit ratio of such a copy differs from the bench's by up to 0.003.
