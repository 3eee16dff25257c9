# okestag

okestag is a power-gated fourth-order Butterworth band-pass filter macro for the always-on acoustic channel of a wearable chip. It is centred on 1 kHz with an 800 Hz bandwidth, draws about a quarter of a microwatt from 1.8 V, and sleeps between listening windows with its bias cut and its signal nodes held at mid-rail. It is designed on SKY130 (1.62 to 1.98 V, 0 to 70 C).

The filter is two stagger-tuned band-pass sections, each a single voltage differencing transconductance amplifier (VDTA) with two capacitors. Each VDTA is built from Arbel-Goldminz floating current sources (FCS) in weak inversion, with the follower drawn 4 units against 15 for the output device, so that the cubic term of each side's transfer cancels (k = 2 - sqrt(3)). Pole frequencies are set by gm and cap_mim_m3_1 alone, and gm follows the PTAT bias current, so f0 does not move with temperature.

```
            +---------------- okestag ---------------------------------+
 IN ------->| section A  ---->  section B  ---->  buffer  ------------> |--> OUT (2 pF)
            | VDTA A, C1A C2A   VDTA B, C1B C2B   5T OTA, unity gain    |
            | 748 Hz, Q 1.84    1336 Hz, Q 1.84                        |
            |        ^                ^                ^                |
 IBIAS ---->| bias tree: cascode mirrors, 3-bit trim, filtered gates    |
 PD, TRIM ->| PD and TRIM gates, bias-ready release, clamps to VCM      |
            +-----------------------------------------------------------+
```

## Results

Every figure below is from the schematic: each leaf cell simulated from its xschem netlist with junction areas and estimated wire loads, no layout extracted. They come from `signoff run signoff/okestag.toml` (corners tt 1.8 V 27 C, ss_cold 1.62 V 0 C with high MIM capacitance, ff_hot 1.98 V 70 C with low MIM capacitance, and a 30-sample fixed-seed mismatch run of the ac bench at tt), all at mid trim code 100 and before trim. No figure comes from the Verilog-A model, which is not built yet.

The table is printed from that run by `python3 scripts/results_table.py`. Rows from quad_vds down are the project's own, from the design review (doc/design_review.rst).

| row | limit | unit | tt | ss_cold | ff_hot | mismatch, 30 samples at tt | status |
|---|---|---|---|---|---|---|---|
| f0 | at least 800, at most 1250 | Hz | 997.1 | 866.3 | 1152 |  | met on the schematic |
| f0_mismatch | at least 800, at most 1250 | Hz |  |  |  | 923.4 to 1073 | met on the schematic |
| f0_stretch | at least 900, at most 1100 | Hz | 997.1 | 866.3 | 1152 |  | missed on the schematic (stretch) |
| bandwidth | at least 600, at most 1050 | Hz | 774.1 | 684.8 | 872.4 |  | met on the schematic |
| noise | at most 200 | uV rms | 107.1 | 98.33 | 120.1 |  | met on the schematic |
| thd | at most 3 | % | 1.638 | 1.806 | 1.558 |  | met on the schematic |
| wake | at most 5 | ms | 2.006 | 2.309 | 1.736 |  | met on the schematic |
| function_typical | at least -1.5, at most 1.5 | dB | -1.357 |  |  |  | met on the schematic |
| function | at least -3, at most 3 | dB | -1.357 | -1.503 | -1.321 |  | met on the schematic |
| power | at most 1.1 | uW | 0.261 |  |  |  | met on the schematic |
| pd_current | at most 10 | nA |  |  | 0.2629 |  | met on the schematic |
| buffer_stability | at least 60 | deg | 85.8 | 86.23 | 85.34 |  | met on the schematic |
| quad_vds | at least 0.15 | V | 0.3362 | 0.4113 | 0.1482 |  | missed on the schematic |
| source_headroom | at least 0.3 | V | 0.5162 | 0.3156 | 0.6486 |  | met on the schematic |
| vcm_ripple | at most 2 | % | 0.7853 | 0.7327 | 0.8337 |  | met on the schematic |
| fcs_ratio | at most 2 | % | 8.182 | 8.883 | 6.195 |  | missed on the schematic |
| bias_polarity | at least 0.98, at most 1.02 |  | 0.9928 | 0.9971 | 0.9848 |  | met on the schematic |
| bias_ready | at least 0.15, at most 1 | ms | 0.6007 | 0.6831 | 0.4973 |  | met on the schematic |
| bias_lag | at most 0.05 | ms | 0.02114 | 0.001181 | 0.01831 |  | met on the schematic |
| trim_low | at least 0.77, at most 0.786 |  | 0.7784 | 0.7783 | 0.7795 |  | met on the schematic |
| trim_high | at least 1.155, at most 1.178 |  | 1.166 | 1.166 | 1.165 |  | met on the schematic |
| model_f0 | at most 5 | % | | | | | not built: the Verilog-A model is open in signoff/pending |

