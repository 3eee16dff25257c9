# okestag datasheet

okestag is a fourth-order band-pass filter macro for the always-on acoustic channel of a wearable chip, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. It passes 1 kHz with an 800 Hz bandwidth at 0 dB with a fourth-order Butterworth response, draws 0.4 uW at 1.8 V, and drives the 2 pF sampling capacitor of the channel's ADC. While PD is high it draws under 1 nA and holds its signal nodes at mid-rail. A 3-bit code trims f0 in steps of about 5 %.

The macro is analog throughout. It holds no synthesised logic, so it has no RTL, no logic testbench and no OpenROAD flow. Its PD and TRIM inputs drive transmission gates and current switches directly.

## Block diagram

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

Each section is one voltage differencing transconductance amplifier (VDTA) with two MIM capacitors. Its two transconductors are built from identical floating-current-source slices in weak inversion, six for gm1 and four for gm2 in section A, five and three in section B, each slice drawing its followers 4 units against 15 output units so that the cubic term of its transfer cancels. The followers of every gm1 slice drain into cascodes to the rails, whose gates are set by a replica with its sources on VCM, so the follower drains sit at VCM and the VCM pin carries no signal current of the filter. Pole frequencies are set by gm and the capacitors alone, and gm follows the PTAT bias current, so f0 does not move with temperature. The sections are stagger-tuned at the Q of 1.84 and the spacing fb/fa = 1.785 of the Butterworth transform at B/f0 = 0.8, so the skirts an octave either side of f0 are about 11.3 dB down.

## Pins

| pin | type | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VCM | analog in | mid-rail, VDD/2, from the chip. It carries no DC current and only the signal coupled through the core's shield capacitance (about 0.1 % of the input's swing at 1 kHz across 50 kOhm). Its source impedance must be 50 kOhm or less from 10 Hz to 10 kHz |
| IBIAS | current in | PTAT reference sunk by the macro, 10 nA at 27 C, open in power-down |
| IN | analog in | signal centred on VCM, a gate input |
| OUT | analog out | band-pass output centred on VCM, drives the 2 pF sampling capacitor |
| PD | digital in | 1 = power-down |
| TRIM2, TRIM1, TRIM0 | digital in | f0 trim, mid code 100 |

## Power-down sequence

While PD is high, the IBIAS path is open, the NMOS mirror and cascode lines are at VSS and the PMOS lines at VDD, the buffer tail is cut, and transmission gates hold Z and the low-pass node of each section and OUT at VCM. When PD falls, the bias lines charge. Because the PB line carries 37 units of the core, a wake boost sinks extra current from its diode as NB comes up, until a comparator on the PB diode sees the line near its final level, and a second diode pair joins PB's diode until bias-ready. A unit source ramps a MOS capacitor from VSS and a unit sink ramps another from VDD, and bias-ready rises only when both have crossed their inverter thresholds, 0.48 to 0.84 ms after PD falls. Bias-ready opens the clamps, and at the same moment the mirror gate lines are parted from their diodes by pseudo-resistors, so that the diode chain's noise no longer reaches the filter. The envelope of a tone at f0 is within 5 % of its settled value 1.7 to 2.4 ms after PD falls.

## Trim

The master current is IBIAS (14 + code)/18, and every slice current moves with it. f0 therefore follows the code while Q stays put. The model gives f0 at every code at tt, and the transistors give the end codes.

| TRIM2..0 | current factor | f0, model | f0, transistors |
|---|---|---|---|
| 000 | 0.778 | 767.3 Hz | 779.6 Hz |
| 001 | 0.833 | 822.1 Hz | |
| 010 | 0.889 | 876.7 Hz | |
| 011 | 0.944 | 931.4 Hz | |
| 100 | 1.000 | 986.2 Hz | 987.2 Hz |
| 101 | 1.056 | 1040.9 Hz | |
| 110 | 1.111 | 1095.5 Hz | |
| 111 | 1.167 | 1150.2 Hz | 1140.8 Hz |

The bias bench holds the unit current at 0.778 and 1.166 of mid code at every corner (rows trim_low and trim_high), and 2.48 nA at mid code at tt. The transistors move f0 a little less than the current, because the slope factor of the PMOS quads rises with current, so the model reads 1.6 % low at 000 and 0.8 % high at 111. These come from `make trim-sweep` (doc/sweeps/trim.csv), which also runs the transistors' ac bench at tt at codes 000 and 111. The mid-code transistor point is the sign-off run.

![f0 against trim code](plots/trim.png)

## Performance

Every row below is at mid trim code 100, before trim, with IBIAS from an ideal PTAT source of 10 nA at 27 C and VCM through 50 kOhm. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high MIM capacitance) and ff_hot (1.98 V, 70 C, low MIM capacitance). min and max are over the three corners, typ is tt, and the mismatch column gives the 30-sample fixed-seed runs.

