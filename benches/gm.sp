* gm_fc transconductance, excess phase at the tuned tail current, z input and saturation

* Bias generator, one per copy so that the AC sources of one copy never reach another.
* xtail matches device.tail at 1:1, xvbp is four 0.5 um fingers of the vbp mirrors
* (0.05 uA a finger), and xvcn is two 1 um fingers of the sink (0.1 uA a finger).
.subckt gmbias itail vbp vcp vcn vdd vss
xtail itail itail vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xvbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=10u ng=4
ivbp vbp vss 0.2u
xvcp1 vc1 vc1 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
xvcp2 vcp vcp vc1 vdd sg13_hv_pmos w=1u l=1u ng=1
ivcp vcp vss 0.05u
xvcn vcn vcn vss vss sg13_hv_nmos w=2u l=10u ng=2
ivcn vdd vcn 0.2u
.ends gmbias

vcm vcm 0 1.4

* Copy 1: short-circuit g and supply current at the nominal tail current
vdd1 vdd1 0 {vdd}
xb1 it1 vbp1 vcp1 vcn1 vdd1 0 gmbias
itail1 it1 0 0.5u
vip1 inp1 0 dc 1.4 ac 0.5
vin1 inn1 0 dc 1.4 ac -0.5
vop1 outp1 hp1 0
von1 outn1 hn1 0
chp1 hp1 vcm 1
chn1 hn1 vcm 1
czp1 zp1 0 0.8p
czn1 zn1 0 0.8p
vdut1 vdut1 0 {vdd}
xdut1 inp1 inn1 zp1 zn1 outp1 outn1 vcm it1 vbp1 vcp1 vcn1 vdut1 0 gm_fc

* Copy 2: short-circuit g and its phase at the tuned tail current
vdd2 vdd2 0 {vdd}
xb2 it2 vbp2 vcp2 vcn2 vdd2 0 gmbias
itail2 it2 0 0.5u
vip2 inp2 0 dc 1.4 ac 0.5
vin2 inn2 0 dc 1.4 ac -0.5
vop2 outp2 hp2 0
von2 outn2 hn2 0
chp2 hp2 vcm 1
chn2 hn2 vcm 1
czp2 zp2 0 0.8p
czn2 zn2 0 0.8p
xdut2 inp2 inn2 zp2 zn2 outp2 outn2 vcm it2 vbp2 vcp2 vcn2 vdd2 0 gm_fc

* Copy 3: differential output resistance at the nominal tail current
vdd3 vdd3 0 {vdd}
xb3 it3 vbp3 vcp3 vcn3 vdd3 0 gmbias
itail3 it3 0 0.5u
czp3 zp3 0 0.8p
czn3 zn3 0 0.8p
iop3 0 outp3 dc 0 ac 0.5
ion3 0 outn3 dc 0 ac -0.5
xdut3 vcm vcm zp3 zn3 outp3 outn3 vcm it3 vbp3 vcp3 vcn3 vdd3 0 gm_fc

* Resonator of two cells, 2.1 pF floating on each output pair and the same z padding
vdd4 vdd4 0 {vdd}
xb4a it4a vbp4a vcp4a vcn4a vdd4 0 gmbias
xb4b it4b vbp4b vcp4b vcn4b vdd4 0 gmbias
itail4a it4a 0 0.5u
itail4b it4b 0 0.5u
xra bp bn zap zan ap an vcm it4a vbp4a vcp4a vcn4a vdd4 0 gm_fc
xrb an ap zbp zbn bp bn vcm it4b vbp4b vcp4b vcn4b vdd4 0 gm_fc
cua ap an 2.1p
cub bp bn 2.1p

* 100 Mohm across each Cu closes the resonator's DC loop at a gain of about 4e5 instead
* of (g rout)^2, where an extracted cell's operating point failed to converge. It adds no
* reactance, so the imaginary part of the admittance at 400 kHz is unchanged.
rua ap an 100meg
rub bp bn 100meg
czap zap 0 0.8p
czan zan 0 0.8p
czbp zbp 0 0.8p
czbn zbn 0 0.8p
ires an ap dc 0 ac 1

* Copies 5 and 6: loaded z-node impedance of each side at the tuned tail current
vdd5 vdd5 0 {vdd}
xb5 it5 vbp5 vcp5 vcn5 vdd5 0 gmbias
itail5 it5 0 0.5u
chp5 outp5 vcm 1
chn5 outn5 vcm 1
czp5 zp5 0 0.8p
czn5 zn5 0 0.8p
izp5 0 zp5 dc 0 ac 1
xdut5 vcm vcm zp5 zn5 outp5 outn5 vcm it5 vbp5 vcp5 vcn5 vdd5 0 gm_fc
vdd6 vdd6 0 {vdd}
xb6 it6 vbp6 vcp6 vcn6 vdd6 0 gmbias
itail6 it6 0 0.5u
chp6 outp6 vcm 1
chn6 outn6 vcm 1
czp6 zp6 0 0.8p
czn6 zn6 0 0.8p
izn6 0 zn6 dc 0 ac 1
xdut6 vcm vcm zp6 zn6 outp6 outn6 vcm it6 vbp6 vcp6 vcn6 vdd6 0 gm_fc

