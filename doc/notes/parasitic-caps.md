# First capacitor sizes put f0 high

The first core used C1 and C2 from the plan's totals less an assumed 0.8 pF of node parasitics. The core alone at tt (AC run, schematic, development bias lines) put section A at 831 Hz and section B at 1405 Hz, against 748 and 1336 Hz.

Fix: the drawn capacitors were scaled from the measured section pole frequency and Q (f0 goes as 1/sqrt(C1T C2T), Q as sqrt(C2T/C1T)), and were set again after the NMOS quad units were lengthened, because their gates add to both nodes. scripts/core_caps.tcl types out the arrays.
