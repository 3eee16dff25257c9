# Verilog-A model

model/okestag.va describes the macro by its equations, with the macro's ports (VDD VSS VCM IBIAS IN OUT PD TRIM2 TRIM1 TRIM0). `make model` compiles it with OpenVAF into build/model/okestag.osdi, which a deck loads with `pre_osdi` in its control section and instantiates as an N device of a `.model ... okestag` card. Every parameter is taken at the corner by the model bench from block simulations, and none is typed in from an earlier run.

## Equations

Each slice follows the weak-inversion law of one floating current source, with x = V(A) - V(B):

    Pout = IBp / (1 + kp exp(-x / (nP UT)))      Nout = IBn / (1 + kn exp(x / (nN UT)))
    I(OUT) = Pout - Nout                          I(OUTBP) + I(OUTBN) = (IBp - Pout) - (IBn - Nout) + balance (IBp + IBn) / 2

Pout is drawn from VDD and Nout is sunk to VSS, so the slices' supply current is part of the model. Each section is one VDTA as in the macro, with its own slice counts (slices1a and slices2a in A, slices1b and slices2b in B). FCS1 has A on the section input, B on the low-pass node L and OUT on Z. Its follower currents are drawn from VDD to VSS, because in the macro each follower drain is held at VCM by a cascode to the rail. FCS2 has A on VCM, B and OUT on Z, and both follower drains on L. Each slice places cf between its A and B, and each section adds cx between its input and L. L and Z have their capacitance to VSS and their conductance to VCM. The cascodes' replica is one unit current into VCM and one out of it.

The side currents follow the IBIAS pin and the trim code:

    IBn = units_n mirror_n (14 + code) / 18 I(IBIAS)      IBp = units_p mirror_p (14 + code) / 18 I(IBIAS)

While enabled, the IBIAS pin is held at vbias through 0.1 mS, so the chip's reference sees the macro's pin voltage. In power-down it is held to VDD (see the note on the model operating point in power-down).

The enable is a logistic function of V(PD) about VDD/2 with a 20 mV width, and TRIM2 to TRIM0 are read the same way, so the model holds no discrete event. The slices and the buffer follow the enable at once. A first-order lag of the enable, with a time constant of ready_time / ln 2, stands for bias-ready and releases the 1 uS clamps of L, Z and OUT to VCM as it crosses one half. The buffer is a unity follower about VCM with its measured gain and one pole, driving OUT through 1 mS.

## Parameters

| parameter | meaning | block run | tt value |
|---|---|---|---|
| slices1a, slices2a, slices1b, slices2b | FCS1 and FCS2 slices of each section | okestag_fcs instances x1... and x2... of okestag_vdta_a and okestag_vdta_b in the netlist | 3, 2, 5, 3 |
| kn, kp, nn, np | slice law per side | slice DC sweep (benches/fcs.sp), fit of measure/fcs.py | 0.2551, 0.2467, 1.334, 2.083 |
| units_n, units_p | side current of a slice in unit currents | slice fit IB over the bias run's unit current, both per ampere of IBIAS | 2.055, 2.028 |
| balance | tails' difference beyond the fit's IBp - IBn, over their mean | I(OUT) + I(OUTBN) + I(OUTBP) of the slice sweep at x = 0 | 0.0089 |
| mirror_n, mirror_p | unit current per ampere of IBIAS at code 100 | bias tree, operating points at all eight codes | 0.2503, 0.2499 |
| ready_time | PD fall to clamp release | bias tree transient | 0.597 ms |
| cf | floating capacitance of one slice | slice AC point at 1 kHz | 0.1254 pF |
| cla, cza, clb, czb | node capacitance | core admittance at 1 kHz | 11.81, 29.77, 11.01, 24.43 pF |
| gla, gza, glb, gzb | node conductance | core admittance at 1 kHz | 0.473, 1.215, 0.708, 2.251 nS |
| cxa, cxb | section input to L, beyond the cf of the section's FCS1 slices | core admittance at 1 kHz | -0.001, -0.002 pF |
| buffer_gain, buffer_pole | follower | core run, OUT over ZB | 0.9952, 49.5 kHz |
| vbias | IBIAS pin voltage | core run, operating point | 0.719 V |

The tt values are from the core's schematic, which has no wire coupling, so cxa and cxb read zero within the extraction. The fitted law's slope at x = 0 reads about 1.3 % under the slope of the sweep itself (38.17 against 38.65 nS at tt), and f0 would move with it. Both sides' currents are therefore scaled by the ratio of the two, which keeps the fitted k and n and gives the sweep's gm.

The core run is the core as the configuration simulates it (extracted, or its schematic with `--schematic`) with the bias tree and the buffer, in the macro's testbench. The core's okestag_core is copied with LA, ZA and LB brought out as ports, and six AC runs, each with 1 A into one of IN, LA, ZA, LB, ZB and VCM, give the impedance matrix, whose inverse is the admittance matrix of those nodes. A node's capacitance is the imaginary part of its diagonal entry over omega, less the floating capacitance that the model places at that node itself, with each section's own slice counts. A node's conductance is the real part, less the FCS2 slices' gm at Z, where FCS2 loads its own input. That conductance therefore also carries the difference between the slice's gm and the gm that the running core shows (about +0.5 %), so the total damping at Z is the core's.

