* gm_fc transconductance, excess phase at the tuned tail current, z input and saturation

* Bias replicas (gmbias), the side of the z padding cmim (cz_side), the nominal tail
* current (itail_nom), the side of the resonator's floating cmim, Cu less the cells' own
* capacitance (cu_side), and the start of the tuning search, as sized.
* One gmbias per copy, so that the AC sources of one copy never reach another.
.include ../build/size/gm_bench.inc

vcm vcm 0 1.4

* Copy 1: short-circuit g and supply current at the nominal tail current
vdd1 vdd1 0 {vdd}
xb1 it1 vbp1 vcp1 vcn1 vdd1 0 gmbias
itail1 it1 0 {itail_nom}
vip1 inp1 0 dc 1.4 ac 0.5
vin1 inn1 0 dc 1.4 ac -0.5
vop1 outp1 hp1 0
von1 outn1 hn1 0
chp1 hp1 vcm 1
chn1 hn1 vcm 1
xczp1 zp1 0 cap_cmim w={cz_side} l={cz_side}
xczn1 zn1 0 cap_cmim w={cz_side} l={cz_side}
vdut1 vdut1 0 {vdd}
xdut1 inp1 inn1 zp1 zn1 outp1 outn1 vcm it1 vbp1 vcp1 vcn1 vdut1 0 gm_fc

* Copy 2: short-circuit g and its phase at the tuned tail current
vdd2 vdd2 0 {vdd}
xb2 it2 vbp2 vcp2 vcn2 vdd2 0 gmbias
itail2 it2 0 {itail_nom}
vip2 inp2 0 dc 1.4 ac 0.5
vin2 inn2 0 dc 1.4 ac -0.5
vop2 outp2 hp2 0
von2 outn2 hn2 0
chp2 hp2 vcm 1
chn2 hn2 vcm 1
xczp2 zp2 0 cap_cmim w={cz_side} l={cz_side}
xczn2 zn2 0 cap_cmim w={cz_side} l={cz_side}
xdut2 inp2 inn2 zp2 zn2 outp2 outn2 vcm it2 vbp2 vcp2 vcn2 vdd2 0 gm_fc

* Copy 3: differential output admittance at the tuned tail current
vdd3 vdd3 0 {vdd}
xb3 it3 vbp3 vcp3 vcn3 vdd3 0 gmbias
itail3 it3 0 {itail_nom}
xczp3 zp3 0 cap_cmim w={cz_side} l={cz_side}
xczn3 zn3 0 cap_cmim w={cz_side} l={cz_side}
iop3 0 outp3 dc 0 ac 0.5
ion3 0 outn3 dc 0 ac -0.5
xdut3 vcm vcm zp3 zn3 outp3 outn3 vcm it3 vbp3 vcp3 vcn3 vdd3 0 gm_fc

* Resonator of two cells, Cu floating on each output pair and the same z padding
vdd4 vdd4 0 {vdd}
xb4a it4a vbp4a vcp4a vcn4a vdd4 0 gmbias
xb4b it4b vbp4b vcp4b vcn4b vdd4 0 gmbias
itail4a it4a 0 {itail_nom}
itail4b it4b 0 {itail_nom}
xra bp bn zap zan ap an vcm it4a vbp4a vcp4a vcn4a vdd4 0 gm_fc
xrb an ap zbp zbn bp bn vcm it4b vbp4b vcp4b vcn4b vdd4 0 gm_fc
xcua ap an cap_cmim w={cu_side} l={cu_side}
xcub bp bn cap_cmim w={cu_side} l={cu_side}

* 100 Mohm in series with 1 MH across each Cu closes the resonator's DC loop at a gain
* of about 4e5 instead of (g rout)^2, where an extracted cell's operating point failed to
* converge. Its real admittance at 400 kHz is about 1.6e-17 S, which the post script
* takes out of the integrator phase from the element values printed below.
rua ap dca 100meg
lua dca an 1meg
rub bp dcb 100meg
lub dcb bn 1meg
xczap zap 0 cap_cmim w={cz_side} l={cz_side}
xczan zan 0 cap_cmim w={cz_side} l={cz_side}
xczbp zbp 0 cap_cmim w={cz_side} l={cz_side}
xczbn zbn 0 cap_cmim w={cz_side} l={cz_side}
ires an ap dc 0 ac 1

* Copies 5 and 6: loaded z-node impedance of each side at the tuned tail current
vdd5 vdd5 0 {vdd}
xb5 it5 vbp5 vcp5 vcn5 vdd5 0 gmbias
itail5 it5 0 {itail_nom}
chp5 outp5 vcm 1
chn5 outn5 vcm 1
xczp5 zp5 0 cap_cmim w={cz_side} l={cz_side}
xczn5 zn5 0 cap_cmim w={cz_side} l={cz_side}
izp5 0 zp5 dc 0 ac 1
xdut5 vcm vcm zp5 zn5 outp5 outn5 vcm it5 vbp5 vcp5 vcn5 vdd5 0 gm_fc
vdd6 vdd6 0 {vdd}
xb6 it6 vbp6 vcp6 vcn6 vdd6 0 gmbias
itail6 it6 0 {itail_nom}
chp6 outp6 vcm 1
chn6 outn6 vcm 1
xczp6 zp6 0 cap_cmim w={cz_side} l={cz_side}
xczn6 zn6 0 cap_cmim w={cz_side} l={cz_side}
izn6 0 zn6 dc 0 ac 1
xdut6 vcm vcm zp6 zn6 outp6 outn6 vcm it6 vbp6 vcp6 vcn6 vdd6 0 gm_fc

