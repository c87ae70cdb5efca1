* R2 two-node case, a test input written directly rather than by drylad.ideal
* The cell's gm input is tied to ground, so only its z inputs act on the floating
* Cu of 1 pF. Each z input gets 0.1 pF from one side of the source pair, which is
* k = 0.1 / (2 * 1) = 0.05, so outp - outn over inp - inn reads 0.05 at every
* frequency. The same k written as k Cu per side (0.05 pF) would read 0.025.

* Ideal cell
.subckt gm_ideal inp inn zp zn outp outn
Gp 0 outp inp inn 5.000000000000e-06
Gn 0 outn inn inp 5.000000000000e-06
Vzp zp 0 0
Vzn zn 0 0
Fp 0 outp Vzp 1
Fn 0 outn Vzn 1
.ends gm_ideal

.subckt r2_two_node_ideal inp inn outp outn

* Source pair following inp and inn
Vsourcep v1p inp 0
Vsourcen v1n inn 0

* Cell with its input tied
Xcell 0 0 zp zn outp outn gm_ideal
Cfloating outp outn 1.000000000000e-12

* Coupling pair
Ccouplingp v1p zp 1.000000000000e-13
Ccouplingn v1n zn 1.000000000000e-13
.ends r2_two_node_ideal
