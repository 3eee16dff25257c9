Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and it was fixed before the first circuit. A second reading of the plan later added case V1. The first cut was then simulated over corners and mismatch and read again, which gave cases F1 to F8 below, together with three rows that the first cut had left open.

Unless a row says otherwise, figures come from ``signoff run signoff/okestag.toml`` at tt, ss_cold and ff_hot, with the 30-sample mismatch runs of the ac bench at tt, ss_cold and ff_hot. In that run the filter core (both VDTAs, their unit tails, the capacitor arrays and the clamps) is simulated as Magic extracts it from the drawn layout, capacitance only, while the bias tree and the buffer are schematics. The fcs and bias benches simulate their block's schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - R1
     - FCS1 followers drained to the rails see 1.2 V of VDS against 0.3 V on their output devices, so DIBL raises k by 10 to 20 % and gm1 by 8 %.
     - major
     - FCS1 followers drain into VCM, so every quad device has the same VDS. Their DC currents cancel at VCM.
     - Row fcs_ratio (fcs bench, schematic slice): the quad units' drain currents give the drawn 4/15 exactly at every corner with the drains at VCM. In the macro's operating point (ac bench) Z and the low-pass nodes sit within 1.3 mV of VCM at every corner, so the slices work at that point.
   * - R2
     - An output device has VDS equal to VGS. At ff, 1.98 V, 70 C a short pfet_01v8_lvt unit leaves saturation and loads Z.
     - major
     - One current density for every FCS: every FCS is built of identical slices of two 2.5 nA units a side. PMOS quad units are pfet_01v8_lvt 0.42/20 um.
     - Rows quad_vds and source_headroom (ac bench). quad_vds reads 0.156 V at ff_hot and source_headroom 0.311 V at ss_cold, the two ends that bound the PMOS current density.
   * - R3
     - The two slope factors differ, so HD2 is not cancelled and THD is 1.2 to 2 %.
     - major
     - gm is taken from the slice's DC fit (nN and nP per side), and THD is budgeted at 1.6 %.
     - Row thd (tone bench): 1.63 to 2.05 % over the corners, HD3 under 0.08 %. The fcs bench fits nN 1.34 and nP 1.99 at tt. See also the THD row of the second table.
   * - R4
     - Clamps released before both bias polarities are up pull Z down and stretch the wake-up.
     - major
     - The clamps are released by bias-ready, which needs a unit source and a unit sink to have ramped their capacitors.
     - Rows wake (1.72 to 2.36 ms), bias_ready and bias_lag (bias bench). The NMOS and PMOS lines cannot have the same chain depth, since a PMOS diode line needs a sinking feeder. The lag between them is at most 0.020 ms.
   * - R5
     - Node parasitics of the matching-sized quads were undercounted, putting f0 low by 6 %.
     - minor
     - The drawn capacitors are set from the measured section poles and Q of the extracted core.
     - ac bench section figures fa_hz, qa, fb_hz, qb on the extracted core: 736 Hz and 1337 Hz at tt, Q 1.51 for both (see F3). The core bench reads f0 987 Hz extracted against 1077 Hz on the core's schematic without estimated loads at tt.
   * - R6
     - The mismatch budget left out the quads.
     - minor
     - PMOS quad units are 8.4 um2 and NMOS units 7.5 um2, 4 and 15 of each a side, in three or two parallel slices per FCS, and the shared chain of the bias tree is sized for the spread (F2).
     - Rows f0_mismatch, 974 to 1003 Hz over 30 samples at tt, and f0_sigma (F2).
   * - R7
     - Power-down current read from the bench's own supply includes the bench PTAT mirror.
     - minor
     - Supply figures come from 0 V sources in series with the VDD and IBIAS pins.
     - Row pd_current (supply bench): 0.36 nA at ff_hot.
   * - R8
     - The noise budget counted an FCS as twice the noise of a 1/gm resistor.
     - minor
     - Budget restated. The diode chain's noise, mirrored coherently into all ten tails, was found to dominate, so the NB and PB mirror gate lines are filtered by pseudo-resistors.
     - Row noise (noise bench with its adjoint check): 67 to 81 uV rms. Before the filter it read 197 uV at tt and 220 uV at ff_hot on the first cut.
   * - R9
     - MIM spread alone exceeds the stretch window, so the stretch row cannot be met before trim.
     - minor
     - None before trim. The stretch row is printed as unmet.
     - Row f0_stretch: 846 Hz at ss_cold and 1165 Hz at ff_hot, printed as missed.
   * - V1
     - VCM carries the FCS1 follower signal currents. With a soft VCM source both sections are disturbed, while a stiff bench VCM hides it.
     - major
     - The VCM pin is specified for a source impedance of at most 50 kOhm over 10 Hz to 10 kHz, and every bench feeds VCM through 50 kOhm.
     - Row vcm_ripple (ac bench): VCM moves by 1.43 to 1.60 % of the input at 1 kHz. Every row above was taken with the 50 kOhm source.

