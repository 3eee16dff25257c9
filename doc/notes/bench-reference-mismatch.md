# The benches' reference current carried mismatch of its own

The first benches fed IBIAS from a pfet_01v8 mirror of 2/20 um, built from the kit's device so that the pin saw a real output impedance. In the mismatch run that mirror is drawn like every other device, and it gave IBIAS 2.84 % sigma at tt. About 81 % of the spread of f0 in that run followed IBIAS, so the run measured the bench, not the macro.

Fix: the reference is now a behavioural current source in the harness, PTAT at 10 nA at 27 C, with the compliance knee of a weak-inversion mirror (saturated within about 0.1 V of VDD) and a 20 V Early voltage. It draws no mismatch. The ac bench prints the current that reaches the pin (ibias_na), and its sigma in the 30-sample mismatch run at ff_hot was 0.0003 nA (`signoff sim signoff/okestag.toml ac --corner ff_hot --samples 30`, schematic).

The chip's own reference is outside the macro, so its mismatch adds to the spread that the trim must cover. f0 follows IBIAS in proportion (see Trim in the README).
