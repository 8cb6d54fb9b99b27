Detector, pump and filter static phase error

.param period=4.266667n skew=0 point=1  ; 234.375 MHz reference
.param vhold={point==0 ? 0.3 : point==1 ? vdd/2 : vdd-0.3}

* supply and logic inputs
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vicp1 icp1_src 0 0
ricp1 icp1_src icp1 1k
vicp0 icp0_src 0 {vdd}
ricp0 icp0_src icp0 1k
vforce force_src 0 0
rforce force_src force 1k

* bias with its other outputs loaded
xbias en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdd 0 bias
xlvco ibvco ibvco 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xldiv ibdiv ibdiv 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlc2c ibc2c ibc2c 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clocks, each through 1 kohm and two inverters
vref ref_src 0 pulse(0 {vdd} 2n 50p 50p {period/2-50p} {period})
vfb fb_src 0 pulse(0 {vdd} {2n+skew} 50p 50p {period/2-50p} {period})
rref ref_src ref_in 1k
rfb fb_src fb_in 1k
xpr1 ref_mid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnr1 ref_mid ref_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr2 ref ref_mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnr2 ref ref_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf1 fb_mid fb_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnf1 fb_mid fb_in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf2 fb fb_mid vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnf2 fb fb_mid 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector, pump, dummy buffer and filter
xpfd ref fb up dn vdd 0 pfd
xcp up dn icp1 icp0 force vmid pump dummy iref vdd 0 cp
xamp vctrl dummy ibamp vdd 0 cp_amp
xlpf vctrl 0 lpf

* control voltage held for the charge measurement, pump current sensed on its own
vhold vctrl 0 {vhold}
vsense pump vctrl 0

* Start the detector idle. Its operating point otherwise settles with both outputs half high.
.ic v(up)=0 v(dn)=0

.control
set num_threads=1
let step = 20e-12

foreach point 0 1 2
  echo "pump: control point $point"
  alterparam point=$point

  * measure the net charge over the second reference period at three skews
  alterparam skew=-20p
  reset
  tran 10p 8.5n
  meas tran q_early integ i(vsense) from=4.13n to=8.4n
  set q_early = "$&q_early"
  alterparam skew=0
  reset
  tran 10p 8.5n
  meas tran q_zero integ i(vsense) from=4.13n to=8.4n
  set q_zero = "$&q_zero"
  let half = v(vdd)[0]/2
  meas tran up_rise when v(up)=$&half rise=1 td=6n
  meas tran up_fall when v(up)=$&half fall=1 td=6n
  meas tran dn_rise when v(dn)=$&half rise=1 td=6n
  meas tran dn_fall when v(dn)=$&half fall=1 td=6n
  if $point = 1
    let first_fall = up_fall
    if dn_fall < up_fall
      let first_fall = dn_fall
    end
    let last_rise = up_rise
    if dn_rise > up_rise
      let last_rise = dn_rise
    end
    let overlap_time = first_fall - last_rise
    set overlap = "$&overlap_time"
  end
  alterparam skew=20p
  reset
  tran 10p 8.5n
  meas tran q_late integ i(vsense) from=4.13n to=8.4n
  let q_early = $q_early
  let q_zero = $q_zero

  * interpolate on the side of zero that brackets the crossing
  if q_zero > 0
    let spe = -step*q_zero/(q_zero-q_early)
  else
    let spe = -step*q_zero/(q_late-q_zero)
  end
  set spe_$point = "$&spe"

  * measure the up and down currents on long single-sided pulses
  alterparam skew=1.2n
  reset
  tran 10p 7.4n
  meas tran i_up avg i(vsense) from=6.9n to=7.3n
  set iup_$point = "$&i_up"
  alterparam skew=-1.2n
  reset
  tran 10p 6.2n
  meas tran i_dn avg i(vsense) from=5.7n to=6.1n
  set idn_$point = "$&i_dn"
end

* collect the figures, worst of the three points
let spe_low_ps = $spe_0*1e12
let spe_mid_ps = $spe_1*1e12
let spe_high_ps = $spe_2*1e12
let spe_ps = abs(spe_low_ps)
if abs(spe_mid_ps) > spe_ps
  let spe_ps = abs(spe_mid_ps)
end
if abs(spe_high_ps) > spe_ps
  let spe_ps = abs(spe_high_ps)
end
let iup_low_ua = $iup_0*1e6
let idn_low_ua = -$idn_0*1e6
let iup_ua = $iup_1*1e6
let idn_ua = -$idn_1*1e6
let iup_high_ua = $iup_2*1e6
let idn_high_ua = -$idn_2*1e6
let mismatch_pct = 200*abs(iup_low_ua-idn_low_ua)/(iup_low_ua+idn_low_ua)
let mismatch_mid = 200*abs(iup_ua-idn_ua)/(iup_ua+idn_ua)
let mismatch_high = 200*abs(iup_high_ua-idn_high_ua)/(iup_high_ua+idn_high_ua)
if mismatch_mid > mismatch_pct
  let mismatch_pct = mismatch_mid
end
if mismatch_high > mismatch_pct
  let mismatch_pct = mismatch_high
end
let overlap_ps = ($overlap)*1e12
print spe_low_ps spe_mid_ps spe_high_ps
print iup_low_ua idn_low_ua iup_high_ua idn_high_ua
print overlap_ps iup_ua idn_ua mismatch_pct
print spe_ps
.endc

.end
