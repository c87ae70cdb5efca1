* bpf400k ac bench with one dense sweep, as benches/ac.sp stood at commit 1c64432

* The reference of tests/test_ac_sweep.py. It differs from that deck only in writing its one
* sweep as both the coarse and the fine file that benches/ac_post.py reads.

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

* itl1 gives Newton 1000 steps before gmin stepping, which one extracted Monte Carlo sample needed
.option gmin=1e-15 rshunt=1e15 itl1=1000
.nodeset v(outp)=1.4 v(outn)=1.4 v(xdut.v1p)=1.4 v(xdut.v1n)=1.4 v(xdut.i12p)=1.4 v(xdut.i12n)=1.4
.nodeset v(xdut.x1p)=1.4 v(xdut.x1n)=1.4 v(xdut.x2p)=1.4 v(xdut.x2n)=1.4 v(xdut.x3p)=1.4 v(xdut.x3n)=1.4
.nodeset v(xdut.v1_zp)=0.7 v(xdut.v1_zn)=0.7 v(xdut.v2_zp)=0.7 v(xdut.v2_zn)=0.7
.nodeset v(xdut.i12_zp)=0.7 v(xdut.i12_zn)=0.7 v(xdut.x1_zp)=0.7 v(xdut.x1_zn)=0.7
.nodeset v(xdut.x2_zp)=0.7 v(xdut.x2_zn)=0.7 v(xdut.x3_zp)=0.7 v(xdut.x3_zn)=0.7
.nodeset v(ap)=1.4 v(an)=1.4 v(bp)=1.4 v(bn)=1.4 v(zap)=0.7 v(zan)=0.7 v(zbp)=0.7 v(zbn)=0.7
* Each cell's regulating gates and CMFB nodes too, without which the ss_85c operating
* point of the Cu 1.75 pF filter fell through gmin and source stepping to a transient op
.nodeset v(xdut.xv1.gp)=1.45 v(xdut.xv1.gn)=1.45 v(xdut.xv1.cmc)=0.77 v(xdut.xv1.x)=0.77
.nodeset v(xdut.xv2.gp)=1.45 v(xdut.xv2.gn)=1.45 v(xdut.xv2.cmc)=0.77 v(xdut.xv2.x)=0.77
.nodeset v(xdut.xi12.gp)=1.45 v(xdut.xi12.gn)=1.45 v(xdut.xi12.cmc)=0.77 v(xdut.xi12.x)=0.77
.nodeset v(xdut.xx1.gp)=1.45 v(xdut.xx1.gn)=1.45 v(xdut.xx1.cmc)=0.77 v(xdut.xx1.x)=0.77
.nodeset v(xdut.xx2.gp)=1.45 v(xdut.xx2.gn)=1.45 v(xdut.xx2.cmc)=0.77 v(xdut.xx2.x)=0.77
.nodeset v(xdut.xx3.gp)=1.45 v(xdut.xx3.gn)=1.45 v(xdut.xx3.cmc)=0.77 v(xdut.xx3.x)=0.77
.nodeset v(xra.gp)=1.45 v(xra.gn)=1.45 v(xra.cmc)=0.77 v(xra.x)=0.77
.nodeset v(xrb.gp)=1.45 v(xrb.gn)=1.45 v(xrb.cmc)=0.77 v(xrb.x)=0.77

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

* Secant steps on log f against log itune until the resonator is within 0.1% of 400 kHz,
* as in the gm bench; the filter's itune follows each step so that its operating point
* moves with the resonator's
set stepsv = 0
set tunedokv = 0
set lowv = 0
set highv = 0
while $stepsv < 10
  alter itr dc = $currentv
  alter itune dc = $currentv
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
  echo "ac bench: the tuning search did not reach 0.1% of 400 kHz in 10 steps"
  quit
end
let tune_steps = $stepsv
print tune_steps

* Operating point: supply current with both bias inputs, and the output common mode
op
let ops = $opsv + 1
set opsv = "$&ops"
let itune_ua = $currentv*1e6
let idd_ua = (-i(vdd) + @itune[dc] + @ibias[dc])*1e6
let vout_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
print itune_ua idd_ua vout_cm_mv

* Response of the filter from 10 kHz to 20 MHz, so that the stopband is judged well
* beyond its edges, and the resonator's own frequency
ac dec 1000 10k 20meg
let ops = $opsv + 1
set opsv = "$&ops"
let gain_db = db(v(outp) - v(outn))
wrdata ac_coarse.txt gain_db
wrdata ac_fine.txt gain_db
let yres = imag(1/(v(ap)-v(an)))
meas ac fres_hz when yres=0 cross=1
let op_count = $opsv + 0
print fres_hz op_count
.endc
.end
