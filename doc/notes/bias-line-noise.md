# Bias diode noise reached every tail coherently

With the bias tree in place the noise bench read 197 uV rms referred to the input at tt and 220 uV at ff_hot, against a limit of 200 (schematic). The noise summary at 1 kHz put 75 % of the output noise power in the bias tree, mostly the NB diode and its feeder. Their noise is mirrored into the ten tail sinks and the buffer tail together, so it adds in amplitude at each Z node, and an FCS passes tail noise straight to its output.

Fix: each mirror gate line (NB and PB) is parted from its diode by a pseudo-resistor of two back-to-back pfet diodes, with the line's own gate capacitance setting a corner of a few Hz. A bypass switch joins line and diode while CLAMPB is low, so power-down and wake-up are unchanged. Every junction on the filtered line sits in a well tied to the diode side, because ngspice's gmin across an NMOS drain junction alone (about 1 pA) would drag the line through a resistance of that size. Noise is now 98 to 120 uV rms over the corners.

The first bypass switches (W = 4 and 2 um) moved the line by their channel charge when they opened, which set the unit source 2.9 % below the unit sink (bias bench at tt). Minimum-size switches bring this to 0.7 %.
