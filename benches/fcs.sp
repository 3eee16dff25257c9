okestag floating current source slice, operating point, floating capacitance and dc transfer
.include ../build/xschem/okestag_fcs.spice
.include harness.spice

xbias vdd 0 ibias pd trim2 trim1 trim0 nb nc pb pc pdb clamp clampb okestag_bias

* one slice, output and follower drains held at VCM
xslice a b out outbn outbp nb nc pb pc vdd 0 okestag_fcs
va a vcm_src dc 0 ac 1
vb b vcm_src dc 0
vout out vcm_src dc 0
voutbn outbn vcm_src dc 0
voutbp outbp vcm_src dc 0

vpd pd_src 0 0

* quad unit drain currents for the follower to output ratio
.option savecurrents

.control
set num_threads=1
* the three plots go into one raw file, which must start empty
shell rm -f fcs.raw
set appendwrite
op
write fcs.raw

* current into B with A driven reads the floating capacitance between them
ac lin 1 1k 1k
write fcs.raw i(vb) v(a)

dc va -0.3 0.3 5m
let iout = vout#branch
let ioutb = voutbn#branch + voutbp#branch
settype current ioutb
write fcs.raw iout ioutb
.endc
.end
