# PMOS quad length between quad VDS and source headroom

Every output device has VDS equal to its VGS, and the pmos quad sets both ends: its VSG is least at ff_hot, where it is the least quad VDS, and largest at ss_cold, where it leaves the least headroom to the unit source above it. The quad_vds row needs 0.15 V (0.165 V with a tenth in hand) and source_headroom 0.30 V.

The pmos unit can only grow denser by length, since 0.42 um is the narrowest width and the current is fixed by the tails. pfet_01v8_lvt has no bin above L = 20 um, so longer units are two devices in series. The threshold also moves with the bin, so the figures do not follow the length alone.

| pmos unit | quad VDS at ff_hot | source headroom at ss_cold |
|---|---|---|
| 0.42/20 um | 0.156 V | 0.311 V |
| 2 x 0.42/12 um | 0.157 V | 0.314 V |
| 2 x 0.42/14 um | 0.167 V | 0.304 V |
| 2 x 0.42/16 um | 0.176 V | 0.295 V |
| 2 x 0.42/20 um | 0.190 V | 0.281 V |

Figures are from the ac bench on the schematic with no mismatch (`signoff sim signoff/okestag.toml ac --corner C --schematic --samples 0`). Two 0.42/14 um devices in series are the only length that meets both, with 11 % of quad_vds in hand and 1 % of source_headroom. The series unit also has 40 % more gate area than the single 0.42/20 um unit, which lowers the spread of kp.