## Model bench

The bench is one command, benches/model.py, listed with the cells okestag_core, okestag_bias and okestag_buffer. At each corner it runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| run | deck | time at ss_cold |
|---|---|---|
| slice DC sweep, AC point and operating point | benches/fcs.sp | 70 s |
| bias tree transient and operating points at eight codes | benches/model_bias.sp | 7 s |
| core admittance, six AC sweeps, core schematic | benches/model_core.sp | 53 s |
| transistors, AC, core schematic | benches/ac.sp | 20 s |
| model, AC | benches/model_ac.sp | 1 s |
| model, tone at f0 with PD released at 1 ms | benches/model_wake.sp | 1 s |

The slice counts are read from okestag_vdta_a and okestag_vdta_b in $SIGNOFF_NETLIST. An extracted core is flat and defines neither, and its counts are then read from spice/okestag_vdta.spice. It writes parameters.json and model/okestag_model.spice in its run folder and prints f0_error_pct (|f0 model / f0 transistors - 1|), bw_error_pct, gain_error_db, the model's f0, bandwidth, gain at f0, THD for 30 mVpp and wake-up time, the transistors' f0, bandwidth and gain, the slice counts and the parameters above. Any failed simulation, missing vector, missing slice count or unphysical parameter stops it with a non-zero exit.

## Results

| corner | model f0 | transistors f0 | f0 error | bandwidth error | gain at f0, model and transistors | gain error |
|---|---|---|---|---|---|---|
| tt | 994.2 Hz | 992.4 Hz | 0.18 % | 0.08 % | -0.01 dB, -0.18 dB | +0.17 dB |
| ss_cold | 851.9 Hz | 850.2 Hz | 0.20 % | 0.05 % | -0.07 dB, -0.25 dB | +0.18 dB |
| ff_hot | 1169.3 Hz | 1168.6 Hz | 0.06 % | 0.04 % | -0.07 dB, -0.22 dB | +0.15 dB |

Figures are from the model bench of `signoff run signoff/okestag.toml`, core extracted, with 6:4 slices in section A and 5:3 in B. On the core's schematic with 3:2 slices in section A the model read 0.01 to 0.08 dB under the transistors. On the extracted core it reads 0.15 to 0.18 dB above them, about what it read on the earlier circuit, so most of the difference comes with extraction: the model carries the extracted input coupling and node loads, but not the extra loss in each section's peak that the extracted core shows. That loss has not been split further.

## Sweeps

The sweeps below were rerun on the present circuit (6:4 and 5:3 slices, follower cascodes, core extracted).

`make thd-sweep` runs the model bench at tt, ss_cold and ff_hot and then a 30 ms tone at the model's f0 for eight input amplitudes. doc/sweeps/thd.csv holds the results, and doc/plots/thd.png plots them.

| input | THD tt | THD ss_cold | THD ff_hot |
|---|---|---|---|
| 10 mVpp | 0.57 % | 0.63 % | 0.48 % |
| 30 mVpp | 1.61 % | 1.74 % | 1.38 % |
| 100 mVpp | 2.96 % | 3.01 % | 2.89 % |
| 300 mVpp | 2.22 % | 2.25 % | 2.38 % |

THD is nearly all HD2, in proportion to the amplitude up to 50 mVpp. It peaks near 100 mVpp, where the slices start to limit and the gain at f0 has fallen by 0.5 dB, and at 300 mVpp the gain has fallen by 4.2 dB and HD3 reaches 1 %.

`make trim-sweep` runs the model bench at tt, the model's AC response at all eight trim codes, and the transistors' ac bench at codes 000 and 111. doc/sweeps/trim.csv holds the results, and doc/plots/trim.png plots them.

| code | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| model f0 (Hz) | 773.4 | 828.7 | 883.4 | 939.2 | 994.2 | 1049.1 | 1104.1 | 1159.1 |
| transistors f0 (Hz) | 786.0 | | | | 992.4 | | | 1144.6 |

The model follows (14 + code)/18 within 0.1 %. The transistors' f0 moves by 0.792 and 1.153 against 0.778 and 1.167, so the model is 1.6 % low at 000 and 1.3 % high at 111. On the earlier circuit the slice's own gm was found to move by 0.789 and 1.156 at those codes while nP rose from 1.95 to 2.01: the quads leave weak inversion as the current grows, and the model, whose n is fitted at code 100 alone, does not show it.

## Not modelled

The model has no noise, no mismatch, no supply current of the bias tree or the buffer, no slew limit of the buffer and no dependence of n on the bias current. Its clamps are conductances, and its enable and bias-ready are continuous, so it shows no glitch at PD edges.
