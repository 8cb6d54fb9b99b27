Static phase error of the detector and pump under mismatch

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

* One charge run holds a single reference cycle from the detector's idle start and stops once the
* pump has settled, 1.1 ns after the edges: the rest of the period adds less than 0.01 fC. Steps of 2 ps
* put the zero within 0.15 ps of that of 1 ps steps at fast; 4 ps steps miss it by 0.5 ps there.
set t_step = 2p
set t_from = 0.05n
set t_to = 1.3n

* First slope guess, 0.11 fC/ps: the long-pulse current times a gain ratio near 1.1
set slope = "0.11e-15"
set zero = "0"
set runs_all = 0

foreach point 0 1 2
  alterparam point=$point
  reset

  * First run at the last point's zero, then a step on the last slope (skews in ps)
  set sa = "$zero"
  alter vskew dc = $sa
  tran $t_step $t_to 0 $t_step
  meas tran q_run integ i(vsense) from=$t_from to=$t_to
  set found = "$?&q_run"
  if $found = 0
    echo "spe: charge run at skew $sa ps failed at point $point"
    quit 1
  end
  set qa = "$&q_run"
  echo "spe: point $point skew $sa ps charge $qa C"
  let step = -($qa)/($slope)
  if abs(step) > 50
    echo "spe: first step of $&step ps at point $point, the charge is far from zero"
    quit 1
  end
  let sb = ($sa) + step
  set sb = "$&sb"
  set runs = 1
  set done = 0
  while $done = 0
    alter vskew dc = $sb
    tran $t_step $t_to 0 $t_step
    meas tran q_run integ i(vsense) from=$t_from to=$t_to
    set found = "$?&q_run"
    if $found = 0
      echo "spe: charge run at skew $sb ps failed at point $point"
      quit 1
    end
    set qb = "$&q_run"
    echo "spe: point $point skew $sb ps charge $qb C"
    let runs = $runs + 1
    set runs = "$&runs"

    * Secant through the last two runs
    let slope = (($qb) - ($qa))/(($sb) - ($sa))
    if slope <= 0
      echo "spe: net charge does not rise with skew at point $point"
      quit 1
    end
    set slope = "$&slope"
    let sc = ($sb) - ($qb)/($slope)

    * Stop when the last correction is below 0.2 ps, or below 1 ps with both runs within 6 ps
    let near = abs(sc - ($sb))
    let span = abs(sc - ($sa))
    if near <= 0.2
      set done = 1
    end
    if near <= 1
      if span <= 6
        set done = 1
      end
    end
    if $done = 0
      if $runs >= 6
        echo "spe: zero of the net charge not found in $runs runs at point $point"
        quit 1
      end
      set sa = "$sb"
      set qa = "$qb"
      set sb = "$&sc"
    end
  end
  set zero = "$&sc"
  set zero_$point = "$&sc"
  let runs_all = $runs_all + $runs
  set runs_all = "$&runs_all"
  echo "spe: point $point zero charge at $&sc ps after $runs runs"
end

* worst of the three points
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
echo "spe: $runs_all charge runs"
print spe_low_ps spe_mid_ps spe_high_ps
print spe_ps
.endc

.end
