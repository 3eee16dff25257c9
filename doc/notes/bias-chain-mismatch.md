# The NB chain set most of the spread of f0

With the bench reference free of mismatch, f0 had 1.30 % sigma at tt over the 30-sample run, against the specification's 1.2 % (`signoff sim signoff/okestag.toml ac --corner tt --samples 30`, core extracted). The bias bench put 1.12 % sigma on the mean of its 20 unit sinks and 0.75 % on the 20 unit sources.

Two runs located the cause. With the mismatch of every bias tree device made negligible in a copy of its netlist, f0 kept 0.51 % sigma, so the chain carried about 1.2 % of the 1.30 %. In single runs without mismatch, 2 % less current in the NB diode moved f0 by -2.4 % and the gain at f0 by -0.4 dB, while 2 % less in the PB diode moved f0 by +0.03 %. The unit sinks set the quads' current, so f0 follows NB alone. Along NB the largest terms were the three stages of four 5/20 units (PM diode, NB feeder and NB diode), two of them pfets, whose threshold spread per unit area is 1.7 times the nfet's.

Fix: the NB feeder and the NB diode each have 12 units, so the feeder carries 30 nA. The PM diode keeps its 4 units, because the load on PM sets how soon NB follows PB after PD falls. Other arrangements were simulated and dropped (bias bench at tt without mismatch, f0 from the ac bench at tt with 30 samples):

| arrangement | f0 sigma | bias_lag | dropped because |
|---|---|---|---|
| 4 units in PM diode, NB feeder and NB diode (before) | 1.30 % | 0.029 ms | |
| trim sets A and B both into an 8-unit PB diode, 16 feeder and 16 NB diode units | 0.68 % | 0.065 ms | NB starts only once the heavily loaded PB line has settled |
| PM diode 8 units, 16 feeder and 8 NB diode units | not run | 0.152 ms | a larger PM diode slows PM |
| 16 feeder and 16 NB diode units | 0.89 % | 0.021 ms | unit sinks overshot during wake-up, and with a faster NC the lag reached 0.063 ms at ss_cold |
| 12 feeder and 12 NB diode units, NC feeder of 4 units (adopted) | 0.79 % | 0.020 ms | |

The slice changed between these runs, so only runs on the same core compare. On the core of the 0.89 % run the committed tree read 1.28 %, and on the core of the 0.79 % run it read 1.07 %, with the gain at f0 at 0.29 dB sigma against 0.22 dB for the adopted sizes. The adopted sizes add 25 nA at tt to the bias tree, which draws 64 nA from VDD, and bias_ready at ss_cold rose from 0.85 to 0.91 ms against the specification's 1.0 ms.
