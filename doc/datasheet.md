# okestag datasheet

okestag is a fourth-order band-pass filter macro for the always-on acoustic channel of a wearable chip, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. It passes 1 kHz with an 800 Hz bandwidth at 0 dB with a fourth-order Butterworth response, draws 0.4 uW at 1.8 V, and drives the 2 pF sampling capacitor of the channel's ADC. While PD is high its VDD and IBIAS pins together draw under 1 nA, and its signal nodes are held at mid-rail from the VCM pin. A 3-bit code trims f0 in steps of about 5 %.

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

Each section is one voltage differencing transconductance amplifier (VDTA) with two MIM capacitors. Its two transconductors are built from identical floating-current-source slices in weak inversion, six for gm1 and four for gm2 in section A, five and three in section B, each slice drawing its followers 4 units against 15 output units so that the cubic term of its transfer cancels. The followers of every gm1 slice drain into cascodes to the rails, whose gates are set by a replica with its sources on VCM, so the follower drains sit at VCM and the VCM pin carries no signal current of the filter. Pole frequencies are set by gm and the capacitors alone. gm = I/(n UT) follows the PTAT bias current, which cancels the thermal voltage but not the drift of the slope factor n, so f0 still rises with temperature. At ss, 1.62 V and high MIM capacitance, f0 is 849.9 Hz at 0 C and 912.1 Hz at 70 C, 7.3 % apart, and a trim made at one temperature leaves about 0.1 % of f0 per degree. The sections are stagger-tuned at the Q of 1.84 and the spacing fb/fa = 1.785 of the Butterworth transform at B/f0 = 0.8, so the skirts an octave either side of f0 are about 11.3 dB down.

## Pins

| pin | type | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VCM | analog in | mid-rail, VDD/2, from the chip. While PD is low the replica's unit source and sink cancel in it, and it carries only the signal coupled through the core's shield capacitance (about 0.1 % of the input's swing at 1 kHz across 50 kOhm). While PD is high it supplies the leakage of the clamps that hold Z, the low-pass nodes and OUT at VCM. Its source impedance must be 50 kOhm or less from DC to 10 kHz |
| IBIAS | current in | PTAT reference sunk by the macro, 10 nA at 27 C, open in power-down. It must be present before PD falls, because a reference that arrives after PD falls fails the wake-up row |
| IN | analog in | signal centred on VCM, a gate input |
| OUT | analog out | band-pass output centred on VCM, drives the 2 pF sampling capacitor |
| PD | digital in | 1 = power-down |
| TRIM2, TRIM1, TRIM0 | digital in | f0 trim, mid code 100 |

## Power-down sequence

While PD is high, the IBIAS path is open, the NMOS mirror and cascode lines are at VSS and the PMOS lines at VDD, the buffer tail is cut, and transmission gates hold Z and the low-pass node of each section and OUT at VCM. When PD falls, the bias lines charge. Because the PB line carries 37 units of the core, a wake boost sinks extra current from its diode as NB comes up, until a comparator on the PB diode sees the line near its final level, and a second diode pair joins PB's diode until bias-ready. A unit source ramps a MOS capacitor from VSS and a unit sink ramps another from VDD, and bias-ready rises only when both have crossed their inverter thresholds, 0.43 to 0.88 ms after PD falls. Bias-ready opens the clamps, and at the same moment the mirror gate lines are parted from their diodes by pseudo-resistors, so that the diode chain's noise no longer reaches the filter. The envelope of a tone at f0 is within 5 % of its settled value 1.7 to 2.4 ms after PD falls.

PD must be held high while VDD rises and be released only once VDD is within its range. A power-up with PD low fails the wake-up row, because the mirror gate lines are parted from their diodes before these settle, and the gain and f0 then stay off their settled values for seconds. IBIAS must likewise be present before PD falls, and a reference that arrives later fails the wake-up row in the same way. No bench covers these two cases, since every bench starts from PD high with the supply and the reference up.

## Trim

The master current is IBIAS (14 + code)/18, and every slice current moves with it. f0 therefore follows the code while Q stays put. TRIM must be set while PD is high. A code changed while PD is low moves the diode lines at once, but reaches NB and PB only through the pseudo-resistors, over seconds, so it takes effect at the next PD release. A calibration loop must therefore cycle PD after each code before it measures f0. The model gives f0 at every code at tt, and the transistors give the end codes.

| TRIM2..0 | current factor | f0, model | f0, transistors |
|---|---|---|---|
| 000 | 0.778 | 773.4 Hz | 786.0 Hz |
| 001 | 0.833 | 828.7 Hz | |
| 010 | 0.889 | 883.4 Hz | |
| 011 | 0.944 | 939.2 Hz | |
| 100 | 1.000 | 994.2 Hz | 992.4 Hz |
| 101 | 1.056 | 1049.1 Hz | |
| 110 | 1.111 | 1104.1 Hz | |
| 111 | 1.167 | 1159.1 Hz | 1144.6 Hz |

The bias bench holds the unit current at 0.778 and 1.166 of mid code at every corner (rows trim_low and trim_high), and 2.50 nA at mid code at tt. The transistors move f0 a little less than the current, because the slope factor of the PMOS quads rises with current, so the model reads 1.6 % low at 000 and 1.3 % high at 111. These come from `make trim-sweep` (doc/sweeps/trim.csv), which also runs the transistors' ac bench at tt at codes 000 and 111. The mid-code transistor point is the sign-off run.

![f0 against trim code](plots/trim.png)

## Performance

Every row below is at mid trim code 100, before trim, with IBIAS from an ideal PTAT source of 10 nA at 27 C and VCM through 50 kOhm. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high MIM capacitance) and ff_hot (1.98 V, 70 C, low MIM capacitance). min and max are over the three corners, typ is tt, and the mismatch column gives the 30-sample fixed-seed runs.

