# Section peak gain below gm1/gm2

With gm1/gm2 = 3/2 each section should peak at 1.5 (3.52 dB). The first core (NMOS quad units 0.5/5 um) peaked at 3.09 dB for section A and 2.55 dB for section B in the AC run of the core alone at tt with development bias lines, so the cascade read -1 dB at f0.

The NMOS output units had gm/gds of about 110 (operating point of one slice at tt), which puts about 2.7 nS of output conductance on each Z node against a gm2 of 40 nS. Lengthening the NMOS units to 0.5/15 um raised section A's peak by only 0.05 dB, so output conductance is not the whole loss. The remaining loss grows with the section frequency. One likely cause, not yet confirmed, is the gate-source capacitance of the FCS1 output devices, which couples VP into the low-pass node through the common source node. Lengthening the PMOS quad units to 0.42/50 um in effect cost section B another 0.3 dB of peak gain and moved its Q from 1.84 to 1.79 (ac bench at tt), which points the same way. The cascade passes f0 at -1.36 dB at tt and -1.50 dB at ss_cold (tone bench), inside the function rows.

The gate capacitance was later confirmed as the cause, and the nmos quads turned out to carry half of it. The note on the gain at f0 gives the figures and the fix.
