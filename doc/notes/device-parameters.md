# Kit device corners found on the way

- pfet_01v8 has no model at L = 30 um, and nfet_01v8 at W = 0.42, L = 20 um evaluates to NaN on the first Newton step at the ss corner, so the whole operating point failed at ss. Stacks now use segments of L = 10 um.
- A `.param` named `ln` clashes with ngspice's ln() function.
- `>` inside a `let` of a `.control` block is output redirection. Comparisons are written `gt` and `lt`.
- A source written as `dc 0 pulse(...)` makes a transient start from the dc value, so a bench meant to start in power-down started active. PD pulses carry no dc value.
- With trapezoidal integration the nA mirror currents of the bias bench kept an offset of about 0.9 % once the time step grew. The bias bench integrates with gear.
