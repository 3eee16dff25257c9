# okestag

okestag is a power-gated fourth-order Butterworth band-pass filter macro for the always-on acoustic channel of a wearable chip. It is centred on 1 kHz with an 800 Hz bandwidth, draws 0.4 uW from 1.8 V, and sleeps between listening windows with its bias cut and its signal nodes held at mid-rail. It is designed on SKY130 (1.62 to 1.98 V, 0 to 70 C).

The filter is two stagger-tuned band-pass sections, each a single voltage differencing transconductance amplifier (VDTA) with two capacitors, at the Q of 1.84 and the spacing fb/fa = 1.785 of the Butterworth transform. Each VDTA is built from Arbel-Goldminz floating current sources (FCS) in weak inversion, with the follower drawn 4 units against 15 for the output device, so that the cubic term of each side's transfer cancels (k = 2 - sqrt(3)). Section A has six FCS1 slices against four FCS2 slices (gm1/gm2 = 1.5) and section B five against three (5/3). The followers of every FCS1 slice drain into cascodes to the rails, whose gates a replica on VCM sets, so the follower drains sit at VCM while their signal current stays off the VCM pin. Pole frequencies are set by gm and cap_mim_m3_1 alone. gm follows the PTAT bias current, which cancels the thermal voltage in gm = I/(n UT) but not the drift of the slope factor n, so f0 still rises with temperature, by 7.3 % from 0 to 70 C at ss, 1.62 V and high MIM capacitance (849.9 Hz at ss_cold in the results below, 912.1 Hz in the crossings table).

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

The datasheet, doc/datasheet.md, gives the pins, the power-down sequence, the trim table, the performance over corners and mismatch for the extracted and the schematic netlists, the behavioural model and the drawn macro with its pin positions.

## Results

The figures below come from `signoff run signoff/okestag.toml` at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high MIM capacitance) and ff_hot (1.98 V, 70 C, low MIM capacitance), with 30-sample fixed-seed mismatch runs of the ac bench, all at mid trim code 100 and before trim. The netlist column says what was simulated. In "extracted" rows every block of the macro (the filter core, the bias tree and the buffer) is the netlist that Magic extracts from its drawn layout, capacitance only, in the mismatch runs too. The fcs_ratio row comes from the fcs bench, which simulates one slice's xschem netlist alone, and the model_f0 row from the Verilog-A model, compared with the transistors by the model bench at each corner.

The table is printed from that run by `python3 scripts/results_table.py`. Rows from quad_vds down are the project's own, from the design review (doc/design_review.rst).

