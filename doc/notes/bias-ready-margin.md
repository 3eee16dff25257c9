# Bias-ready ran close to its limit at ss_cold

bias_ready read 0.906 ms at ss_cold against the specification's 1.0 ms, which left less than the 10 % of the limit that the budgets ask for (bias bench, schematic). It read 0.699 ms at tt and 0.505 ms at ff_hot.

The time after PD falls has two parts. First the PB and PM lines slew down from VDD at the trim set current onto the gates of their unit mirrors, and NB follows PM. The later polarity reaches 90 % of its unit current 0.57 ms after PD falls at ss_cold, 0.39 ms at tt and 0.23 ms at ff_hot. Then RN, ramped down from VDD by one unit sink, crosses its inverter threshold, which adds 0.34, 0.31 and 0.28 ms. RP is faster and sets the release at none of the corners. Most of the 0.40 ms spread therefore comes from the lines themselves, and the ready time should follow them. The ramp added to it. cap_mim_m3_1 is 11.5 % high at ss_cold, where the PTAT unit current is lowest (2.22 nA against 2.92 nA at ff_hot), so the ramp capacitance per unit current was 1.65 times that of ff_hot. Only the lower VDD at ss_cold, which shortens the RN swing, made up part of it.

Fix: the two 17 x 17 um MIM ramp capacitors are replaced by 8/7.5 um pfet gates in accumulation, with source, drain and n-well on VSS. Each gives 0.43 to 0.51 pF from 0.4 V up, and in the kit's models its capacitance at a given voltage stays within 3 % over the three corners. The ramp after the later line now takes 0.26 to 0.27 ms at every corner. bias_ready falls by 0.08 ms at ss_cold and 0.01 ms at ff_hot, so the spread narrows from 0.40 to 0.33 ms.

A first try with the usual MOS capacitors, an 8/8 pfet to VDD on RP and an 8/8 nfet to VSS on RN, gave 0.83 ms at ss_cold but moved bias_polarity from 0.998 to 1.009 at tt. The inverted pfet loses its channel as RP nears VDD - |Vtp|, so RP ran up to VDD 0.03 to 0.08 ms before bias-ready, and PB was parted from PBD 0.7 mV low at release. Runs of a copy of the bench deck at tt, with one ramp capacitor at a time made negligible, showed the same for either polarity. RP at VDD at release left the unit source 2.3 % high, and RN at VSS left the unit sink 1.0 % high, while the other polarity kept its current. Both ramps must therefore still be mid-swing when bias-ready rises. In accumulation the capacitance holds up to the rail, and RP and RN now come within 0.1 V of their rails 0.10 to 0.14 ms after bias-ready (0.14 to 0.19 ms with MIM).

## Results

Bias bench and tone bench, schematic bias tree, no mismatch. Line times are after PD falls. The margin is the time from the later line reaching 90 % to bias-ready.

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| bias_ready (ms) | 0.699 | 0.655 | 0.906 | 0.825 | 0.505 | 0.494 |
| NMOS units at 90 % (ms) | 0.366 | 0.366 | 0.565 | 0.565 | 0.223 | 0.223 |
| PMOS units at 90 % (ms) | 0.386 | 0.386 | 0.570 | 0.570 | 0.225 | 0.225 |
| margin (ms) | 0.314 | 0.269 | 0.336 | 0.256 | 0.280 | 0.268 |
| bias_lag (ms) | 0.0196 | 0.0196 | 0.0046 | 0.0045 | 0.0025 | 0.0026 |
| bias_polarity | 0.9982 | 0.9980 | 0.9992 | 0.9988 | 0.9965 | 0.9964 |
| trim_low | 0.7784 | 0.7784 | 0.7783 | 0.7783 | 0.7803 | 0.7803 |
| trim_high | 1.1661 | 1.1661 | 1.1661 | 1.1661 | 1.1648 | 1.1648 |
| wake (ms) | 2.026 | 2.026 | 2.363 | 2.363 | 1.717 | 1.717 |

wake counts whole periods of f0 and reads two periods at each corner before and after. The third period after release is within 2.6 % of the settled amplitude after the change and within 2.2 % before, against the 5 % that wake allows.

The bias bench at the crossings of scripts/crossings.toml:

| corner | bias_ready before (ms) | bias_ready after (ms) | margin before (ms) | margin after (ms) |
|---|---|---|---|---|
| ss_hot | 0.659 | 0.594 | 0.269 | 0.203 |
| ff_cold_low | 0.793 | 0.790 | 0.274 | 0.258 |
| ss_cold_mim_low | 0.839 | 0.825 | 0.268 | 0.256 |
| ff_hot_mim_high | 0.567 | 0.494 | 0.343 | 0.268 |

RP alone, with RN's capacitor made negligible in a copy of the netlist, releases 0.09 to 0.10 ms after the later line reaches 90 %, which is more than the 0.05 ms that bias_lag allows between the lines.

The figures came from these commands, at each corner, on the schematic before and after the change:

    signoff sim signoff/okestag.toml bias --corner ss_cold -j 2 --out build/work_bias/after_ss_cold
    signoff sim signoff/okestag.toml tone --corner ss_cold -j 2 --out build/work_bias/tone_after_ss_cold
    signoff sim scripts/crossings.toml bias --corner ss_hot --samples 0 -j 2 --out build/work_bias/xafter_ss_hot

The kit's models have no gate tunnelling (igcmod = 0), so the gate current of the capacitor that holds VDD across its oxide (RN in power-down, RP in operation) is not in the supply figures. When the bias tree is drawn, the two capacitors need an n-well of their own, tied to VSS.
