* Stand-in for gm_fc: g follows the tail current, one pole, RLC z nodes
* g is 10 S per ampere of tail current, so about 5.3 uS at the current where a
* resonator of two stand-ins with 2.1 pF resonates at 400 kHz. The pole lies at
* 4 MHz (1 ohm and 39.789 nF). Each z node is 20 kohm, 1 mH and the bench's
* 0.8 pF, so its loop Q is 20e3 * sqrt(0.8e-12 / 1e-3) = 0.5657.
.subckt gm_fc inp inn zp zn outp outn vcm itail vbp vcp vcn vdd vss
xtail sense itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
vsense sense vss 0
bg vss x i = 10 * i(vsense) * (v(inp) - v(inn))
rx x vss 1
cx x vss 39.789n
gp vss outp x vss 1
gn outn vss x vss 1
rop outp vcm 1g
ron outn vcm 1g
rzp zp vss 20k
lzp zp vss 1m
rzn zn vss 20k
lzn zn vss 1m
.ends gm_fc