| row | limit | unit | tt | ss_cold | ff_hot | mismatch, 30 samples | netlist | status |
|---|---|---|---|---|---|---|---|---|
| f0 | at least 800, at most 1250 | Hz | 992.1 | 849.9 | 1168 |  | extracted | met |
| f0_mismatch | at least 800, at most 1250 | Hz |  |  |  | 970.2 to 1004 at tt | extracted | met |
| f0_stretch | at least 900, at most 1100 | Hz | 992.1 | 849.9 | 1168 |  | extracted | missed (stretch) |
| bandwidth | at least 600, at most 1050 | Hz | 779.2 | 676.5 | 901.7 |  | extracted | met |
| noise | at most 200 | uV rms | 63.2 | 59.53 | 69.68 |  | extracted | met |
| thd | at most 3 | % | 1.633 | 1.746 | 1.751 |  | extracted | met |
| wake | at most 5 | ms | 2.016 | 2.353 | 1.712 |  | extracted | met |
| function_typical | at least -1.5, at most 1.5 | dB | -0.3002 |  |  |  | extracted | met |
| function | at least -3, at most 3 | dB | -0.3002 | -0.4468 | -0.3367 |  | extracted | met |
| power | at most 1.1 | uW | 0.4012 |  |  |  | extracted | met |
| pd_current | at most 10 | nA |  |  | 0.5944 |  | extracted | met |
| buffer_stability | at least 60 | deg | 85.47 | 85.96 | 84.94 |  | extracted | met |
| model_f0 | at most 5 | % | 0.1847 | 0.207 | 0.0642 |  | model | met |
| quad_vds | at least 0.15 | V | 0.3517 | 0.4305 | 0.167 |  | extracted | met |
| source_headroom | at least 0.3 | V | 0.4967 | 0.3039 | 0.6264 |  | extracted | met |
| vcm_ripple | at most 2 | % | 0.1056 | 0.08231 | 0.1335 |  | extracted | met |
| fcs_ratio | at most 2 | % | 8.161e-09 | 2.85e-09 | 0 |  | slice schematic | met |
| bias_polarity | at least 0.98, at most 1.02 |  | 1.001 | 1.001 | 1.004 |  | extracted | met |
| bias_ready | at least 0.15, at most 1 | ms | 0.6465 | 0.875 | 0.4322 |  | extracted | met |
| bias_lag | at most 0.05 | ms | 0.03353 | 0.001492 | 0.02195 |  | extracted | met |
| trim_low | at least 0.77, at most 0.786 |  | 0.7784 | 0.7783 | 0.7803 |  | extracted | met |
| trim_high | at least 1.155, at most 1.178 |  | 1.166 | 1.166 | 1.165 |  | extracted | met |
| gain_f0 | at least -0.5, at most 0.5 | dB | -0.1956 | -0.271 | -0.2391 |  | extracted | met |
| gain_f0_sigma | at most 0.25 | dB |  |  |  | sigma 0.205 at tt; sigma 0.2204 at ss_cold; sigma 0.1812 at ff_hot | extracted | met |
| f0_sigma | at most 0.012 |  |  |  |  | sigma/mean 0.007352 at tt | extracted | met |
| f0_extremes | at least 800, at most 1250 | Hz |  |  |  | 830.5 to 860.9 at ss_cold; 1146 to 1181 at ff_hot | extracted | met |
| q_section_a | at least 1.75, at most 1.93 |  | 1.841 | 1.849 | 1.809 |  | extracted | met |
| q_section_b | at least 1.75, at most 1.93 |  | 1.846 | 1.857 | 1.802 |  | extracted | met |
| section_spacing | at least 1.73, at most 1.84 |  | 1.78 | 1.791 | 1.767 |  | extracted | met |
| skirt_low | at least 11 | dB | 11.44 | 11.33 | 11.52 |  | extracted | met |
| skirt_high | at least 11 | dB | 11.46 | 11.35 | 11.49 |  | extracted | met |
| thd_stretch | at most 1 | % | 1.633 | 1.746 | 1.751 |  | extracted | missed (stretch) |

The stretch row f0_stretch (900 to 1100 Hz before trim) is missed at ss_cold and ff_hot, because the MIM capacitance alone spans more than the window. The trim can bring either corner inside it (Trim in the datasheet). The THD stretch goal of 1 % is missed, because the two halves of each slice have unequal slope factors (nN 1.33, nP 2.08 at tt), so HD2 is not cancelled. The specification's 3 % row holds.

Both sections run at the Butterworth Q of 1.84 (1.80 to 1.86 over the corners) with fb/fa of 1.77 to 1.79 against the transform's 1.785, so the skirts an octave either side of f0 are 11.3 to 11.5 dB down, against 11.3 dB for the ideal response, and tend to 12 dB per octave further out. Each section's peak sits below its gm1/gm2, because the slices' own floating gate capacitance feeds the section input into its low-pass node: on the extracted core the peaks read 3.00 dB and 3.57 dB against 3.52 and 4.44 dB at tt. The slice counts (1.5 in section A, 5/3 in section B) were chosen from those measured peaks, which puts the gain at f0 between -0.27 and -0.20 dB over the corners. doc/notes/butterworth-sections.md gives the choice and the gain spread that set section A at ten slices.

The design budgets 0.35 uW for power and 2.2 % for THD. THD holds its budget (1.75 % at most). Power passes its budget at 0.40 uW at tt, still well inside the specification's 1.1 uW, because the core now has 18 slices of 5 nA against 10 before, which section A's gain spread needs.

f0 follows IBIAS nearly in proportion, because the slices run in weak inversion, where gm = I/(n UT). The ac deck of the sign-off run before the bias tree and buffer were drawn (core extracted), rerun at tt with the bench reference scaled by 0.8 and 1.2, gives f0 806.8 and 1174.2 Hz against 992.4 Hz, so f0 goes as IBIAS to the power 0.93. The spread of the chip's own reference therefore adds to the spread in the table, which the benches' ideal reference leaves out.

The crossings of the specification's ranges were run once outside CI with `make crossings` (each block's shortest bench, every block extracted, no mismatch). Every row of those benches holds at all four, the THD stretch goal aside, though bias_lag at ff 1.62 V 0 C keeps only 3 % in hand (0.0484 ms against 0.05 ms). The tone bench's gain at f0 reads -0.40, -0.27, -0.26 and -0.50 dB there, in the order of the table.