* Copy 7: lone pair device and degeneration resistor at the nominal tail current
vdd7 vdd7 0 {vdd}
vg7 g7 0 dc 1.4 ac 1
vd7 d7 0 0.7
is7 vdd7 s7 0.5u
cs7 s7 0 1
xpair7 d7 g7 s7 vdd7 sg13_hv_pmos w=20u l=1u ng=4
vdd8 vdd8 0 {vdd}
vb8 b8 vdd8 dc 0 ac 1
vd8 d8 0 0.7
is8 vdd8 s8 0.5u
cs8 s8 0 1
xpair8 d8 vcm s8 b8 sg13_hv_pmos w=20u l=1u ng=4
ir9 0 r9 1u
xr9 r9 0 0 rppd w=0.5u l=40u b=0

* A 1e15 ohm shunt on every node gives the extracted rppd body, which Magic leaves
* joined to capacitors only, a DC path without loading any real node.
.option gmin=1e-15 rshunt=1e15
.nodeset v(outp1)=1.4 v(outn1)=1.4 v(outp3)=1.4 v(outn3)=1.4 v(ap)=1.4 v(an)=1.4 v(bp)=1.4 v(bn)=1.4
.nodeset v(zp1)=0.7 v(zn1)=0.7 v(zp2)=0.7 v(zn2)=0.7 v(zp3)=0.7 v(zn3)=0.7 v(zap)=0.7 v(zan)=0.7
.nodeset v(zbp)=0.7 v(zbn)=0.7 v(zp5)=0.7 v(zn5)=0.7 v(zp6)=0.7 v(zn6)=0.7

.control
* Bisect the resonator's tail current for 400 kHz, from 0.3 to 3.5 times nominal.
* Above resonance the resonator's admittance is capacitive, so the sign of its
* imaginary part at 400 kHz tells which half to keep.
set lo = 0.15e-6
set hi = 1.75e-6
repeat 13
  let mid = sqrt($lo*$hi)
  set midv = "$&mid"
  alter itail4a dc = $midv
  alter itail4b dc = $midv
  ac lin 1 400k 400k
  let yim = imag(1/(v(ap)-v(an)))
  if yim > 0
    set lo = $midv
  else
    set hi = $midv
  end
end
let tuned = sqrt($lo*$hi)
set tunedv = "$&tuned"

* Move every tuned copy to that current
alter itail2 dc = $tunedv
alter itail4a dc = $tunedv
alter itail4b dc = $tunedv
alter itail5 dc = $tunedv
alter itail6 dc = $tunedv

* Operating point, supply current and saturation of every device
op
let idd_ua = -i(vdut1)*1e6
let pair_vs_v = v(s7)
let rdeg_kohm = v(r9)/1e-6/1e3
let itail_ua = $tunedv*1e6
print idd_ua pair_vs_v rdeg_kohm itail_ua
show all : vds vdss ids

* Excess phase and magnitude at 400 kHz, negative phase for lag
ac lin 1 400k 400k
let g400 = i(vop2)
let phase_deg = 180/pi*cph(g400)
let g400_us = mag(g400)*1e6
print phase_deg g400_us
set g400v = "$&g400_us"

ac dec 100 1k 100meg

* Resonator frequency at the tuned current
let yres = imag(1/(v(ap)-v(an)))
meas ac fres_hz when yres=0 cross=1

* Short-circuit g at 1 kHz, nominal and tuned
let gnom = real(i(vop1))
let gtun = real(i(vop2))
meas ac gnom1k find gnom at=1k
meas ac gtun1k find gtun at=1k
let g_us = gnom1k*1e6
let g_tuned_us = gtun1k*1e6
let mag_err_pct = 100*($g400v/g_tuned_us - 1)

* Output resistance per side
let gout = real(1/(v(outp3)-v(outn3)))
meas ac gout1k find gout at=1k
let rout_mohm = 1/gout1k/1e6

* z-input impedance of the cell alone, without its 0.8 pF load
let zcell = 1/(1/v(zp5) - j(2*pi*frequency*0.8e-12))
let zmag = mag(zcell)
let zre = real(zcell)
meas ac z300 find zmag at=300k
meas ac z400 find zmag at=400k
meas ac z530 find zmag at=530k
meas ac zr300 find zre at=300k
meas ac zr400 find zre at=400k
meas ac zr530 find zre at=530k
meas ac zband max zmag from=300k to=530k

* Take the band edges too, which the sweep's points need not hit
let zmax = zband
if z300 > zmax
  let zmax = z300
end
if z530 > zmax
  let zmax = z530
end
let zin_kohm = z400/1e3
let rz_g = zmax*gtun1k
let zg300 = z300*gtun1k
let zg400 = z400*gtun1k
let zg530 = z530*gtun1k
let zrg300 = zr300*gtun1k
let zrg400 = zr400*gtun1k
let zrg530 = zr530*gtun1k

* Loaded z-node impedance of both sides for the loop Q
let zloadp = mag(v(zp5))
let zloadn = mag(v(zn6))
wrdata zload.txt zloadp zloadn

* Lone pair device and resistor for the prediction
let gd7 = real(-i(vd7))
let gd8 = real(-i(vd8))
meas ac gm7 find gd7 at=1k
meas ac gmb8 find gd8 at=1k
let pair_gm_us = abs(gm7)*1e6
let pair_n = 1 + abs(gmb8)/abs(gm7)

print g_us g_tuned_us mag_err_pct fres_hz rout_mohm zin_kohm rz_g
print zg300 zg400 zg530 zrg300 zrg400 zrg530
print pair_gm_us pair_n
.endc
.end
