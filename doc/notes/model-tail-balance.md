# Model gain at f0 high from the fitted plateaus

The first model read 0.25 dB above the transistors at f0 at tt and ss_cold and 0.24 dB below them at ff_hot, while its f0 was within 0.22 % (model bench, build/model/dev2, dev2_ss_cold and dev2_ff_hot). Each section of the model peaked about 0.16 dB high with Q 1.2 % high at tt.

## Cause

The model drew each slice's follower current as the plateau current less the output current, so IOUT + IOUTB at x = 0 was IBp - IBn of the fit, -0.061 nA at tt. The slice sweep reads -0.029 nA, because the fit takes the output conductance into k and the plateaus. FCS2 drains its follower current into the low-pass node, so the false offset moved the model's operating point: VCM - Z sat at -0.75 mV against -0.15 mV in the extracted core, and IN - LA at 1.84 mV against 1.07 mV. The law's HD2 term (nN against nP) turns such an offset into a gm change of about 0.15 % for each 0.1 UT, so gm1/gm2 moved by 1.5 % in the model and by far less in the core.

## Fix

The slice bench's IOUT + IOUTB at x = 0 (the difference of the two tails) is taken from the same DC sweep, and the model adds the part that the fit does not hold to every follower output as the parameter balance (0.64 % of the mean tail current at tt). The model's offsets then match the core within 0.1 mV, and the gain error is +0.15 dB at every corner (build/model/dev3_tt, dev3_ss_cold, dev3_ff_hot). The rest of that error is analysed in the model reference note.