The stretch row (f0 within 900 to 1100 Hz before trim) is missed at ss_cold and ff_hot, because the MIM capacitance alone spans more than the window. The 3-bit trim moves f0 by 5.6 % a step, which is enough to bring both corners inside it.

The crossings of the specification's ranges were run once outside CI with `signoff sim` on a copy of the configuration with four more corners. All of them hold the rows above.

| corner | f0 (Hz) | bandwidth (Hz) | gain at f0 (dB) | THD (%) | wake-up (ms) | phase margin (deg) | least quad VDS (V) | source headroom (V) |
|---|---|---|---|---|---|---|---|---|
| ss 1.62 V 70 C, high MIM | 918.6 | 723.9 | -1.48 | 1.29 | 2.18 | 86.3 | 0.359 | 0.444 |
| ff 1.62 V 0 C, low MIM | 1076.9 | 818.1 | -1.30 | 1.93 | 1.86 | 85.6 | 0.288 | 0.441 |
| ss 1.62 V 0 C, low MIM | 1071.1 | 812.8 | -1.32 | 1.85 | 1.87 | 85.4 | 0.411 | 0.316 |
| ff 1.98 V 70 C, high MIM | 931.9 | 734.5 | -1.55 | 1.50 | 3.22 | 86.3 | 0.148 | 0.649 |

The open items are listed in signoff/pending, which CI prints. Each section's peak gain is below its designed gm1/gm2 of 1.5, so the cascade passes f0 at about -1.4 dB rather than 0 dB. The design note on the section gain loss gives what is known of the cause.

![response at the three corners](doc/plots/response.png)

![tone at f0 through wake-up](doc/plots/wake_up.png)

Both plots are drawn by `make plots` from the raw files of the same sign-off run (schematic).

## Pins

| pin | type | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VCM | analog in | mid-rail, VDD/2, from the chip. It takes the FCS1 follower signal currents of both sections (about 1 % of the input's swing at 1 kHz across 50 kOhm), so its source impedance must be 50 kOhm or less from 10 Hz to 10 kHz |
| IBIAS | current in | PTAT reference sunk by the macro, 10 nA at 27 C, open in power-down |
| IN | analog in | signal centred on VCM, a gate input |
| OUT | analog out | band-pass output centred on VCM, drives the 2 pF sampling capacitor |
| PD | digital in | 1 = power-down |
| TRIM2, TRIM1, TRIM0 | digital in | f0 trim, mid code 100 |

## Power-down sequence

While PD is high, the IBIAS path is open, the NMOS mirror and cascode lines are at VSS and the PMOS lines at VDD, the buffer tail is cut, and transmission gates hold Z and the low-pass node of each section and OUT at VCM. When PD falls, the bias lines charge. A unit source ramps a small capacitor from VSS and a unit sink ramps another from VDD, and bias-ready rises only when both have crossed their inverter thresholds, about 0.5 to 0.7 ms after PD falls. Bias-ready opens the clamps, and at the same moment the mirror gate lines are parted from their diodes by pseudo-resistors, so that the diode chain's noise no longer reaches the filter. The envelope of a tone at f0 is within 5 % of its settled value 1.7 to 2.3 ms after PD falls.

## Trim

The master current is IBIAS (14 + code)/18. Every FCS current moves with it, so f0 scales by the same factor and Q does not change.

| TRIM2..0 | factor | unit current, bias bench |
|---|---|---|
| 000 | 0.778 | 0.778 of mid code, at every corner |
| 001 | 0.833 | |
| 010 | 0.889 | |
| 011 | 0.944 | |
| 100 | 1.000 | 2.50 nA at tt |
| 101 | 1.056 | |
| 110 | 1.111 | |
| 111 | 1.167 | 1.166 of mid code, at every corner |

The bias bench runs codes 000, 100 and 111. f0 at the other codes has not been simulated on the transistors; the trim sweep is planned on the model.

## Using it

Two commands do all the set-up on a fresh machine and run the work:

    make tt      # installs the Python packages, netlists the cells, runs every bench at tt
    make test    # installs the Python packages and runs the measurement tests

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45, xschem and the SKY130 kit under $PDK_ROOT. `signoff run signoff/okestag.toml` is the sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (`.ci/run`) builds the netlists, runs the tests and the sign-off, and prints the pending list.

## Layout of the sources

| path | contents |
|---|---|
| xschem/ | leaf cells: okestag_fcs (one FCS slice, generated by scripts/fcs_schematic.tcl), okestag_clamp, okestag_bias, okestag_buffer |
| spice/ | okestag_vdta, okestag_core (capacitor arrays typed out by scripts/core_caps.tcl) and the macro okestag |
| benches/ | ngspice decks: ac, noise, tone, supply, stab, bias, fcs, and their post scripts |
| measure/ | measurement code that reads ngspice raw files and prints figures |
| tests/ | pytest cases; tests/cases holds the decks and the case generator, and the tests write every raw file at run time |
| doc/ | design review, design notes |
