# Buffer first cuts

- A tail of W/L 24 times the unit (16.8/3.5 um) carried 51 nA instead of 60 nA at tt, because a shorter device carries less current per W/L in weak inversion than the L = 10 um unit. The tail is 20/3 um, 60 um2, and carries 68 nA.
- With the input pair at 4/4 um and the load at 2/4 um, the buffer's own output noise from 10 Hz to 10 kHz was 40.7 uV rms, mostly flicker. An 8/6 um pair and a 2/16 um load give 31 uV.
- A private wrapper that only switches the model section keeps the MIM capacitance nominal, while the sign-off corners move it with the process corner. Load-dependent figures are read from the sign-off corners.
