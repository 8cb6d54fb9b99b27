* Control voltage monitor thresholds

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vlo=0.3 vhi={vdd-0.3} tsettle=2u tramp=1.2m

* Supplies, the monitor's own and the logic's
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* Enable through 1 kohm with the run from the logic, dropped after the sweep
ven ens 0 pwl(0 {vdd} {3*tsettle+2*tramp} {vdd} {3*tsettle+2*tramp+1n} 0)
ren ens en 1k
xwen en 0 cparasitic c=10f

* VCTRL up and down, 0.5 mV/us, through the filter resistor
* Slower ramps move no threshold by more than 0.3 mV, and the 0.25 us step reads each to 0.13 mV.
vctl vctls 0 pwl(0 {vlo} {tsettle} {vlo} {tsettle+tramp} {vhi} {2*tsettle+tramp} {vhi} {2*tsettle+2*tramp} {vlo}
+ {3*tsettle+2*tramp} {vlo})
vsense vctls sense 0
rctl sense vctrl 18k
vc2 vctrl c2 0
xc2 c2 0 cap_cmim w=15u l=15u
xwv c2 0 cparasitic c=5f

* Same drive without the monitor, so that the difference is the monitor's own disturbance
rcopy vctls copy 18k
xccopy copy 0 cap_cmim w=15u l=15u
xwcopy copy 0 cparasitic c=5f

xmon vctrl en vhigh vlow vdd 0 vctrl_mon

* Synchroniser flip-flops of the logic
* The clock is held high, so the master latches hold. A master latch that follows the slow ramp flips
* regeneratively within picoseconds, and at the long time steps this stopped mismatch samples with a time step too
* small.
xwh vhigh 0 cparasitic c=10f
xwl vlow 0 cparasitic c=10f
vclk clk 0 {vdd}
vrst rstn 0 {vdd}
xsynch qh qhn clk vhigh rstn vddl 0 sg13g2_dfrbp_1
xsyncl ql qln clk vlow rstn vddl 0 sg13g2_dfrbp_1

.csparam vdd_now={vdd}
.csparam tsettle={tsettle}
.csparam tramp={tramp}
* Tight tolerances for the picoampere input current
* Allow 100 Newton iterations a time point. With the default 10, a hysteresis latch at its flip stopped some
* mismatch samples with a time step too small.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 itl4=100

.control
tran 10n 2.41m 0 0.25u
let half = vdd_now/2
let up_from = tsettle
let down_from = 2*tsettle + tramp
let slope = (vdd_now - 0.6)/tramp

* Thresholds, rising and falling VCTRL
meas tran vhigh_set find v(vctrl) when v(vhigh)=half rise=1 from=$&up_from
meas tran vhigh_clear find v(vctrl) when v(vhigh)=half fall=1 from=$&down_from
meas tran vlow_clear find v(vctrl) when v(vlow)=half fall=1 from=$&up_from
meas tran vlow_set find v(vctrl) when v(vlow)=half rise=1 from=$&down_from

* Current into VCTRL, the filter capacitor's taken out
let iin = i(vsense) - i(vc2)
let up_start = up_from + 1e-6
let up_stop = up_from + tramp - 1e-6
let down_start = down_from + 1e-6
let down_stop = down_from + tramp - 1e-6
meas tran iup avg iin from=$&up_start to=$&up_stop
meas tran idown avg iin from=$&down_start to=$&down_stop
let high_start = up_from + tramp + 1e-6
let high_stop = down_from
let low_start = down_from + tramp + 1e-6
let low_stop = low_start + tsettle - 1e-6
meas tran ihold_high avg iin from=$&high_start to=$&high_stop
meas tran ihold_low avg iin from=$&low_start to=$&low_stop

* Supply current with VCTRL held at each end
meas tran isup_high avg i(vdd) from=$&high_start to=$&high_stop
meas tran isup_low avg i(vdd) from=$&low_start to=$&low_stop

* Supply current and outputs with EN low
let off_start = 3*tsettle + 2*tramp + 1e-6
meas tran isup_off avg i(vdd) from=$&off_start to=2.41e-3
meas tran vhigh_off max v(vhigh) from=$&off_start to=2.41e-3
meas tran vlow_off max v(vlow) from=$&off_start to=2.41e-3

* Largest disturbance of VCTRL by the monitor over the sweep
* The EN edge at the end is left out. It kicks VCTRL by some millivolts, but the loop is off by then.
let disturb = abs(v(vctrl) - v(copy))
let sweep_stop = 3*tsettle + 2*tramp
meas tran vctrl_disturb max disturb from=$&up_from to=$&sweep_stop

* Figures
let vmid = vdd_now/2
let vhigh_v = vhigh_set
let vlow_v = vlow_set
let vhigh_mid_mv = (vhigh_set - vmid)*1e3
let vlow_mid_mv = (vlow_set - vmid)*1e3
let window_mv = (vhigh_set - vlow_set)*1e3
let hysteresis_high_mv = (vhigh_set - vhigh_clear)*1e3
let hysteresis_low_mv = (vlow_clear - vlow_set)*1e3
let supply_ua = -isup_high*1e6
if -isup_low*1e6 > supply_ua
  let supply_ua = -isup_low*1e6
end
let power_uw = supply_ua*vdd_now
let supply_off_na = -isup_off*1e9
let outputs_off_v = vhigh_off
if vlow_off > outputs_off_v
  let outputs_off_v = vlow_off
end
let vctrl_load_ff = (iup - idown)/(2*slope)*1e15
let vctrl_leak_pa = abs(ihold_high)*1e12
if abs(ihold_low)*1e12 > vctrl_leak_pa
  let vctrl_leak_pa = abs(ihold_low)*1e12
end
let vctrl_disturb_uv = vctrl_disturb*1e6
echo "vhigh_v = $&vhigh_v"
echo "vlow_v = $&vlow_v"
echo "vhigh_mid_mv = $&vhigh_mid_mv"
echo "vlow_mid_mv = $&vlow_mid_mv"
echo "window_mv = $&window_mv"
echo "hysteresis_high_mv = $&hysteresis_high_mv"
echo "hysteresis_low_mv = $&hysteresis_low_mv"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"
echo "supply_off_na = $&supply_off_na"
echo "outputs_off_v = $&outputs_off_v"
echo "vctrl_load_ff = $&vctrl_load_ff"
echo "vctrl_leak_pa = $&vctrl_leak_pa"
echo "vctrl_disturb_uv = $&vctrl_disturb_uv"
.endc

.end
