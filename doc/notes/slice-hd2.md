# Second harmonic of the slice

Every slice holds 4 followers against 15 output units on each side, so the cubic term of each half cancels and HD3 stays near 0.05 %. The second-order terms of the two halves cancel only when nN equals nP, and the slice fit reads nN 1.34 and nP 1.99 at tt. The relative HD2 of a slice goes as 1/nN - 1/nP, so the tone bench's THD is nearly all HD2.

Neither slope factor can be moved far by sizing. pfet_01v8_lvt reads n between 1.996 and 2.012 from 0.42 to 1.26 um of width at L = 20 um, and nfet_01v8_lvt rises only from 1.28 (2/15 um) to 1.41 (0.42/20 um). The halves must also carry one unit current and one ratio k, or the slice would push a DC current into Z. HD2 therefore stays, and THD for a 30 mVpp input misses the 1 % stretch goal.

| corner | THD, nmos 2/15 um, Q 1.8 | THD, nmos 0.5/15 um, Q 1.51 |
|---|---|---|
| tt | 2.02 % | 1.87 % |
| ss_cold | 2.22 % | 2.05 % |
| ff_hot | 1.82 % | 1.62 % |

Figures are from the tone bench on the extracted core (build/slice/tone_tt0, tone_ss_cold0, tone_ff_hot0 before, tone_tt11, tone_ss_cold11, tone_ff_hot11 after). The lower Q lowers the swing at the low-pass nodes, and the higher nN flattens the slice. An nmos unit of 0.42/20 um gave 1.74, 1.89 and 1.53 % (tone_tt10 and its corners), but raised the gain spread at ss_cold from 0.223 to 0.241 dB, so it was not kept.
