* txpll detector and pump model

* Detector inputs
* One input is held back by skew_offset, so that the net charge is zero at the transistors' skew
AREF [refck] [refd] ref_in
AFB [fb] [fbd] fb_in
.model ref_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={1e-12 + max(skew_offset, 0)} fall_delay=1e-12
.model fb_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={1e-12 + max(-skew_offset, 0)} fall_delay=1e-12

* Tri-state detector: both flip-flops clear one overlap pulse after both are set
AHIGH high pullup
.model pullup d_pullup
AUPFF high refd NULL clear upd upbar flipflop
ADNFF high fbd NULL clear dnd dnbar flipflop
.model flipflop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
ACLEAR [upd dnd] clear overlap_gate
.model overlap_gate d_and rise_delay={max(overlap - 2e-12, 1e-12)} fall_delay=1e-12

* Pump: I = (1 - force) * (up * Iup(VCTRL) - dn * Idn(VCTRL)) for the ICP code, measured over the window.
* Up current ends just above the window and down current just below it, so VCTRL cannot leave the range
* over which the pump was measured.
APUMPIN [upd dnd] [up dn] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise={pump_edge} t_fall={pump_edge}

* Pump tables in uA, one for each ICP code
AUP0 vctrl up0 up_table0
AUP1 vctrl up1 up_table1
AUP2 vctrl up2 up_table2
AUP3 vctrl up3 up_table3
ADN0 vctrl dn0 dn_table0
ADN1 vctrl dn1 dn_table1
ADN2 vctrl dn2 dn_table2
ADN3 vctrl dn3 dn_table3
.model up_table0 pwl x_array=[{pv0} {pv1} {pv2} {pv2 + guard}] y_array=[{up0_0} {up0_1} {up0_2} 0]
.model up_table1 pwl x_array=[{pv0} {pv1} {pv2} {pv2 + guard}] y_array=[{up1_0} {up1_1} {up1_2} 0]
.model up_table2 pwl x_array=[{pv0} {pv1} {pv2} {pv2 + guard}] y_array=[{up2_0} {up2_1} {up2_2} 0]
.model up_table3 pwl x_array=[{pv0} {pv1} {pv2} {pv2 + guard}] y_array=[{up3_0} {up3_1} {up3_2} 0]
.model dn_table0 pwl x_array=[{pv0 - guard} {pv0} {pv1} {pv2}] y_array=[0 {dn0_0} {dn0_1} {dn0_2}]
.model dn_table1 pwl x_array=[{pv0 - guard} {pv0} {pv1} {pv2}] y_array=[0 {dn1_0} {dn1_1} {dn1_2}]
.model dn_table2 pwl x_array=[{pv0 - guard} {pv0} {pv1} {pv2}] y_array=[0 {dn2_0} {dn2_1} {dn2_2}]
.model dn_table3 pwl x_array=[{pv0 - guard} {pv0} {pv1} {pv2}] y_array=[0 {dn3_0} {dn3_1} {dn3_2}]

* Edge-order charge: while one pulse leads the other, the switches add kick_current in its direction for up
* to kick_time, so the charge against skew is steep near zero and then follows the pump current. The kick's
* edges are far shorter than the pump's, because a lead of a few picoseconds must carry its whole charge.
AUPFIRST [upd ~dnd] upfirst one_sided
ADNFIRST [dnd ~upd] dnfirst one_sided
.model one_sided d_and rise_delay=1e-12 fall_delay=1e-12
AUPLATE upfirst uplate kick_window
ADNLATE dnfirst dnlate kick_window
.model kick_window d_buffer rise_delay={kick_time} fall_delay=1e-12 inertial_delay=true
AUPKICK [upfirst ~uplate] upkickd one_sided
ADNKICK [dnfirst ~dnlate] dnkickd one_sided
AKICK [upkickd dnkickd] [upkick dnkick] kick_switch
.model kick_switch dac_bridge out_low=0 out_high=1 t_rise={kick_edge} t_fall={kick_edge}

* Pump current
BPUMP 0 vctrl i = 1e-6*(1 - v(force))*({kick_current*1e6}*(v(upkick) - v(dnkick))
+ + (1 - v(icp1))*(1 - v(icp0))*(v(up)*v(up0) - v(dn)*v(dn0))
+ + (1 - v(icp1))*v(icp0)*(v(up)*v(up1) - v(dn)*v(dn1))
+ + v(icp1)*(1 - v(icp0))*(v(up)*v(up2) - v(dn)*v(dn2))
+ + v(icp1)*v(icp0)*(v(up)*v(up3) - v(dn)*v(dn3)))

* Switch nodes: the current sources' drains, lumped, join VCTRL while UP or DN is high and rest on the dummy node
* while both are low.  The dummy node follows VCTRL as cp_amp does, a second-order response of dummy_fn and
* dummy_zeta; it starts on VCTRL.
EDUMMY dummy_in 0 vctrl 0 1
RDUMMY dummy_in dummy_l {2*dummy_zeta/(2*3.141592653589793*dummy_fn*1e-12)}
LDUMMY dummy_l dummy_c {1/((2*3.141592653589793*dummy_fn)**2*1e-12)}
CDUMMY dummy_c 0 1p
EDUMMYOUT dummy 0 dummy_c 0 1
CDRAINS drains 0 {share}
BJOIN 0 drains i = {share/join_time}*(max(v(up), v(dn))*(v(vctrl) - v(drains))
+ + (1 - max(v(up), v(dn)))*(v(dummy) - v(drains)))
BJOINED vctrl 0 i = {share/join_time}*max(v(up), v(dn))*(v(vctrl) - v(drains))