| corner | f0 (Hz) | bandwidth (Hz) | Q of A, B | least skirt (dB) | gain at f0 (dB) | THD (%) | wake-up (ms) | phase margin (deg) | least quad VDS (V) | source headroom (V) | VCM ripple (%) | bias ready (ms) | bias lag (ms) | source/sink |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss 1.62 V 70 C, high MIM | 912.1 | 724.1 | 1.85, 1.85 | 11.35 | -0.40 | 1.34 | 2.19 | 85.9 | 0.380 | 0.426 | 0.09 | 0.597 | 0.002 | 1.002 |
| ff 1.62 V 0 C, low MIM | 1064.9 | 823.6 | 1.83, 1.83 | 11.55 | -0.27 | 1.84 | 1.88 | 85.2 | 0.303 | 0.423 | 0.12 | 0.798 | 0.048 | 1.002 |
| ss 1.62 V 0 C, low MIM | 1056.1 | 817.1 | 1.84, 1.82 | 11.55 | -0.26 | 1.78 | 1.89 | 85.1 | 0.430 | 0.304 | 0.12 | 0.875 | 0.001 | 1.001 |
| ff 1.98 V 70 C, high MIM | 940.3 | 746.7 | 1.82, 1.83 | 11.26 | -0.50 | 1.74 | 2.13 | 85.9 | 0.167 | 0.626 | 0.10 | 0.432 | 0.022 | 1.004 |

The tone bench reads the gain at f0 after PD release 0.10 to 0.18 dB below the AC analysis (-0.30, -0.45 and -0.34 dB against -0.20, -0.27 and -0.24 dB at tt, ss_cold and ff_hot). When bias-ready opens the pseudo-resistor bypass, NB and PB keep the level that their diode lines have at that moment, and at ff_hot the drawn tree parts PB 3.0 mV low and NB 2.1 mV high from diodes that have not yet settled (doc/notes/bias-line-drawn.md). The whole drawn macro, extracted flat, gives -0.18, -0.25 and -0.27 dB on the same bench.

The last run, on a clean clone, ended in SIGNOFF PASS for all five configurations, and signoff/pending, which CI prints, is empty.

![response at the three corners](doc/plots/response.png)

![tone at f0 through wake-up](doc/plots/wake_up.png)

Both plots are drawn by `make plots` from the raw files of the same sign-off run (core extracted).

## Drawn macro

The whole macro is drawn, 1061.0 x 426.4 um (4.52e5 um2), and `make layout` writes it to build/layout/okestag.gds with its three blocks. Each block is drawn by its own Magic script, which places the kit's device generators and wires them. layout/okestag.tcl places the blocks, wires them through a metal4 channel between the bias tree and the core, and labels every port on the macro's edge (pin positions in the datasheet).

![the drawn macro](doc/plots/macro.png)

okestag_core, drawn by layout/okestag_core.tcl, holds the slices in one row of 21 slots, D A2 A1 B2 B1 A1 B1 A2 B1 A1 D B2 A1 B1 A1 A2 B2 A2 A1 B1 D, where A1 and B1 are the FCS1 slices of each section, A2 and B2 the FCS2 slices and D a dummy, so that every group and each section has its centroid at the centre slot. The script stops unless that holds. Each slice draws its 4 followers among its 15 output units in a common-centroid pattern, with a dummy at each end of every quad row, and the unit tails of each polarity lie in the same slot order. The four capacitor arrays are unit cap_mim_m3_1 devices in one block below the slices, C1 of each section between the halves of its C2, inside a ring of dummy units tied to VSS.

Two things in the core's drawing keep the extracted netlist honest. Each MIM unit carries metal4 only over one top-plate contact. Magic's sky130A deck counts metal4 over a MIM plate as capacitance between the plates, which in silicon the top plate screens off and the device model already covers, so a unit from the kit's generator extracts 35.8 fF (4.4 %) too much and this unit 0.2 fF (doc/notes/mim-top-plate.md). The capacitors are therefore centred on the capacitance that silicon will have. The signal buses, slot tracks and quad rows are parted by VCM shields, so each section's input couples 8 to 11 fF into its low-pass node and each low-pass node 16 to 22 fF into its Z node (doc/notes/core-layout.md).

