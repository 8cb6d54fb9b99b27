Detector, pump and filter static phase error and small-signal gain

.param period=4.266667n point=1 start=0.2n  ; 234.375 MHz reference
.param ref_fall={start+period/2+50p}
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

* Clocks with 50 ps ramps, each through 1 kohm and two inverters. The ramps are behavioural
* sources with no breakpoints, so that every run keeps the same time grid while FB's edge moves. A
* pulse source's breakpoints move the grid with the edge and scatter the charge by up to 0.05 fC
* between skews 1 ps apart. FB's delay is the voltage of skew in picoseconds, set by alter.
vskew skew 0 0
bref ref_src 0 v = {vdd}*min(1, max(0, (time-{start})/50p))*min(1, max(0, ({ref_fall}-time)/50p))
bfb fb_src 0 v = {vdd}*min(1, max(0, (time-{start}-1e-12*v(skew))/50p))*min(1, max(0, ({ref_fall}+1e-12*v(skew)-time)/50p))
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
xlpf vctrl force vmid vdd 0 lpf

* UP and DN to the logic, with the wire and the inputs of its delay cell
* (sg13g2_dlygate4sd3_1) and AND gate (sg13g2_and2_1) from the kit's netlists
xtap up dn upo dno vdd 0 phase_buf
xwupo upo 0 cparasitic c=10f
xwdno dno 0 cparasitic c=10f
xupdp upo_dly upo vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xupdn upo_dly upo 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xupap upo_and upo vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xupan upo_and upo 0 0 sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
xdndp dno_dly dno vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xdndn dno_dly dno 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xdnap dno_and dno vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xdnan dno_and dno 0 0 sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u

* control voltage held for the charge measurement, pump current sensed on its own
vhold vctrl 0 {vhold}
vsense pump vctrl 0

* Start the detector idle. Its operating point otherwise settles with both outputs half high.
.ic v(up)=0 v(dn)=0

.control
set num_threads=1

* Each charge run holds one reference cycle from the detector's idle start and stops once the
* pump has settled, with the steps of the spe bench.
* Values that outlive a run are kept as strings, because every run starts a new plot.
* Check every measure and stop at the first one missing. A failed measure leaves no vector, and the
* arithmetic after it would run on empty strings and stale values.
set t_step = 2p
set t_from = 0.05n
set t_to = 1.3n

foreach point 0 1 2
  echo "pump: control point $point"
  alterparam point=$point

  * Measure the up and down currents on the flat tops of long single-sided pulses. The clocks
  * start later here, so that FB's edge comes after zero when it leads by 1.2 ns.
  alterparam start=1.3n
  reset
  alter vskew dc = 1200
  tran 10p 2.4n
  meas tran i_up avg i(vsense) from=1.93n to=2.33n
  set found = "$?&i_up"
  if $found = 0
    echo "pump: up current run failed at point $point"
    quit 1
  end
  set iup_$point = "$&i_up"
  set i_up = "$&i_up"
  alter vskew dc = -1200
  tran 10p 1.2n
  meas tran i_dn avg i(vsense) from=0.73n to=1.13n
  set found = "$?&i_dn"
  if $found = 0
    echo "pump: down current run failed at point $point"
    quit 1
  end
  set idn_$point = "$&i_dn"
  let icp = (($i_up) - i_dn)/2
  set icp = "$&icp"
  alterparam start=0.2n
  reset

  * Net charge at zero skew, and the overlap pulse at the middle point
  set sa = "0"
  alter vskew dc = $sa
  tran $t_step $t_to 0 $t_step
  meas tran q_run integ i(vsense) from=$t_from to=$t_to
  set found = "$?&q_run"
  if $found = 0
    echo "pump: charge run at skew $sa failed at point $point"
    quit 1
  end
  set qa = "$&q_run"
  if $point = 1
    let half = v(vdd)[0]/2
    meas tran up_rise when v(up)=$&half rise=1
    meas tran up_fall when v(up)=$&half fall=1
    meas tran dn_rise when v(dn)=$&half rise=1
    meas tran dn_fall when v(dn)=$&half fall=1
    * edges found, one digit each
    set found = "$?&up_rise$?&up_fall$?&dn_rise$?&dn_fall"
    if $found < 1111
      echo "pump: overlap pulse edges not found at point $point"
      quit 1
    end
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

  * One step on the long-pulse current, then a secant step, put the zero of the net charge
  * within a fraction of a picosecond
  let move = -1e12*($qa)/(1.1*($icp))
  if abs(move) > 50
    echo "pump: no zero of the net charge at point $point"
    quit 1
  end
  let sb = ($sa) + move
  set sb = "$&sb"
  alter vskew dc = $sb
  tran $t_step $t_to 0 $t_step
  meas tran q_run integ i(vsense) from=$t_from to=$t_to
  set found = "$?&q_run"
  if $found = 0
    echo "pump: charge run at skew $sb failed at point $point"
    quit 1
  end
  set qb = "$&q_run"
  let slope = (($qb) - ($qa))/(($sb) - ($sa))
  if slope <= 0
    echo "pump: no zero of the net charge at point $point"
    quit 1
  end
  let centre = ($sb) - ($qb)/slope
  set centre = "$&centre"

  * The runs 5 ps either side give the slope. While they bracket the zero they also give its
  * position; otherwise the pair moves to the zero they point at.
  set rounds = 0
  set bracketed = 0
  while $bracketed = 0
    let s_low = ($centre) - 5
    let s_high = ($centre) + 5
    set s_low = "$&s_low"
    set s_high = "$&s_high"
    alter vskew dc = $s_low
    tran $t_step $t_to 0 $t_step
    meas tran q_run integ i(vsense) from=$t_from to=$t_to
    set found = "$?&q_run"
    if $found = 0
      echo "pump: charge run at skew $s_low failed at point $point"
      quit 1
    end
    set q_low = "$&q_run"
    alter vskew dc = $s_high
    tran $t_step $t_to 0 $t_step
    meas tran q_run integ i(vsense) from=$t_from to=$t_to
    set found = "$?&q_run"
    if $found = 0
      echo "pump: charge run at skew $s_high failed at point $point"
      quit 1
    end
    set q_high = "$&q_run"
    if $q_high <= $q_low
      echo "pump: no zero of the net charge at point $point"
      quit 1
    end
    let centre = ($s_low) - ($q_low)*10/(($q_high) - ($q_low))
    set centre = "$&centre"
    let same = ($q_low)*($q_high)
    if same <= 0
      set bracketed = 1
    end
    let rounds = $rounds + 1
    set rounds = "$&rounds"
    if $rounds > 2
      echo "pump: the zero of the net charge does not settle at point $point"
      quit 1
    end
  end
  set zero_$point = "$centre"
  let gain = (($q_high) - ($q_low))/10e-12/($icp)
  set gain_$point = "$&gain"
  echo "pump: zero charge at $centre ps"
end

* gain at each point, the slope as a share of the mean long-pulse current
let gain_ratio = $gain_0
print gain_ratio
let gain_ratio = $gain_1
print gain_ratio
let gain_ratio = $gain_2
print gain_ratio

* static phase error, worst of the three points
let spe_low_ps = $zero_0
let spe_mid_ps = $zero_1
let spe_high_ps = $zero_2
let spe_ps = abs(spe_low_ps)
if abs(spe_mid_ps) > spe_ps
  let spe_ps = abs(spe_mid_ps)
end
if abs(spe_high_ps) > spe_ps
  let spe_ps = abs(spe_high_ps)
end

* currents and their mismatch, worst of the three points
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