Second review
-------------

The figures of this table and the one above come from the sign-off run of the 13-slot core with its sections at Q 1.51, before the third review. The third table gives the present design's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - F1
     - The benches' PTAT mirror was drawn in the mismatch run like every other device. IBIAS had 2.84 % sigma and most of the spread of f0 followed it.
     - major
     - The reference in the benches is a behavioural PTAT current source with the knee and 20 V Early voltage of a weak-inversion mirror, so it draws no mismatch.
     - The ac bench prints ibias_na. Its sigma over 30 samples at tt is 0.0001 nA (``signoff sim signoff/okestag.toml ac --corner tt --samples 30``). The ac deck of the sign-off run, rerun at tt with the reference scaled by 0.8 and 1.2, moves f0 by -18.9 % and +18.6 %.
   * - F2
     - The shared mirror chain set the macro's own f0 spread. Three of 30 samples fell below 800 Hz at ss_cold.
     - major
     - The NB feeder and the NB diode have 12 units each instead of 4, since f0 follows NB alone. The NC feeder and diode were sped up to keep the wake-up clean.
     - Rows f0_sigma, 0.78 % at tt, and f0_extremes, 834 to 861 Hz at ss_cold and 1151 to 1182 Hz at ff_hot over 30 samples each. The bias bench reads 0.73 % sigma on the mean of 20 unit sinks, down from 1.12 %.
   * - F3
     - The quads' gate capacitance floats between the slice inputs and couples the section input into the low-pass node, so the cascade passed f0 well below 0 dB.
     - major
     - The NMOS quad units, which carried half of the floating capacitance, are 0.5/15 um instead of 2/15 um. Both sections run at Q 1.51 instead of 1.84 with the designed spacing, which restores 0 dB at f0 and keeps the bandwidth at 0.8 f0. The skirts an octave from f0 are then 10.1 dB down against the 11.3 dB of the Butterworth response.
     - Row gain_f0: +0.12, +0.12 and -0.05 dB at tt, ss_cold and ff_hot. The fcs bench prints cf_pf, 0.103 pF a slice at tt. The ac bench prints atten_low_db and atten_high_db, 10.1 dB at tt.
   * - F4
     - The n-well of each PMOS quad adds its capacitance to the slice source node once extracted.
     - major
     - The slice schematic carries the drawn well area from the layout script, 643 um2 at 120 aF/um2, until the core is drawn. The drawn core's schematic drops the estimated loads.
     - Row gain_f0 and its sigma on the extracted core.
   * - F5
     - The quads and tails floor the spread of the gain at f0.
     - minor
     - The spread was split by device family. The bias tree's PB to NB ratio sets most of it, through the input offset that it gives FCS1, and the 12-unit NB stages reduce it.
     - Row gain_f0_sigma: 0.224 dB at tt. At ss_cold the same run reads 0.242 dB, which no row judges.
   * - F6
     - Patches to the core's schematic alone would be caught only by LVS once the core is drawn.
     - minor
     - The layout fault patches the layout script. The circuit faults go into blocks that stay schematic or into the slice table that both generators read.
     - ``signoff run signoff/okestag_core.toml``: well_to_vdd is caught by LVS. ``signoff run signoff/okestag.toml``: trim_set_a_13 (trim set A with 13 fixed units) fails bias_polarity at every corner, 0.941 to 0.944, and buffer_inputs_swapped fails function at every corner, -57 to -91 dB. On the model bench at tt (``signoff sim signoff/okestag.toml model --corner tt`` on a copy with the patch applied), trim_set_a_13 moves model_gain_f0_db from +0.27 to +1.25 dB and the model's wake-up from 2.03 to 1.01 ms, while model f0 moves by 0.3 %, so the model follows the fault through the bias tree's unit currents.
   * - F7
     - Ten slices in ten slots have no common centroid.
     - minor
     - Eleven slice slots with a dummy at the centre, and a dummy at each end of the row: D A1 B1 A2 B2 B1 D A1 B2 A2 A1 B1 D. The tails sit in the same slots.
     - The layout script stops with an error unless every group is centred on slot 6. DRC is clean in Magic and KLayout and netgen matches the core.
   * - F8
     - ``make tt`` stopped at the first missed row in a fresh clone.
     - minor
     - Every bench runs to the end and prints each figure with its status. Only a bench that gives no figure fails.
     - ``make tt`` in a fresh clone with an empty HOME exits 0 and prints every row.
   * - Q
     - quad_vds read 0.148 V at ff_hot against 0.15 V.
     - minor
     - The slice uses one 0.42/20 um PMOS unit at two tail units of current in place of two 0.42/20 um units in series at one tail unit, the same current density.
     - Row quad_vds: 0.156 V at ff_hot, with source_headroom 0.311 V at ss_cold. The margin is 6 mV, and a denser PMOS would cost the headroom at ss_cold.
   * - K
     - fcs_ratio read the fit of the slice transfer, which takes the output conductance into k.
     - minor
     - The fcs bench saves every quad unit's drain current at the operating point and compares the follower and output sums of each side with 4/15.
     - Row fcs_ratio: 0 % at every corner, as drawn. The fit stays for the slope factors.
   * - T
     - HD2 from the unequal slope factors of the two halves gives most of the THD.
     - minor
     - No sizing moves the slope factors far: pfet_01v8_lvt reads n 2.00 to 2.01 from 0.42 to 1.26 um of width, and nfet_01v8_lvt at most 1.41. Three slices were tried: NMOS 2/15 um units gave 2.02 % at tt, 0.5/15 um with Q 1.51 gave 1.87 %, and 0.42/20 um gave 1.74 % but raised the gain spread at ss_cold.
     - Stretch row thd_stretch, at most 1 %: 1.63 to 2.05 %, printed as missed. The specification's 3 % row holds.