The first group of columns is the macro as it will be built. Every block (the filter core, the bias tree and the buffer) is the netlist that Magic extracts from its drawn layout, capacitance only, in the mismatch runs too. These figures come from `signoff run signoff/okestag.toml`. The schematic columns repeat the benches on the blocks' schematics, which have no wire or well loads, with `make schematic` (`signoff sim signoff/okestag.toml BENCH --schematic`). The capacitors are sized against the extracted core, so the schematic runs about 5.6 % high in f0 with its sections' Q about 2 to 4 % high, and misses f0_extremes at ff_hot (1263 Hz), q_section_b at ss_cold (1.94) and gain_f0 at ff_hot (-0.502 dB). Those misses are not judged, since the sign-off simulates the extracted blocks. Rows marked "as left, schematic" come from the fcs bench, which simulates one slice's schematic alone, and model_f0 from the model.

| row | limit | unit | min | typ | max | mismatch | schematic min | typ | max | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|
| f0 | at least 800, at most 1250 | Hz | 849.9 | 992.1 | 1168 |  | 892.7 | 1048 | 1242 |  |
| f0_mismatch | at least 800, at most 1250 | Hz |  |  |  | 970.2 to 1004 at tt |  |  |  | 1029 to 1067 at tt |
| f0_stretch | at least 900, at most 1100 | Hz | 849.9 | 992.1 | 1168 |  | 892.7 | 1048 | 1242 |  |
| bandwidth | at least 600, at most 1050 | Hz | 676.5 | 779.2 | 901.7 |  | 733.2 | 853.8 | 1002 |  |
| noise | at most 200 | uV rms | 59.53 | 63.2 | 69.68 |  | 61.32 | 65.98 | 73.57 |  |
| thd | at most 3 | % | 1.633 | 1.633 | 1.751 |  | 1.47 | 1.492 | 1.593 |  |
| wake | at most 5 | ms | 1.712 | 2.016 | 2.353 |  | 1.61 | 1.909 | 2.24 |  |
| function_typical | at least -1.5, at most 1.5 | dB | -0.3002 | -0.3002 | -0.3002 |  | -0.5346 | -0.5346 | -0.5346 |  |
| function | at least -3, at most 3 | dB | -0.4468 | -0.3002 | -0.3002 |  | -0.6836 | -0.5346 | -0.4992 |  |
| power | at most 1.1 | uW | 0.4012 | 0.4012 | 0.4012 |  | 0.4026 | 0.4026 | 0.4026 |  |
| pd_current | at most 10 | nA | 0.5944 |  | 0.5944 |  | 0.5056 |  | 0.5056 |  |
| buffer_stability | at least 60 | deg | 84.94 | 85.47 | 85.96 |  | 85.83 | 86.28 | 86.71 |  |
| model_f0 | at most 5 | % | 0.0642 | 0.1847 | 0.207 |  | as left, model |  |  |  |
| quad_vds | at least 0.15 | V | 0.167 | 0.3517 | 0.4305 |  | 0.167 | 0.3517 | 0.4305 |  |
| source_headroom | at least 0.3 | V | 0.3039 | 0.4967 | 0.6264 |  | 0.3039 | 0.4967 | 0.6264 |  |
| vcm_ripple | at most 2 | % | 0.08231 | 0.1056 | 0.1335 |  | 0.02171 | 0.02468 | 0.02878 |  |
| fcs_ratio | at most 2 | % | 0 | 8.161e-09 | 8.161e-09 |  | as left, slice schematic |  |  |  |
| bias_polarity | at least 0.98, at most 1.02 |  | 1.001 | 1.001 | 1.004 |  | 0.9951 | 1.001 | 1.007 |  |
| bias_ready | at least 0.15, at most 1 | ms | 0.4322 | 0.6465 | 0.875 |  | 0.4769 | 0.6504 | 0.836 |  |
| bias_lag | at most 0.05 | ms | 0.001492 | 0.03353 | 0.03353 |  | 0.008409 | 0.01464 | 0.01633 |  |
| trim_low | at least 0.77, at most 0.786 |  | 0.7783 | 0.7784 | 0.7803 |  | 0.7783 | 0.7784 | 0.7803 |  |
| trim_high | at least 1.155, at most 1.178 |  | 1.165 | 1.166 | 1.166 |  | 1.165 | 1.166 | 1.166 |  |
| gain_f0 | at least -0.5, at most 0.5 | dB | -0.271 | -0.1956 | -0.1956 |  | -0.5022 | -0.4319 | -0.4319 |  |
| gain_f0_sigma | at most 0.25 | dB |  |  |  | sigma 0.205 at tt; sigma 0.2204 at ss_cold; sigma 0.1812 at ff_hot |  |  |  | sigma 0.1932 at tt; sigma 0.2082 at ss_cold; sigma 0.1756 at ff_hot |
| f0_sigma | at most 0.012 |  |  |  |  | sigma/mean 0.007352 at tt |  |  |  | sigma/mean 0.008468 at tt |
| f0_extremes | at least 800, at most 1250 | Hz |  |  |  | 830.5 to 860.9 at ss_cold; 1146 to 1181 at ff_hot |  |  |  | 876.3 to 911.2 at ss_cold; 1223 to 1263 at ff_hot |
| q_section_a | at least 1.75, at most 1.93 |  | 1.809 | 1.841 | 1.849 |  | 1.857 | 1.881 | 1.894 |  |
| q_section_b | at least 1.75, at most 1.93 |  | 1.802 | 1.846 | 1.857 |  | 1.901 | 1.926 | 1.942 |  |
| section_spacing | at least 1.73, at most 1.84 |  | 1.767 | 1.78 | 1.791 |  | 1.809 | 1.819 | 1.826 |  |
| skirt_low | at least 11 | dB | 11.33 | 11.44 | 11.52 |  | 11.05 | 11.14 | 11.19 |  |
| skirt_high | at least 11 | dB | 11.35 | 11.46 | 11.49 |  | 11.17 | 11.26 | 11.29 |  |
| thd_stretch | at most 1 | % | 1.633 | 1.633 | 1.751 |  | 1.47 | 1.492 | 1.593 |  |

