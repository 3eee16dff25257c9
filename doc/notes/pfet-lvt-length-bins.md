# pfet_01v8_lvt has no model above L = 20 um

The first FCS slice drew its PMOS quad units as single pfet_01v8_lvt devices of 0.42/40 um. ngspice stopped with "could not find a valid modelname", because the kit's pfet_01v8_lvt bins end at L = 20.2 um.

Fix: every PMOS quad unit is two 0.42/20 um devices in series with a common gate, which behaves as 0.42/40 um in weak inversion. The length is needed because at ff, 1.98 V, 70 C the output device's VSG, which is also its VSD, falls to 0.10 V for a single 0.42/16 um unit at 0.13 nA (DC operating-point run of one diode-connected unit at each corner, schematic).
