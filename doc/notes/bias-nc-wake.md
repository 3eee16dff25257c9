# Unit sinks overshot while NC came up

With 16 NB diode units and the NC feeder still at 2 units, the unit sink of the bias bench rose to 2.4 times its final current during wake-up at ss_cold, 1.9 times at tt and 1.7 times at ff_hot (bias bench without mismatch, peak of the first unit sink after PD falls, schematic). The committed tree peaked at 0.1 %, 1 % and 7 %. The twelve added NB diode cascodes load NC, and the 5 nA feeder brought NC up 0.2 ms after NB at ss_cold. While NC was low the NB diode could not sink the feeder current, so NB rose above its final level and every sink followed it once NC arrived.

Fix: the NC feeder has 4 units (10 nA), and NC has two diode stacks of 9 x 0.84/10 um, each at 5 nA, so that NC keeps its level and the unit mirrors keep their VDS (0.177 V at ss_cold, as before). NC leads NB again, and the sink peaks at 0.12 %, 2.3 % and 11 % at ss_cold, tt and ff_hot. The bias rows, trim ratios and headroom figures are unchanged within 0.01 %.
