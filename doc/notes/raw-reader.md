# ngspice raw files that the first reader refused

Three kinds of real ngspice 45 raw file broke the first reader, found by reading files written by ngspice itself.

- A batch raw file (`ngspice -b -r`) leaves the imaginary part of the AC frequency unset, so it holds leftover memory. The reader now takes only the real part of the scale of a complex plot. tests/cases/rc_batch.cir keeps the case.
- `write FILE v(a) all` writes v(a) twice. Copies that agree are merged, and copies that differ raise.
- A point count that is too high could read into the next plot's header. A plot must now start with `Title:` and hold only known header lines.

A `.save` line in a deck that runs `noise` from `.control` leaves the noise plot empty, so noise benches carry no `.save`.