f0_stretch (900 to 1100 Hz before trim) is missed at ss_cold and ff_hot because the MIM capacitance alone spans more than the window, and the trim can bring either corner inside it. thd_stretch (1 %) is a goal below the specification's 3 % and is missed, because the two halves of each slice have unequal slope factors and HD2 is not cancelled.

f0 follows IBIAS as its 0.93rd power. The ac deck of the sign-off run before the bias tree and buffer were drawn (core extracted), rerun at tt with the bench reference scaled by 0.8 and 1.2, gives f0 806.8 and 1174.2 Hz against 992.4 Hz. The spread of the chip's reference current therefore adds to the spread given here.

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

THD against input amplitude runs on the model (`make thd-sweep`, doc/sweeps/thd.csv). Distortion is nearly all second harmonic and peaks near 100 mVpp, where the section nodes start to limit. At 30 mVpp the model gives 1.61 % at tt against 1.58 % on the transistors.

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 mVpp | 0.57 % | 0.63 % | 0.48 % |
| 30 mVpp | 1.61 % | 1.74 % | 1.38 % |
| 100 mVpp | 2.96 % | 3.01 % | 2.89 % |
| 300 mVpp | 2.22 % | 2.25 % | 2.38 % |

![THD against input amplitude](plots/thd.png)

## Drawn macro

The macro is drawn whole and measures 1061.0 x 426.4 um (4.52e5 um2, figure okestag.area_um2), with its origin at the lower left corner. Its blocks use metal1 to metal3, the wiring between them metal3 to metal5, and the core's MIM arrays metal3 to metal5. Every port is a labelled pin rectangle on the macro's edge, 1 um deep.

