# FCS fit reads an effective k

The fit of one slice's DC transfer (fcs bench) reads k between 6 and 9 % below the drawn 4/15, and its value moves with the sweep span (8.2 % below at +-0.3 V, 6 % at +-0.2 V, tt). The ideal weak-inversion law has no slope on its plateaus, so the fit takes the output conductance into k. The row fcs_ratio therefore no longer reads the fit. It reads the quad units' drain currents (see the note on the slice current ratio), and the fit gives only the slope factors and the law's gm.

Two faults of the first fit were found on synthetic curves: a plateau check that failed good sweeps at 70 C, where a side with n = 2 keeps 10 % of the centre slope at 0.3 V, and a false minimum with k above 1, where the two sides can trade places. The plateau check now allows 25 % of the centre slope, and k is bounded at 1.
