* Oscillator tuning curves, every band over the control window

.param vlo=0.3 vhi={vdd-0.3} vmid={vdd/2} vstep={(vdd-0.6)/4}

* Supplies, split so that core and buffer power can be read apart
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* Enable and band code, static levels through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k

* Control voltage, stepped over the window after start-up
vctl vctls 0 pwl(0 {vmid} 5n {vmid} 5.05n {vlo} 6.2n {vlo} 6.25n {vlo+vstep} 7.4n {vlo+vstep}
+ 7.45n {vmid} 8.6n {vmid} 8.65n {vhi-vstep} 9.8n {vhi-vstep} 9.85n {vhi} 11.2n {vhi})
* The 100 ohm source lets each step settle well before its window opens.
rctl vctls vctrl 100

* Filter capacitor on VCTRL
* The varactors drive a large current into VCTRL at twice the carrier, and in the loop the filter's MIM capacitor
* holds VCTRL against it. Fed through 1 kohm alone, VCTRL ripples by 150 mV and every band reads some 40 MHz high.
* The sense source keeps this capacitor out of the load measurement.
vc2 vctrl c2 0
xc2 c2 0 cap_cmim w=15u l=15u

* Start-up kick
* ngspice devices are silent in transient, so a 2 fC pulse into one tank node stands in for noise.
ikick 0 tp pulse(0 100u 0.1n 10p 10p 20p 1)

* Bias, with the outputs this bench does not use held in diode loads
xbias en ibvco ibbuf ibdiv ibc2c ibamp iref vmid vdda 0 bias
xdc2c ibc2c ibc2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdamp ibamp ibamp 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdref iref iref 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ground returns of core and buffer, so that every bulk is a named node
vssc vssc 0 0
vssb vssb 0 0

* Oscillator core with its tank and tail coils
xcore vctrl b3 b2 b1 b0 en tp tn ts ibvco vddc vssc vco_core
xlp vddc tp coil l=0.4n
xln vddc tn coil l=0.4n
xlt ts 0 coil l=0.6n
xwtp tp 0 cparasitic c=10f
xwtn tn 0 cparasitic c=10f

* Buffer, 100 fF output load a side and the divider
xbuf tp tn ckp ckn ibbuf vddb vssb vco_buf
xwp ckp 0 cparasitic c=15f
xwn ckn 0 cparasitic c=15f
xloadp ckp 0 cap_cmim w=8.1u l=8.1u
xloadn ckn 0 cap_cmim w=8.1u l=8.1u
xdiv ckp ckn d2p d2n ibdiv vdda 0 cml_div2

.csparam vdd_now={vdd}
.option num_threads=1 method=trap

.control
echo "vdd $&vdd_now" > vco_table.txt

* Every MOS of the core and the buffer, with its own bulk node
set names = ( xcore.xm1 xcore.xm2 xcore.xvarp1 xcore.xvarp2 xcore.xvarp3 xcore.xvarp4 xcore.xvarp5 xcore.xvarn1 xcore.xvarn2 xcore.xvarn3 xcore.xvarn4 xcore.xvarn5 xcore.xs0 xcore.xs1 xcore.xs2 xcore.xs3 xbuf.xm1 xbuf.xm2 xcore.xtail xcore.xdiode xcore.xpassn xcore.xpassp xcore.xoff xcore.xeni xcore.xenp xcore.xb0in xcore.xb0ip xcore.xb0bn xcore.xb0bp xcore.xb1in xcore.xb1ip xcore.xb1bn xcore.xb1bp xcore.xb2in xcore.xb2ip xcore.xb2bn xcore.xb2bp xcore.xb3in xcore.xb3ip xcore.xb3bn xcore.xb3bp xbuf.xtail xbuf.xdiode )
set groups = ( pair pair varactor varactor varactor varactor varactor varactor varactor varactor varactor varactor switch switch switch switch buffer buffer tail mirror mirror mirror mirror enable enable driver driver driver driver driver driver driver driver driver driver driver driver driver driver driver driver buffer_tail buffer_tail )
set gates = ( xcore.gp xcore.gn vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl vctrl xcore.s0 xcore.s1 xcore.s2 xcore.s3 xbuf.gp xbuf.gn xcore.vt ibvco en xcore.enb xcore.enb en en b0 b0 xcore.s0 xcore.s0 b1 b1 xcore.s1 xcore.s1 b2 b2 xcore.s2 xcore.s2 b3 b3 xcore.s3 xcore.s3 ibbuf ibbuf )
set drains = ( tp tn xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgn xcore.vgn xcore.vgn xcore.vgn xcore.vgn xcore.xp0 xcore.xp1 xcore.xp2 xcore.xp3 ckn ckp xcore.cs ibvco ibvco ibvco xcore.vt xcore.enb xcore.enb xcore.s0 xcore.s0 xcore.d0 xcore.d0 xcore.s1 xcore.s1 xcore.d1 xcore.d1 xcore.s2 xcore.s2 xcore.d2 xcore.d2 xcore.s3 xcore.s3 xcore.d3 xcore.d3 xbuf.cs ibbuf )
set sources = ( xcore.cs xcore.cs xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgn xcore.vgn xcore.vgn xcore.vgn xcore.vgn xcore.xn0 xcore.xn1 xcore.xn2 xcore.xn3 xbuf.cs xbuf.cs ts vssc xcore.vt xcore.vt vssc vssc vddc vssc vddc vssc xcore.vh vssc vddc vssc xcore.vh vssc vddc vssc xcore.vh vssc vddc vssc xcore.vh vssb vssb )
set bulks = ( vssc vssc xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgp xcore.vgn xcore.vgn xcore.vgn xcore.vgn xcore.vgn vssc vssc vssc vssc vssb vssb vssc vssc vssc vddc vssc vssc vddc vssc vddc vssc vddc vssc vddc vssc vddc vssc vddc vssc vddc vssc vddc vssc vddc vssb vssb )