| pin | layer | edge | position (um) |
|---|---|---|---|
| VDD | metal4 | south | x = 320.6 to 322.6 |
| VSS | metal4 | south | x = 323.6 to 325.6 |
| VCM | metal4 | south | x = 341.2 to 342.0 |
| OUT | metal4 | south | x = 343.2 to 344.0 |
| IN | metal4 | south | x = 347.2 to 348.0 |
| IBIAS | metal3 | west | y = 195.76 to 196.56 |
| PD | metal3 | west | y = 207.48 to 208.28 |
| TRIM2 | metal3 | west | y = 223.70 to 224.50 |
| TRIM1 | metal3 | west | y = 237.67 to 238.47 |
| TRIM0 | metal3 | west | y = 257.64 to 258.44 |

The bias tree stands at the west end, the core to its east across a 32 um routing channel, and the buffer above the core's west end.

![the drawn macro](plots/macro.png)

| block | size (um) | lower left corner in the macro (um) | drawn by |
|---|---|---|---|
| okestag_bias | 317.7 x 424.0 | (2.4, 2.0) | layout/okestag_bias.tcl |
| okestag_core | 706.6 x 300.8 | (351.7, 2.0) | layout/okestag_core.tcl |
| okestag_buffer | 82.7 x 47.0 | (354.1, 311.8), mirrored | layout/okestag_buffer.tcl |

okestag_core holds the slices in one row of 21 slots, D A2 A1 B2 B1 A1 B1 A2 B1 A1 D B2 A1 B1 A1 A2 B2 A2 A1 B1 D, with dummies at the centre and both ends, so that every group of slices and each section has its centroid at the centre slot. Each FCS1 slot holds its two follower cascodes, and the cascode replica sits in a column at the west end. The capacitor arrays lie below in a ring of dummy units, each unit drawn from the kit's MIM layers with metal4 only over one top-plate contact, so that Magic's deck counts no metal4 over the plate. The signal buses, slot tracks and quad rows are parted by VCM shields, which leaves under 0.03 pF between each section's input and its low-pass node and between its low-pass and Z nodes.

![the drawn core](plots/core.png)

okestag_bias draws the reference and both trim sets as one array of 60 cascoded units in six rows of ten, every group placed point-symmetric about the array's centre, with a dummy unit at both ends of every row. The feeders, the stacked diode lines, the pseudo-resistors in n-wells on their own nodes, the PD and trim logic, the bias-ready ramps and the wake boost lie in rows beside it. MZNBL keeps its body on NBD in a p-well isolated by a deep n-well, because with its body on VSS its drain junction leaks NB away from its diode behind the pseudo-resistor (doc/notes/bias-layout.md).

![the drawn bias tree](plots/bias.png)

okestag_buffer draws its input pair and its mirror load each as two cross-coupled rows of half-width units with end dummies, beside the tail, the PD switch and the output clamp (doc/notes/buffer-layout.md).

![the drawn buffer](plots/buffer.png)

Each block and the macro have their own sign-off, which requires zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, and one row on the extracted netlist at every corner:

| configuration | cell | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| okestag_core | okestag_core | f0 of the core, Hz | 992.4 | 850.2 | 1168.6 |
| okestag_bias | okestag_bias | unit source over sink current at mid code | 0.999 | 1.000 | 1.000 |
| okestag_buffer | okestag_buffer | phase margin into 2 pF, deg | 84.9 | 85.3 | 84.6 |
| okestag_macro | okestag | gain at f0 after PD release, dB | -0.18 | -0.25 | -0.27 |

Magic's antenna check, with the kit's rules, finds no violation on any of the three blocks or on the macro (rows antenna_core, antenna_bias, antenna_buffer and antenna_macro of okestag_macro).

## Figure sources

| figure | source | run |
|---|---|---|
| Performance, first columns | every block extracted | `signoff run signoff/okestag.toml` |
| Performance, schematic columns | the blocks' schematics without loads | `make schematic` |
| fcs rows | schematic of the slice | `signoff run signoff/okestag.toml` |
| f0 against temperature | every block extracted | ss_cold of `signoff run signoff/okestag.toml` (0 C) and `make crossings` (70 C) |
| f0 against IBIAS | core extracted, bias tree and buffer schematic | the ac deck of an earlier sign-off run at tt, reference scaled by 0.8 and 1.2 |
| response and wake-up plots | every block extracted, and the schematics for the dotted curves | `make plots` from the two runs above |
| trim table and plot | model, with transistor points at 000 and 111 | `make trim-sweep`, run with the core extracted and the bias tree and buffer schematic |
| THD against amplitude | model | `make thd-sweep`, run with the core extracted and the bias tree and buffer schematic |
| model agreement | model against every block extracted | the model bench of `signoff run signoff/okestag.toml` |
| drawn macro and block rows | layout and extracted netlists | `make layout`, and the sign-off runs of okestag_core, okestag_bias, okestag_buffer and okestag_macro |
