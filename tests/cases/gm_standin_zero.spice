* Stand-in for gm_fc: g follows the tail current, one zero, RLC z nodes
* g is 10 S per ampere of tail current, as in gm_standin_pole.spice. The zero lies
* at 4 MHz. A copy of the main path's voltage drives 39.789 nF, whose current is
* added to each output through a current-controlled source, so neither the main
* path nor the outputs carry extra load. The z nodes are those of the pole stand-in.
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
xtail sense itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
vsense sense vss 0
bg vss x i = 10 * i(vsense) * (v(inp) - v(inn))
rx x vss 1
ed xd vss x vss 1
cd xd dsense 39.789n
vdsense dsense vss 0
gp vss outp x vss 1
gn outn vss x vss 1
fp vss outp vdsense 1
fn outn vss vdsense 1
rop outp vcm 1g
ron outn vcm 1g
rzp zp vss 20k
lzp zp vss 1m
rzn zn vss 20k
lzn zn vss 1m
.ends gm_fc
