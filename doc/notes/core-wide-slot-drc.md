# DRC after the wider slots

The first build of the 21-slot core failed DRC in two places (`signoff run signoff/okestag_core.toml --only drc`).

## Latch-up tap distance

Magic reported 240 errors "N-diff distance to P-tap must be < 15.0um (LU.2)" on the east ends of the NMOS quad rows. The p-tap strip of an NMOS stack lies at the west end of its 15 um rows, so the east pads sit 15.9 um from it. In the 13-slot core the next slot's strip was 11 um away, but the series PMOS units widened the slot pitch from 27.5 to 32.0 um and moved it out of reach. Each slot now has a second p-tap strip at its west edge beside the NMOS stack, joined to the tail strip, 1.5 um from the last quad rows of the slot before.

## Metal5 and via4 spacing at short riser jogs

KLayout reported m5.2 and via4.2 errors, and Magic met5.2, in the top dummy row of the capacitor array, where a gap track jogs to its riser. Where the riser lay less than 3.2 um from the gap (1.4 um for gap 15, 2.6 um for gap 6), the two via4 pads of the metal4 jog came closer than the 1.6 um metal5 spacing. Such a short jog now stays on metal5, as one 1.6 um bar that reaches 0.8 um past both verticals, so that no corner of it is narrower than the metal5 width.