Third review
------------

The signed-off macro was then read as a chip team would at its design review: the clean clone's sign-off run, the extracted core netlist, the sections' fits, the plots, the layout script, and one MIM unit extracted alone. Its findings G1 to G4, G8 and G9 are below. G5 to G7 concern the heart band, which is not built yet. Case P was found while the repairs were simulated. The G4 row's figures come from the run that drew the whole macro, the others from the run before it, with the bias tree and buffer still schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - G1
     - The sections ran at Q 1.51 instead of the 1.84 of the Butterworth transform, which hid part of the peak-gain loss and left the skirts 10.1 dB down an octave from f0 against 11.3 dB. The drawn core coupled each section's input into its low-pass node by wire (IN to LA 0.127 pF, ZA to LB 0.131 pF).
     - major
     - Both sections at Q 1.84 with fb/fa = 1.785. The signal buses, slot tracks and quad rows of the core are parted by VCM shields, and no top-plate track crosses another node's capacitor.
     - Rows q_section_a, q_section_b, section_spacing, skirt_low and skirt_high (ac bench, extracted): Q 1.84 and 1.85 at tt, 1.80 to 1.86 over the corners, fb/fa 1.767 to 1.790, skirts 11.34 to 11.52 dB down. The extracted couplings are IN to LA 7.7 fF, ZA to LB 10.9 fF, LA to ZA 22.3 fF and ZB to LB 15.9 fF (doc/notes/core-layout.md).
   * - G2
     - The core's capacitors were sized against 35.8 fF a unit that Magic's deck counts between metal4 and the MIM bottom plate, which the device model already covers, so f0 in silicon would run 4.5 % above the sign-off figure.
     - major
     - Each MIM unit is drawn from the kit's layers with metal4 only over one top-plate contact, which leaves 0.2 fF a unit. The capacitors were re-centred on the extracted core.
     - The one-unit extraction in doc/notes/mim-top-plate.md: 35.84 fF before, 0.198 fF after. Row f0 (extracted): 992.4 Hz at tt, 850.2 Hz at ss_cold and 1168.6 Hz at ff_hot, and f0_extremes 841 to 1185 Hz over 30 samples at ss_cold and ff_hot.
   * - G3
     - Thin margins where no row looked: quad_vds 0.156 V at ff_hot, bias_ready 0.91 ms at ss_cold, and the gain spread 0.242 dB at ss_cold where its row judged only tt.
     - minor
     - Each PMOS quad unit is two 0.42/14 um devices in series, denser than one 0.42/20 um unit. The bias-ready ramps are MOS capacitors, which do not follow the MIM corner. gain_f0_sigma is judged at every corner, and section A has twice the slices.
     - Rows quad_vds 0.167 V at ff_hot, source_headroom 0.304 V at ss_cold, which leaves 1 % in hand (doc/notes/pmos-quad-length.md), bias_ready 0.839 ms at ss_cold and 0.476 ms at ff_hot (bias bench loaded with the core's 37 units a polarity) and gain_f0_sigma 0.190, 0.205 and 0.170 dB at tt, ss_cold and ff_hot.
   * - G4
     - Only the core was drawn. The bias tree and the buffer were schematics, so the macro could not be placed on a chip, MZNBL's body sat on NBD with no isolated well, and no antenna rule was checked anywhere.
     - minor
     - Both blocks are drawn by their own Magic scripts, the reference and trim sets as one common-centroid array with end dummies, and the buffer's pair and load as cross-coupled rows. MZNBL sits in a p-well isolated by a deep n-well. layout/okestag.tcl places and wires the three blocks and brings every port to the edge. Magic's antenna check with the kit's rules runs on each block and on the macro.
     - The configurations okestag_bias, okestag_buffer and okestag_macro (DRC clean in Magic and KLayout, LVS match): ip_ratio 0.999 to 1.000, phase margin 84.6 to 85.3 deg, and the whole macro's gain at f0 after PD release -0.18 to -0.27 dB, every figure extracted. Rows antenna_core, antenna_bias, antenna_buffer and antenna_macro count no violation. Every row of okestag.toml now simulates the three blocks extracted. MZNBL with its body on VSS was tried and drained NB through its drain junction (trim_low 0.839, doc/notes/bias-layout.md).
   * - G8
     - Q 1.84 with 0 dB at f0 needs the section peaks to multiply to 2.17, and gm1 was bound by VCM, which took FCS1's follower signal current.
     - major
     - Each FCS1 follower drains into a cascode to its rail whose gate is set by a replica on VCM, so the follower drains stay at VCM and VCM carries no signal current. Section A has six FCS1 and four FCS2 slices (1.5), section B five and three (5/3).
     - Rows vcm_ripple 0.08 to 0.13 % of the input, against 1.43 to 1.60 % before, and gain_f0 -0.18, -0.25 and -0.22 dB at tt, ss_cold and ff_hot. The section peaks read 3.00 and 3.57 dB at tt on the extracted core, against 3.52 and 4.44 dB for gm1/gm2 (doc/notes/butterworth-sections.md).
   * - G9
     - The budgets contradicted each other: Q and spacing budgets that allowed a skirt miss, and THD and power budgets below the reviewed figures.
     - minor
     - Q 1.80 to 1.90, fb/fa within 2 % of 1.785 and the skirts on their own rows. THD is budgeted at 2.2 % and power at 0.35 uW.
     - Rows thd 1.52 to 1.67 % and power 0.403 uW at tt. The power budget is passed, because the core has 18 slices of 5 nA against 10, which section A's gain spread needs. The limit is 1.1 uW.
   * - P
     - With 18 slices each mirror gate line carries 37 units, and the PB line was still slewing when bias-ready opened the bypass. PB stayed 4.7 mV above its diode behind the pseudo-resistor, the PMOS tails ran 12 % low, and the tone bench read the gain at f0 about 1 dB above the AC figure.
     - major
     - The bias bench carries the core's load. A wake boost, ended by a comparator with hysteresis, sinks extra current from PBD while NB comes up, and a second diode pair joins PBD until bias-ready. The bias-ready ramps are 8/5 um MOS capacitors.
     - Rows function and gain_f0: the tone bench reads -0.26, -0.28 and -0.35 dB against -0.18, -0.25 and -0.22 dB from the AC analysis at tt, ss_cold and ff_hot. doc/notes/bias-line-settling.md gives the figures. PB is still 1.5 mV off its diode at ff_hot when the bypass opens.
   * - S
     - Power-up with PD low, or IBIAS after PD falls, fails wake-up, and TRIM changed with PD low keeps the old f0 for seconds.
     - minor
     - The datasheet states the order.
     - No bench, since every bench starts from PD high.
