# Slot tracks over the gates of another signal

The first extraction of the 21-slot core coupled LA to ZA by 31.5 fF, over the 30 fF that each pair of a section's signal nets may have. IN to LA read 21.0 fF, ZA to LB 21.9 fF and ZB to LB 22.9 fF. In the 13-slot core the same pairs had read 11 to 16 fF.

## Cause

Extractions of one slot alone put all but a few femtofarads of these couplings inside the quad stacks, about 1.6 fF a stack between A and B of an FCS1 slice, and not on the buses or the capacitor array. The slot tracks run on metal2 straight over every quad row, and each gate strip (poly contact, li and metal1 along the whole gate) lies under every track. A track that crosses a row whose gate is on another signal couples to it by about 77 aF a crossing, mostly as fringe from the track's edges onto the strip and the gate. The A track of an FCS1 slice crosses 15 output rows (gate B) in each stack, the B track 4 follower rows, and the follower drain track of an FCS2 slice (the low-pass node) crosses 15 output rows on its Z node. The count per section doubled with the slices. The output units' drains on the OUT track, beside the west end of their own gate strips, add about 70 aF a row between OUT and B.

## Fix

A signal track that would cross rows whose gate is another signal now runs on metal3 over its stack, and a 0.6 um metal2 strip on VCM lies under it over the groups of rows that it does not serve, tied at both ends to the shield lines between follower and output rows. The track comes down to metal2 at the channel end of its stack. The first try without more changes raised IN to LA to 26.6 fF, because the lifted A and B tracks of an FCS1 slice faced each other on metal3 with no shield between them. The VCM tracks of such a slot now have metal3 copies over the stack, which part the lifted tracks as the metal2 VCM tracks part the others. The OUT track also moved 0.19 um west of the pad centre.

| nets | first extraction (pF) | lifted tracks (pF) |
|---|---|---|
| IN, LA | 0.0210 | 0.0077 |
| ZA, LB | 0.0219 | 0.0109 |
| LA, ZA | 0.0315 | 0.0223 |
| ZB, LB | 0.0229 | 0.0159 |

The figures are sums of every capacitor between the two nets in the extracted netlist (`signoff extract signoff/okestag_core.toml okestag_core`).
