* gm_fc transconductance, supply current, output and z-input resistance

* Bias generator, one per copy so that the AC sources of one copy never reach another.
* The reference devices match device.tail, device.regulator_load and device.sink of the
* cell at 1:1, 1:1 and 1:3.
.subckt gmbias itail vbp vcp vcn vdd vss
xtail itail itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
itail itail vss 1u
xvbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u ng=1
ivbp vbp vss 0.2u
xvcp1 vc1 vc1 vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xvcp2 vcp vcp vc1 vdd sg13_hv_pmos w=1u l=1u ng=1
ivcp vcp vss 0.2u
xvcn vcn vcn vss vss sg13_hv_nmos w=1u l=10u ng=1
ivcn vdd vcn 0.2u
.ends gmbias

vcm vcm 0 1.4

* Copy 1: short-circuit g and supply current
vdd1 vdd1 0 {vdd}
xb1 it1 vbp1 vcp1 vcn1 vdd1 0 gmbias
vip1 inp1 0 dc 1.4 ac 0.5
vin1 inn1 0 dc 1.4 ac -0.5
vop1 outp1 hp1 0
von1 outn1 hn1 0
chp1 hp1 vcm 1
chn1 hn1 vcm 1
czp1 zp1 0 1.3p
czn1 zn1 0 1.3p
vdut1 vdut1 0 {vdd}
xdut1 inp1 inn1 zp1 zn1 outp1 outn1 vcm it1 vbp1 vcp1 vcn1 vdut1 0 gm_fc

* Copy 2: differential output resistance
vdd2 vdd2 0 {vdd}
xb2 it2 vbp2 vcp2 vcn2 vdd2 0 gmbias
czp2 zp2 0 1.3p
czn2 zn2 0 1.3p
iop2 0 outp2 dc 0 ac 0.5
ion2 0 outn2 dc 0 ac -0.5
xdut2 vcm vcm zp2 zn2 outp2 outn2 vcm it2 vbp2 vcp2 vcn2 vdd2 0 gm_fc

* Copy 3: z-input impedance with the outputs held at AC ground
vdd3 vdd3 0 {vdd}
xb3 it3 vbp3 vcp3 vcn3 vdd3 0 gmbias
chp3 outp3 vcm 1
chn3 outn3 vcm 1
czp3 zp3 0 1.3p
czn3 zn3 0 1.3p
izp3 0 zp3 dc 0 ac 1
xdut3 vcm vcm zp3 zn3 outp3 outn3 vcm it3 vbp3 vcp3 vcn3 vdd3 0 gm_fc

* Copy 4: lone pair device and degeneration resistor at the nominal tail current
vdd4 vdd4 0 {vdd}
vg4 g4 0 dc 1.4 ac 1
vd4 d4 0 0.7
is4 vdd4 s4 1u
cs4 s4 0 1
xpair4 d4 g4 s4 vdd4 sg13_hv_pmos w=40u l=1u ng=4
vdd5 vdd5 0 {vdd}
vb5 b5 vdd5 dc 0 ac 1
vd5 d5 0 0.7
is5 vdd5 s5 1u
cs5 s5 0 1
xpair5 d5 vcm s5 b5 sg13_hv_pmos w=40u l=1u ng=4
ir6 0 r6 1u
xr6 r6 0 0 rppd w=0.5u l=20u b=0

.option gmin=1e-15
.nodeset v(outp1)=1.4 v(outn1)=1.4 v(outp2)=1.4 v(outn2)=1.4
.nodeset v(zp1)=0.7 v(zn1)=0.7 v(zp2)=0.7 v(zn2)=0.7 v(zp3)=0.7 v(zn3)=0.7 v(outp3)=1.4 v(outn3)=1.4

.control
op
let idd_ua = -i(vdut1)*1e6
let pair_vs_v = v(s4)
let rdeg_kohm = v(r6)/1e-6/1e3
print idd_ua pair_vs_v rdeg_kohm

ac dec 20 1 100meg

* Short-circuit g, positive for current out of outp
let gsc = real(i(vop1))
meas ac gsc1k find gsc at=1k
let g_us = gsc1k*1e6
let gmag = mag(i(vop1))
meas ac gmag400k find gmag at=400k
let g400k_us = gmag400k*1e6

* Output resistance per side
let gout = real(1/(v(outp2)-v(outn2)))
meas ac gout1k find gout at=1k
let rout_mohm = 1/gout1k/1e6

* z-input impedance of the cell alone, without its 1.3 pF load
let zcell = 1/(1/v(zp3) - j(2*pi*frequency*1.3e-12))
let zmag = mag(zcell)
let zreal = real(zcell)
meas ac z1k find zmag at=1k
meas ac z400k find zmag at=400k
meas ac zr400k find zreal at=400k
meas ac zband max zmag from=300k to=530k
let zin_kohm = z400k/1e3
let zin_re_kohm = zr400k/1e3
let zin_lf_kohm = z1k/1e3
let zin_band_kohm = zband/1e3
let rz_g = zband*gsc1k

* Lone pair device and resistor for the prediction
let gd4 = real(-i(vd4))
let gd5 = real(-i(vd5))
meas ac gm4 find gd4 at=1k
meas ac gmb5 find gd5 at=1k
let pair_gm_us = abs(gm4)*1e6
let pair_n = 1 + abs(gmb5)/abs(gm4)

print g_us g400k_us rout_mohm zin_kohm zin_re_kohm zin_lf_kohm zin_band_kohm rz_g
print pair_gm_us pair_n
.endc
.end
