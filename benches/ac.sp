* bpf400k response, supply current and output common mode at the tuned itune

* Bias currents (itail_nom, ibias_nom), the z padding (cz_side), the resonator's floating
* cmim (cu_side) and the start of the tuning search, as sized
.include ../build/size/gm_bench.inc

vcm vcm 0 1.4

* Filter with its output load, driven differentially at vcm
vdd vdd 0 {vdd}
itune itune 0 {itail_nom}
ibias ibias 0 {ibias_nom}
vip inp 0 dc 1.4 ac 0.5
vin inn 0 dc 1.4 ac -0.5
xdut inp inn outp outn itune ibias vcm vdd 0 bpf400k
cloadp outp 0 0.2p
cloadn outn 0 0.2p

* Tuning resonator of two cells on a bias cell of its own, Cu floating on each output pair
* and the filter's z padding
vddr vddr 0 {vdd}
itr itr 0 {itail_nom}
ibr ibr 0 {ibias_nom}
xrbias itr ibr vcpr vcnr vddr 0 bpf400k_bias
xra bp bn zap zan ap an vcm itr ibr vcpr vcnr vddr 0 gm_fc
xrb an ap zbp zbn bp bn vcm itr ibr vcpr vcnr vddr 0 gm_fc
xcua ap an cap_cmim w={cu_side} l={cu_side}
xcub bp bn cap_cmim w={cu_side} l={cu_side}
xczap zap 0 cap_cmim w={cz_side} l={cz_side}
xczan zan 0 cap_cmim w={cz_side} l={cz_side}
xczbp zbp 0 cap_cmim w={cz_side} l={cz_side}
xczbn zbn 0 cap_cmim w={cz_side} l={cz_side}
ires an ap dc 0 ac 1

* The resonator's DC path as in the gm bench: 100 Mohm in series with 1 MH across each
* Cu, which vanishes at 400 kHz. The filter gets none and starts from the nodesets below.
rua ap dca 100meg
lua dca an 1meg
rub bp dcb 100meg
lub dcb bn 1meg