* A lone padding cmim, whose admittance is taken off the loaded z nodes. Its DC path is
* 1 Gohm, because a larger one beside the cmim's 55 mohm left the matrix singular, and
* the deck takes that conductance back off.
xczref zref 0 cap_cmim w={cz_side} l={cz_side}
izref 0 zref dc 0 ac 1
rzref zref 0 1g

* A 1e15 ohm shunt on every node gives the extracted rppd body, which Magic leaves
* joined to capacitors only, a DC path without loading any real node. The deck keeps
* ngspice's own sparse solver. With KLU the extracted Cu 1 pF cell's resonator at ff_m40c
* jumped by up to 5% in frequency between tail currents 0.7% apart, and the tuning
* search could not settle.
.option gmin=1e-15 rshunt=1e15
.nodeset v(outp1)=1.4 v(outn1)=1.4 v(outp3)=1.4 v(outn3)=1.4 v(ap)=1.4 v(an)=1.4 v(bp)=1.4 v(bn)=1.4
.nodeset v(zp1)=0.7 v(zn1)=0.7 v(zp2)=0.7 v(zn2)=0.7 v(zp3)=0.7 v(zn3)=0.7 v(zap)=0.7 v(zan)=0.7
.nodeset v(zbp)=0.7 v(zbn)=0.7 v(zp5)=0.7 v(zn5)=0.7 v(zp6)=0.7 v(zn6)=0.7

.control
set num_threads=1

* Counters are variables, because a vector lives in the plot of one analysis
set opsv = 0

* Start from the predicted tuned tail of the corner at this run's temperature
let temp_now = $temp + 0
let start = @itail4a[dc]
let tune_predicted_start = 0
if abs(temp_now - tune_temp_1) < 0.5
  let start = tune_start_1
  let tune_predicted_start = 1
end
if abs(temp_now - tune_temp_2) < 0.5
  let start = tune_start_2
  let tune_predicted_start = 1
end
if abs(temp_now - tune_temp_3) < 0.5
  let start = tune_start_3
  let tune_predicted_start = 1
end
set currentv = "$&start"
set slopev = "$&tune_slope"
print tune_predicted_start

* Secant steps on log f against log itail until the resonator is within 0.1% of
* 400 kHz. The first step takes the sizing's slope. Once two steps straddle 400 kHz a
* secant step that would leave them halves the bracket instead, and a step without a
* bracket is held to a factor of two.
set stepsv = 0
set tunedokv = 0
set lowv = 0
set highv = 0
while $stepsv < 10
  alter itail4a dc = $currentv
  alter itail4b dc = $currentv
  ac dec 400 200k 800k
  let ops = $opsv + 1
  set opsv = "$&ops"
  let steps = $stepsv + 1
  set stepsv = "$&steps"
  let yim = imag(1/(v(ap)-v(an)))
  meas ac fstep when yim=0 cross=1
  set fstepv = "$&fstep"
  print steps fstep
  if abs(fstep/400e3 - 1) < 1e-3
    set tunedokv = 1
    break
  end
  if fstep < 400e3
    set lowv = $currentv
  else
    set highv = $currentv
  end
  if steps > 1
    let slope = (ln(fstep) - ln($fprevv))/(ln($currentv) - ln($iprevv))
    set slopev = "$&slope"
  end
  let factor = exp(ln(400e3/fstep)/$slopev)
  if factor > 2
    let factor = 2
  end
  if factor < 0.5
    let factor = 0.5
  end
  let next = $currentv*factor
  if $lowv > 0
    if $highv > 0
      if next <= min($lowv, $highv)
        let next = sqrt($lowv*$highv)
      end
      if next >= max($lowv, $highv)
        let next = sqrt($lowv*$highv)
      end
    end
  end
  set iprevv = $currentv
  set fprevv = $fstepv
  set currentv = "$&next"
end
if $tunedokv = 0
  echo "gm bench: the tuning search did not reach 0.1% of 400 kHz in 10 steps"
  quit
end
let tune_steps = $stepsv
print tune_steps
set tunedv = $currentv

* Move every tuned copy to that current
alter itail2 dc = $tunedv
alter itail3 dc = $tunedv
alter itail5 dc = $tunedv
alter itail6 dc = $tunedv

* Operating point, supply current and saturation of every device
op
let ops = $opsv + 1
set opsv = "$&ops"
let idd_ua = -i(vdut1)*1e6
let itail_ua = $tunedv*1e6
print idd_ua itail_ua
show all : vds vdss ids

* Short-circuit g, output admittance and resonator admittance at 400 kHz
ac lin 1 400k 400k
let ops = $opsv + 1
set opsv = "$&ops"
let g400 = i(vop2)
let phase_g_deg = 180/pi*cph(g400)
let g400_us = mag(g400)*1e6
let gout400_ns = real(0.5/(v(outp3)-v(outn3)))*1e9
let yres_re_ns = real(1/(v(ap)-v(an)))*1e9
let ydca = 1/(@rua[resistance] + j(2*pi*400e3*@lua[inductance]))
let ydcb = 1/(@rub[resistance] + j(2*pi*400e3*@lub[inductance]))
let ydc_re_ns = (real(ydca) + real(ydcb))*1e9
print phase_g_deg g400_us gout400_ns yres_re_ns ydc_re_ns
set g400v = "$&g400_us"

ac dec 100 1k 100meg
let op_count = $opsv + 1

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

* z-input impedance of the cell alone, its padding taken off
let zcell = 1/(1/v(zp5) - 1/v(zref) + 1/@rzref[resistance])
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

print g_us g_tuned_us mag_err_pct fres_hz rout_mohm zin_kohm rz_g
print zg300 zg400 zg530 zrg300 zrg400 zrg530
print op_count
.endc
.end
