Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and it was fixed before the first circuit. A second reading of the plan later added case V1. Figures below come from the schematic (every leaf cell from its xschem netlist, no layout extracted). The sign-off run is ``signoff run signoff/okestag.toml`` at tt, ss_cold and ff_hot, with the 30-sample mismatch run of the ac bench at tt. The crossing runs were made once outside CI, with ``signoff sim`` on a copy of the configuration that adds the corners ss 1.62 V 70 C, ff 1.62 V 0 C, ss 1.62 V 0 C with low MIM capacitance, and ff 1.98 V 70 C with high MIM capacitance.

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
     - Row fcs_ratio (fcs bench, fit of one slice's DC transfer, schematic). The fit reads k 8 % below 4/15 at tt because it takes the output conductance into k, so the row is open in signoff/pending. Rows f0 and function hold at every corner.
   * - R2
     - An output device has VDS equal to VGS. At ff, 1.98 V, 70 C a short pfet_01v8_lvt unit leaves saturation and loads Z.
     - major
     - One current density for every FCS: every FCS is built of identical slices at 2.5 nA a side. PMOS quad units are 0.42/40 um in effect (two 0.42/20 um in series).
     - Rows quad_vds and source_headroom (ac bench). quad_vds reads 0.148 V at ff_hot against 0.15 V and is open; source_headroom reads 0.316 V at ss_cold.
   * - R3
     - The two slope factors differ, so HD2 is not cancelled and THD is 1.2 to 2 %.
     - major
     - gm is taken from the slice's DC fit (nN and nP per side), and THD is budgeted at 1.6 %.
     - Row thd (tone bench): 1.56 to 1.81 % over the corners, HD3 under 0.07 %. The fcs bench fits nN 1.30 and nP 2.01 at tt.
   * - R4
     - Clamps released before both bias polarities are up pull Z down and stretch the wake-up.
     - major
     - The clamps are released by bias-ready, which needs a unit source and a unit sink to have ramped their capacitors.
     - Rows wake (1.74 to 2.31 ms), bias_ready and bias_lag (bias bench). The NMOS and PMOS lines cannot have the same chain depth, since a PMOS diode line needs a sinking feeder; the lag between them is 0.02 ms.
   * - R5
     - Node parasitics of the matching-sized quads were undercounted, putting f0 low by 6 %.
     - minor
     - The drawn capacitors were set from the measured section poles and Q of the schematic.
     - ac bench section figures fa_hz, qa, fb_hz, qb: 748 Hz and 1329 Hz at tt, Q 1.83 and 1.84. The extracted comparison waits for the layout.
   * - R6
     - The mismatch budget left out the quads.
     - minor
     - PMOS quad units are 16.8 um2 and NMOS units 7.5 um2, 4 and 15 of each a side, in three or two parallel slices per FCS.
     - Row f0_mismatch: 923 to 1073 Hz over 30 samples at tt.
   * - R7
     - Power-down current read from the bench's own supply includes the bench PTAT mirror.
     - minor
     - Supply figures come from 0 V sources in series with the VDD and IBIAS pins.
     - Row pd_current (supply bench): 0.26 nA at ff_hot.
   * - R8
     - The noise budget counted an FCS as twice the noise of a 1/gm resistor.
     - minor
     - Budget restated. The diode chain's noise, mirrored coherently into all ten tails, was found to dominate, so the NB and PB mirror gate lines are filtered by pseudo-resistors.
     - Row noise (noise bench with its adjoint check): 98 to 120 uV rms. Before the filter it read 197 uV at tt and 220 uV at ff_hot.
   * - R9
     - MIM spread alone exceeds the stretch window, so the stretch row cannot be met before trim.
     - minor
     - None before trim. The stretch row is printed as unmet.
     - Row f0_stretch: 866 Hz at ss_cold and 1152 Hz at ff_hot.
   * - V1
     - VCM carries the FCS1 follower signal currents. With a soft VCM source both sections are disturbed, while a stiff bench VCM hides it.
     - major
     - The VCM pin is specified for a source impedance of at most 50 kOhm over 10 Hz to 10 kHz, and every bench feeds VCM through 50 kOhm.
     - Row vcm_ripple (ac bench): VCM moves by 0.73 to 0.83 % of the input at 1 kHz. Every row above was taken with the 50 kOhm source.