The first group of columns is the macro as it will be built. Its filter core (both VDTAs, their unit tails, the capacitor arrays and the clamps) is the netlist that Magic extracts from the drawn layout, capacitance only, and the bias tree and buffer are schematics. These figures come from `signoff run signoff/okestag.toml`. The schematic columns repeat the benches that contain the core on the core's schematic, which has no wire or well loads, with `make schematic` (`signoff sim signoff/okestag.toml BENCH --schematic`). The capacitors are sized against the extracted core, so the schematic core runs about 9 % high in f0 and misses the f0 and bandwidth rows at ff_hot. Those misses are not judged, since the sign-off simulates the extracted core. Rows marked "as left, schematic" come from benches of one block's schematic (the fcs slice and the bias tree), which are the same in both.

| row | limit | unit | min | typ | max | mismatch | schematic min | typ | max | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|
| f0 | at least 800, at most 1250 | Hz | 846.4 | 987.2 | 1165 |  | 914.8 | 1077 | 1284 |  |
| f0_mismatch | at least 800, at most 1250 | Hz |  |  |  | 973.7 to 1003 at tt |  |  |  | 1062 to 1097 at tt |
| f0_stretch | at least 900, at most 1100 | Hz | 846.4 | 987.2 | 1165 |  | 914.8 | 1077 | 1284 |  |
| bandwidth | at least 600, at most 1050 | Hz | 688.2 | 794.8 | 928 |  | 763.9 | 893 | 1057 |  |
| noise | at most 200 | uV rms | 67.14 | 72.49 | 81.37 |  | 68.47 | 74.3 | 83.8 |  |
| thd | at most 3 | % | 1.628 | 1.87 | 2.049 |  | 1.649 | 1.897 | 2.074 |  |
| wake | at most 5 | ms | 1.717 | 2.026 | 2.363 |  | 1.557 | 1.857 | 2.186 |  |
| function_typical | at least -1.5, at most 1.5 | dB | 0.1209 | 0.1209 | 0.1209 |  | 0.2321 | 0.2321 | 0.2321 |  |
| function | at least -3, at most 3 | dB | -0.04347 | 0.1209 | 0.1209 |  | 0.0947 | 0.2321 | 0.2321 |  |
| power | at most 1.1 | uW | 0.3049 | 0.3049 | 0.3049 |  | 0.3049 | 0.3049 | 0.3049 |  |
| pd_current | at most 10 | nA | 0.3555 |  | 0.3555 |  | 0.3552 |  | 0.3552 |  |
| buffer_stability | at least 60 | deg | 85.81 | 86.27 | 86.7 |  | 85.82 | 86.27 | 86.7 |  |
| model_f0 | at most 5 | % | 0.09688 | 0.09725 | 0.3185 |  | as left, model |  |  |  |
| quad_vds | at least 0.15 | V | 0.1556 | 0.3424 | 0.4305 |  | 0.1556 | 0.3424 | 0.4305 |  |
| source_headroom | at least 0.3 | V | 0.3111 | 0.4967 | 0.6263 |  | 0.3111 | 0.4967 | 0.6263 |  |
| vcm_ripple | at most 2 | % | 1.432 | 1.538 | 1.596 |  | 1.471 | 1.565 | 1.565 |  |
| fcs_ratio | at most 2 | % | 0 | 0 | 0 |  | as left, schematic |  |  |  |
| bias_polarity | at least 0.98, at most 1.02 |  | 0.9965 | 0.9982 | 0.9992 |  | as left, schematic |  |  |  |
| bias_ready | at least 0.15, at most 1 | ms | 0.5049 | 0.6994 | 0.9061 |  | as left, schematic |  |  |  |
| bias_lag | at most 0.05 | ms | 0.002492 | 0.01959 | 0.01959 |  | as left, schematic |  |  |  |
| trim_low | at least 0.77, at most 0.786 |  | 0.7783 | 0.7784 | 0.7803 |  | as left, schematic |  |  |  |
| trim_high | at least 1.155, at most 1.178 |  | 1.165 | 1.166 | 1.166 |  | as left, schematic |  |  |  |
| gain_f0 | at least -0.5, at most 0.5 | dB | -0.04857 | 0.1224 | 0.1224 |  | 0.09288 | 0.2505 | 0.2505 |  |
| gain_f0_sigma | at most 0.25 | dB |  |  |  | sigma 0.2238 at tt |  |  |  | sigma 0.2078 at tt |
| f0_sigma | at most 0.012 |  |  |  |  | sigma/mean 0.007834 at tt |  |  |  | sigma/mean 0.008432 at tt |
| f0_extremes | at least 800, at most 1250 | Hz |  |  |  | 833.9 to 861.3 at ss_cold; 1151 to 1182 at ff_hot |  |  |  | 901.6 to 933.8 at ss_cold; 1269 to 1305 at ff_hot |
| thd_stretch | at most 1 | % | 1.628 | 1.87 | 2.049 |  | 1.649 | 1.897 | 2.074 |  |

