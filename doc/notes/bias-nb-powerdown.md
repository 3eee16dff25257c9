# NB floated above VSS in power-down

In power-down the bias bench read NB up to 17 mV at tt in 6 of 30 mismatch samples and 0.106 V at ss_cold without mismatch, against its 10 mV check (`signoff sim signoff/okestag.toml bias --corner tt --samples 30` and `--corner ss_cold --samples 0`, schematic). NBD itself was at VSS. The only path from NB to NBD in power-down was the lvt pfet bypass switch, and a pfet cannot pass a level near VSS: its gate is at VSS, so it falls into weak inversion as NB drops and the line discharges ever more slowly. How far it had fallen 1.7 ms after PD rose followed the switch's threshold, which has about 28 mV sigma at minimum size.

Fix: an nfet of 0.42/0.5 um (MZNBL) joins NB to NBD while PDX is high. Its source and its well are on NBD, in an isolated p-well, because a drain junction to the substrate would leak off the filtered line through the pseudo-resistor. In operation its gate is 0.4 V below its source and it carries no current. NB now reads at most 2.2 uV in power-down at tt and 1.9 uV at ss_cold.

The bias tree is still a schematic. Once it is drawn, MZNBL needs a deep n-well under its p-well.
