# Model operating point in power-down

A first transient of the model that starts in power-down (PD high, released at 1 ms with a tone running) failed its operating point, and ngspice's transient fallback failed too ("timestep too small"). The deck is the one that the model bench now runs as benches/model_wake.sp, then run by hand against the tt parameters of build/model/dev3_tt.

## Cause

The model opened its IBIAS pin in power-down by scaling the pin's conductance with the enable, as the macro opens its switches. The chip's reference is a current source with a compliance that cuts off only within a few UT of VDD, so the pin became a floating node driven by a current, and Newton's first steps threw it far outside the supply.

## Fix

In power-down the pin is held to VDD through the same conductance, scaled by one less the enable, where the reference's compliance takes its current to zero as it does in the macro. The same run then wakes in 2.03 ms against 2.03 ms for the transistors at tt (tone bench, core extracted), once the slices and the buffer follow the enable directly and only the clamps wait for the bias-ready lag. With the slice currents also on the lag the model woke in 3.04 ms, because its currents then reached 90 % only 2 ms after release, while the macro's unit currents settle before the clamps open. The model bench runs this transient at every corner and prints model_wake_ms.
