* Stand-in for gm_fc: g follows the tail current, no pole, lossy outputs, RLC z nodes
* g is 10 S per ampere of tail current, as in gm_standin_pole.spice, with no pole or
* zero. Each output has 10 Mohm to vcm, 50 nS across the outputs, so a resonator of
* two of these reads a lead of 50 nS / g. The z nodes are those of the pole stand-in.
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
xtail sense itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
vsense sense vss 0
bg vss x i = 10 * i(vsense) * (v(inp) - v(inn))
rx x vss 1
gp vss outp x vss 1
gn outn vss x vss 1
rop outp vcm 10meg
ron outn vcm 10meg
rzp zp vss 20k
lzp zp vss 1m
rzn zn vss 20k
lzn zn vss 1m
.ends gm_fc