f0_stretch (900 to 1100 Hz before trim) is missed at ss_cold and ff_hot because the MIM capacitance alone spans more than the window, and one trim step brings either corner inside it. thd_stretch (1 %) is a goal below the specification's 3 % and is missed, because the two halves of each slice have unequal slope factors and HD2 is not cancelled.

f0 follows IBIAS as its 0.93rd power. The ac deck of the sign-off run, rerun at tt with the bench reference scaled by 0.8 and 1.2, gives f0 806.8 and 1174.2 Hz against 992.4 Hz. The spread of the chip's reference current therefore adds to the spread given here.

![response over the corners](plots/response.png)

![tone at f0 through wake-up](plots/wake_up.png)

## Behavioural model

model/okestag.va describes the macro by its equations for simulation in place of the transistors. It is compiled by OpenVAF (`make model`) and has the macro's ports. Each section is one VDTA of its own FCS1 and FCS2 slice counts (6:4 and 5:3, read from the netlist) of the weak-inversion law, with FCS1's follower currents to the rails, with each side's slope factor, ratio and current, the floating capacitance of each slice between its inputs, and the low-pass and Z nodes with their capacitance and conductance. The buffer is a unity follower with its measured pole. PD acts through a continuous enable with a first-order lag for bias-ready. doc/notes/model-verilog-a.md gives the equations and parameters.

The model bench of the sign-off takes every parameter at the corner from block runs (the slice's DC sweep and AC point, the bias tree, and six AC runs of the extracted core), and compares the model's ac response with the transistors'.

| corner | f0, model | f0, transistors | f0 error | bandwidth error | gain at f0, model | gain at f0, transistors |
|---|---|---|---|---|---|---|
| tt | 994.2 Hz | 992.4 Hz | 0.18 % | 0.08 % | -0.01 dB | -0.18 dB |
| ss_cold | 851.9 Hz | 850.2 Hz | 0.20 % | 0.05 % | -0.07 dB | -0.25 dB |
| ff_hot | 1169.3 Hz | 1168.6 Hz | 0.06 % | 0.04 % | -0.07 dB | -0.22 dB |

The row model_f0 allows 5 %. The model reads the gain at f0 about 0.17 dB high at every corner, because it holds each section's loss only through the slices' own floating capacitance and the input coupling of the extracted core, while the transistors lose a little more in each section's peak.

THD against input amplitude runs on the model (`make thd-sweep`, doc/sweeps/thd.csv). Distortion is nearly all second harmonic and peaks near 100 mVpp, where the section nodes start to limit. At 30 mVpp the model gives 2.01 % at tt against 1.87 % on the transistors.

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 mVpp | 0.71 % | 0.79 % | 0.57 % |
| 30 mVpp | 2.01 % | 2.23 % | 1.64 % |
| 100 mVpp | 4.26 % | 4.48 % | 3.85 % |
| 300 mVpp | 3.48 % | 3.58 % | 3.61 % |

![THD against input amplitude](plots/thd.png)

## Drawn core

okestag_core covers 2.13e5 um2 (figure okestag_core.area_um2, 706 x 303 um). The slices sit in one row of 21 slots, D A2 A1 B2 B1 A1 B1 A2 B1 A1 D B2 A1 B1 A1 A2 B2 A2 A1 B1 D, with dummies at the centre and both ends, so that every group of slices and each section has its centroid at the centre slot. Each FCS1 slot holds its two follower cascodes, and the cascode replica sits in a column at the west end. The capacitor arrays lie below in a ring of dummy units, each unit drawn from the kit's MIM layers with metal4 only over one top-plate contact, so that Magic's deck counts no metal4 over the plate. The signal buses, slot tracks and quad rows are parted by VCM shields, which leaves under 0.03 pF between each section's input and its low-pass node and between its low-pass and Z nodes. DRC is clean in Magic and in the kit's KLayout deck, and netgen matches the layout to the core's schematic (`signoff run signoff/okestag_core.toml`).

![the drawn core](plots/core.png)

## Figure sources

| figure | source | run |
|---|---|---|
| Performance, first columns | core extracted, bias tree and buffer schematic | `signoff run signoff/okestag.toml` |
| Performance, schematic columns | core schematic without loads | `make schematic` |
| fcs and bias rows | schematic of the block | `signoff run signoff/okestag.toml` |
| f0 against IBIAS | core extracted | the ac deck of the sign-off run at tt, reference scaled by 0.8 and 1.2 |
| response and wake-up plots | core extracted, and core schematic for the dotted curves | `make plots` from the two runs above |
| trim table and plot | model, with transistor points at 000 and 111 | `make trim-sweep` |
| THD against amplitude | model | `make thd-sweep` |
| model agreement | model against core extracted | the model bench of `signoff run signoff/okestag.toml` |
| drawn core | layout | `make layout`, `signoff run signoff/okestag_core.toml` |