* itl1 gives Newton 1000 steps before gmin stepping, which one extracted Monte Carlo sample
* needed. reltol 1e-4, because the filter's resonators have no DC path but the cells, and at
* ngspice's 1e-3 Newton stopped within a millivolt on the cascode gates that moved f0 of a
* tt Monte Carlo sample by 0.1% with the start point. keepopinfo keeps the operating point
* of each AC analysis, from which the supply current is read.
.option gmin=1e-15 rshunt=1e15 itl1=1000 reltol=1e-4 keepopinfo
* Nodesets at the operating point of the tt schematic (signoff sim ac --schematic, tuned
* itune 0.504 uA), which every cell shares. Every analysis solves its own operating point,
* and from these one operating point of the extracted filter took 13 to 53 Newton steps
* against 57 to 172 from the rounder values before.
.param ns_out=1.40 ns_z=0.724 ns_s=2.385 ns_d=2.528 ns_t=2.583 ns_g=1.446 ns_cmc=0.717
.param ns_x=0.673 ns_itune=2.536 ns_ibias=2.405 ns_vcp=1.394 ns_vcn=0.717 ns_vc1=2.403
.nodeset v(outp)={ns_out} v(outn)={ns_out} v(xdut.v1p)={ns_out} v(xdut.v1n)={ns_out}
.nodeset v(xdut.i12p)={ns_out} v(xdut.i12n)={ns_out}
.nodeset v(xdut.x1p)={ns_out} v(xdut.x1n)={ns_out} v(xdut.x2p)={ns_out} v(xdut.x2n)={ns_out}
.nodeset v(xdut.x3p)={ns_out} v(xdut.x3n)={ns_out}
.nodeset v(ap)={ns_out} v(an)={ns_out} v(bp)={ns_out} v(bn)={ns_out}
.nodeset v(xdut.v1_zp)={ns_z} v(xdut.v1_zn)={ns_z} v(xdut.v2_zp)={ns_z} v(xdut.v2_zn)={ns_z}
.nodeset v(xdut.i12_zp)={ns_z} v(xdut.i12_zn)={ns_z}
.nodeset v(xdut.x1_zp)={ns_z} v(xdut.x1_zn)={ns_z} v(xdut.x2_zp)={ns_z} v(xdut.x2_zn)={ns_z}
.nodeset v(xdut.x3_zp)={ns_z} v(xdut.x3_zn)={ns_z}
.nodeset v(zap)={ns_z} v(zan)={ns_z} v(zbp)={ns_z} v(zbn)={ns_z}
.nodeset v(itune)={ns_itune} v(itr)={ns_itune} v(ibias)={ns_ibias} v(ibr)={ns_ibias}
.nodeset v(xdut.vcp)={ns_vcp} v(vcpr)={ns_vcp} v(xdut.vcn)={ns_vcn} v(vcnr)={ns_vcn}
.nodeset v(xdut.xbias.vc1)={ns_vc1} v(xrbias.vc1)={ns_vc1}
.nodeset v(xdut.xv1.s1)={ns_s} v(xdut.xv1.s2)={ns_s} v(xdut.xv1.dp)={ns_d} v(xdut.xv1.dn)={ns_d}
.nodeset v(xdut.xv1.ta)={ns_t}
.nodeset v(xdut.xv1.tb)={ns_t} v(xdut.xv1.gp)={ns_g} v(xdut.xv1.gn)={ns_g} v(xdut.xv1.cmc)={ns_cmc}
.nodeset v(xdut.xv1.x)={ns_x}
.nodeset v(xdut.xv2.s1)={ns_s} v(xdut.xv2.s2)={ns_s} v(xdut.xv2.dp)={ns_d} v(xdut.xv2.dn)={ns_d}
.nodeset v(xdut.xv2.ta)={ns_t}
.nodeset v(xdut.xv2.tb)={ns_t} v(xdut.xv2.gp)={ns_g} v(xdut.xv2.gn)={ns_g} v(xdut.xv2.cmc)={ns_cmc}
.nodeset v(xdut.xv2.x)={ns_x}
.nodeset v(xdut.xi12.s1)={ns_s} v(xdut.xi12.s2)={ns_s} v(xdut.xi12.dp)={ns_d} v(xdut.xi12.dn)={ns_d}
.nodeset v(xdut.xi12.ta)={ns_t}
.nodeset v(xdut.xi12.tb)={ns_t} v(xdut.xi12.gp)={ns_g} v(xdut.xi12.gn)={ns_g} v(xdut.xi12.cmc)={ns_cmc}
.nodeset v(xdut.xi12.x)={ns_x}
.nodeset v(xdut.xx1.s1)={ns_s} v(xdut.xx1.s2)={ns_s} v(xdut.xx1.dp)={ns_d} v(xdut.xx1.dn)={ns_d}
.nodeset v(xdut.xx1.ta)={ns_t}
.nodeset v(xdut.xx1.tb)={ns_t} v(xdut.xx1.gp)={ns_g} v(xdut.xx1.gn)={ns_g} v(xdut.xx1.cmc)={ns_cmc}
.nodeset v(xdut.xx1.x)={ns_x}
.nodeset v(xdut.xx2.s1)={ns_s} v(xdut.xx2.s2)={ns_s} v(xdut.xx2.dp)={ns_d} v(xdut.xx2.dn)={ns_d}
.nodeset v(xdut.xx2.ta)={ns_t}
.nodeset v(xdut.xx2.tb)={ns_t} v(xdut.xx2.gp)={ns_g} v(xdut.xx2.gn)={ns_g} v(xdut.xx2.cmc)={ns_cmc}
.nodeset v(xdut.xx2.x)={ns_x}
.nodeset v(xdut.xx3.s1)={ns_s} v(xdut.xx3.s2)={ns_s} v(xdut.xx3.dp)={ns_d} v(xdut.xx3.dn)={ns_d}
.nodeset v(xdut.xx3.ta)={ns_t}
.nodeset v(xdut.xx3.tb)={ns_t} v(xdut.xx3.gp)={ns_g} v(xdut.xx3.gn)={ns_g} v(xdut.xx3.cmc)={ns_cmc}
.nodeset v(xdut.xx3.x)={ns_x}
.nodeset v(xra.s1)={ns_s} v(xra.s2)={ns_s} v(xra.dp)={ns_d} v(xra.dn)={ns_d} v(xra.ta)={ns_t}
.nodeset v(xra.tb)={ns_t} v(xra.gp)={ns_g} v(xra.gn)={ns_g} v(xra.cmc)={ns_cmc} v(xra.x)={ns_x}
.nodeset v(xrb.s1)={ns_s} v(xrb.s2)={ns_s} v(xrb.dp)={ns_d} v(xrb.dn)={ns_d} v(xrb.ta)={ns_t}
.nodeset v(xrb.tb)={ns_t} v(xrb.gp)={ns_g} v(xrb.gn)={ns_g} v(xrb.cmc)={ns_cmc} v(xrb.x)={ns_x}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set opsv = 0

