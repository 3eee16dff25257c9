# Noise analysis at a dead operating point

The first noise bench read 7.3 uV rms referred to the input, far below any estimate. The .noise analysis computes its own operating point, and that failed direct Newton, both gmin steppings and source stepping before falling back to a transient operating point that left OUT at 2 mV and the Z nodes near VSS. The AC analyses of the same deck reached the working state, so the gain looked right while the noise came from a dead circuit.

The cause was `nrd=0 nrs=0` on every MOS instance. ngspice resets the resulting infinite source and drain conductances to 1e3 S, which sit next to node conductances of 1e-12 S. With the instance values left to the kit symbol's default of 0.29/W, the noise analysis converges at the working state (schematic, noise bench at tt).

The noise bench now also checks the analysis: a 1 TOhm probe resistor on the Z node of section B adds a known thermal noise current, and its share of the output noise must agree within 10 % with the AC transfer from a current injected at that node. The check reads 2e-5 % at tt now, and 99.8 % on the dead state.