okestag_bias, drawn by layout/okestag_bias.tcl, places the reference and both trim sets as one array of 60 cascoded units, every group point-symmetric about its centre and every row ended by dummies, with the feeders, diode lines, pseudo-resistors, PD and trim logic, bias-ready ramps and wake boost in rows beside it (doc/notes/bias-layout.md). MZNBL keeps its body on NBD in a p-well isolated by a deep n-well. okestag_buffer, drawn by layout/okestag_buffer.tcl, draws its input pair and mirror load as cross-coupled rows of half-width units with end dummies (doc/notes/buffer-layout.md). The macro's floorplan and wiring are in doc/notes/macro-layout.md.

Each drawn block and the macro have a sign-off of their own, which requires zero DRC errors in Magic and in the kit's KLayout deck, an LVS match in netgen, and one row on the extracted netlist at every corner. Figures are from the sign-off runs named in the table.

| run | cell | area (um2) | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `signoff run signoff/okestag_core.toml` | okestag_core | 2.13e5 | f0 of the core, Hz | 992.4 | 850.2 | 1168.6 |
| `signoff run signoff/okestag_bias.toml` | okestag_bias | 1.35e5 | unit source over sink current at mid code | 0.999 | 1.000 | 1.000 |
| `signoff run signoff/okestag_buffer.toml` | okestag_buffer | 3.89e3 | phase margin into 2 pF, deg | 84.9 | 85.3 | 84.6 |
| `signoff run signoff/okestag_macro.toml` | okestag | 4.52e5 | gain at f0 after PD release, dB | -0.18 | -0.25 | -0.27 |

The macro's configuration also runs the kit's antenna rules in Magic on each block and on the macro (benches/antenna.py), and counts no violation on any of them. The bench stops unless the macro's GDS that it checks holds as many devices as the extracted netlist that signoff hands it. Each configuration with a layout fault applies it to a copy and requires it to be caught: one slice's PMOS quad well tied to VDD in the core's script (LVS of the core), and one fixed trim cascode of set A with its gate on CG2 in the bias tree's script (LVS of the bias tree).

## Using it

Two commands do all the set-up on a fresh machine and run the work:

    make tt      # installs the Python packages, netlists the cells, draws the macro, runs every bench at tt
    make test    # installs the Python packages and runs the measurement tests

`make tt` prints every figure and row with its status, and fails only where a bench gives no figure. Longer runs are make targets: `make crossings` runs each block's shortest bench at the four crossings above, `make schematic` reruns the core's benches on its schematic for the datasheet, `make thd-sweep` and `make trim-sweep` run the model's sweeps, `make plots` draws the datasheet curves from the last sign-off run and the pictures of the drawn blocks and macro, and `make layout` writes the GDS of the three blocks and of the macro under build/layout.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45, xschem, Magic, netgen, KLayout, OpenVAF and the SKY130 kit under $PDK_ROOT. `signoff run signoff/okestag.toml` is the sign-off of the macro's rows on the extracted blocks, `signoff run signoff/okestag_macro.toml` that of the drawn macro as one flat netlist with its antenna checks, and okestag_core, okestag_bias and okestag_buffer have one each. The macro's sign-off also applies the two planted circuit faults of tests/faults (trim set A with 13 fixed units, the buffer's inputs swapped), each made alike in a block's schematic and its layout script, to a copy and requires each to fail its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (`.ci/run`) builds the netlists and the layouts, runs the tests and the five sign-offs side by side, and prints the pending list.

## Layout of the sources

| path | contents |
|---|---|
| xschem/ | leaf cells: okestag_fcs (one FCS slice, generated by scripts/fcs_schematic.tcl), okestag_clamp, okestag_bias, okestag_buffer |
| spice/ | okestag_vdta (one VDTA a section, typed out by scripts/vdta_netlist.tcl), okestag_core (capacitor arrays typed out by scripts/core_caps.tcl, and the follower cascode replica) and the macro okestag |
| layout/ | the Magic scripts that draw the core, the bias tree, the buffer and the macro top |
| model/ | okestag.va, the Verilog-A model of the macro, compiled by OpenVAF with `make model` |
| scripts/ | the slice, slice-count and capacitor tables that the netlist generators and the layout script read, the generators, and the table and plot scripts |
| benches/ | ngspice decks (ac, noise, tone, supply, stab, bias, fcs, core, bias_unit, buffer) and their post scripts, the model bench and the antenna bench |
| measure/ | measurement code that reads ngspice raw files and prints figures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases; tests/cases holds the decks and the case generator, and the tests write every raw file at run time; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, plots, and the model sweeps' results under doc/sweeps |