* Start from the predicted tuned tail of the corner at this run's temperature
let temp_now = $temp + 0
let start = @itr[dc]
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

* Read the resonator alone, because on a shared itune line its 1 A drive reaches the filter
alter vip acmag = 0
alter vin acmag = 0

* Secant steps on log f against log itune until the resonator is within 0.1% of 400 kHz.
* Each step reads the resonator's susceptance at 398 and 402 kHz and takes its frequency
* from B = a f - b / f, which the tuned resonator follows within 1 Hz from 390 to 420 kHz.
set stepsv = 0
set tunedokv = 0
set lowv = 0
set highv = 0
while $stepsv < 10
  alter itr dc = $currentv
  alter itune dc = $currentv
  ac lin 3 398k 402k
  let ops = $opsv + 1
  set opsv = "$&ops"
  let steps = $stepsv + 1
  set stepsv = "$&steps"
  let yim = imag(1/(v(ap)-v(an)))
  let fr = real(frequency)
  let slope_b = (yim[2]*fr[2] - yim[0]*fr[0])/(fr[2]*fr[2] - fr[0]*fr[0])
  let offset_b = slope_b*fr[0]*fr[0] - yim[0]*fr[0]
  if slope_b <= 0
    echo "ac bench: the resonator's susceptance does not rise with frequency at step $&steps"
    quit
  end
  if offset_b <= 0
    echo "ac bench: the resonator shows no resonance near 400 kHz at step $&steps"
    quit
  end
  let fstep = sqrt(offset_b/slope_b)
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
  echo "ac bench: the tuning search did not reach 0.1% of 400 kHz in 10 steps"
  quit
end
let tune_steps = $stepsv
let fres_hz = fstep
print tune_steps fres_hz

* Filter alone at the tuned itune, with the resonator's drive off
alter ires acmag = 0
alter vip acmag = 0.5
alter vin acmag = -0.5

* Response from 10 kHz to 20 MHz at 50 points a decade, so that the stopband is judged
* well beyond its edges, then at 1000 a decade over one octave either side of 400 kHz,
* which holds the ripple band, the 3 dB points, both stopband edges and the stopband's
* lobes. Both sweeps keep to the points of 1000 a decade from 10 kHz.
ac dec 50 10k 20meg
let ops = $opsv + 1
set opsv = "$&ops"
let gain_db = db(v(outp) - v(outn))
wrdata ac_coarse.txt gain_db

* Supply current with both bias inputs, and the output common mode, from the operating
* point of that analysis
setplot previous
let itune_ua = $currentv*1e6
let idd_ua = (-i(vdd) + @itune[dc] + @ibias[dc])*1e6
let vout_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
print itune_ua idd_ua vout_cm_mv

ac dec 1000 199986.187 801678.064
let ops = $opsv + 1
set opsv = "$&ops"
let gain_db = db(v(outp) - v(outn))
wrdata ac_fine.txt gain_db
let op_count = $opsv + 0
print op_count
.endc
.end