* Terminal pairs, in the order vgs vgd vds vgb vdb vsb of the stress lines
set plus = ( g g d g d s )
set minus = ( s d s b b b )

* Sweep every band, five control points each
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($band/8)
  let bit2 = floor($band/4) - 2*floor($band/8)
  let bit1 = floor($band/2) - 2*floor($band/4)
  let bit0 = $band - 2*floor($band/2)
  alter vb3 dc = $&bit3*$&vdd_now
  alter vb2 dc = $&bit2*$&vdd_now
  alter vb1 dc = $&bit1*$&vdd_now
  alter vb0 dc = $&bit0*$&vdd_now
  tran 2p 11.2n 0 2p
  let vt = v(tp) - v(tn)
  foreach point 0 1 2 3 4
    let tstart = 5.5e-9 + 1.2e-9*$point
    let tstop = tstart + 0.9e-9
    let vpoint = 0.3 + (vdd_now - 0.6)/4*$point

    * Preset the results, because a failed measure keeps its old value
    let ta = -1
    let tb = -1
    let amp = 0
    meas tran ta when vt=0 rise=1 from=$&tstart
    meas tran tb when vt=0 rise=5 from=$&tstart
    meas tran amp max vt from=$&tstart to=$&tstop
    let freq = -1
    if (ta >= tstart) & (tb > ta)
      let freq = 4/(tb - ta)
    end
    echo "freq $band $&vpoint $&freq $&amp" >> vco_table.txt
  end

  * Peak terminal voltages over the five control points
  * Each vector is deleted before it is formed again, so that a bad node name leaves its peak at -1 and the post
  * script fails, instead of measuring the previous device again.
  let index = 1
  while index le $#names
    set device = "$&index"
    let g = v($gates[$device])
    let d = v($drains[$device])
    let s = v($sources[$device])
    let b = v($bulks[$device])
    foreach quantity 1 2 3 4 5 6
      unlet swing
      let swing = abs($plus[$quantity] - $minus[$quantity])
      let peak$quantity = -1
      meas tran peak$quantity max swing from=5e-9
    end
    echo "stress $band $groups[$device] $names[$device] $&peak1 $&peak2 $&peak3 $&peak4 $&peak5 $&peak6" >> vco_table.txt
    unlet g d s b
    let index = index + 1
  end
  destroy all
end

* Ramp VCTRL slowly at both window ends, band 8
* The up and down ramps are subtracted so that any DC leakage cancels, and each window holds whole cycles so that the ripple drops out.
alter vb3 dc = $&vdd_now
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let vm = vdd_now/2
let vl1 = 0.25
let vl2 = 0.35
let vh1 = vdd_now - 0.35
let vh2 = vdd_now - 0.25
alter @vctl[pwl] = [ 0 $&vm 5e-9 $&vm 5.2e-9 $&vl1 5.6e-9 $&vl1 7.6e-9 $&vl2 9.6e-9 $&vl1 9.8e-9 $&vh1 10.2e-9 $&vh1 12.2e-9 $&vh2 14.2e-9 $&vh1 15e-9 $&vh1 ]
tran 2p 15n 0 2p
let vt = v(tp) - v(tn)
let slope = 0.1/2e-9

* Take the filter capacitor's current out of the source current
let ivar = i(vctl) + i(vc2)

* Measure power at VMID over whole cycles
let ta = -1
let tb = 0
meas tran ta when vt=0 rise=1 from=4.2e-9
meas tran tb when vt=0 rise=5 from=4.2e-9
meas tran icore avg i(vddc) from=$&ta to=$&tb
meas tran ibuf avg i(vddb) from=$&ta to=$&tb
let pcore = -icore*vdd_now
let pbuf = -ibuf*vdd_now
echo "power $&pcore $&pbuf" >> vco_table.txt

* Average the VCTRL current over ten cycles in each ramp
let wcur = vector(4)
let window = 0
foreach tw 5.9e-9 7.9e-9 10.5e-9 12.5e-9
  let ta = -1
  let tb = 0
  let iw = 0
  meas tran ta when vt=0 rise=1 from=$tw
  meas tran tb when vt=0 rise=11 from=$tw
  meas tran iw avg ivar from=$&ta to=$&tb
  let wcur[window] = iw
  let window = window + 1
end
let cload_low = (wcur[1] - wcur[0])/(2*slope)
let cload_high = (wcur[3] - wcur[2])/(2*slope)
let vhi_now = vdd_now - 0.3
echo "load 0.3 $&cload_low" >> vco_table.txt
echo "load $&vhi_now $&cload_high" >> vco_table.txt
.endc

.end
