* txpll behavioural model parameters, generated: do not edit
* Generator: make model-include
* Run: signoff sim signoff/txpll.toml model --corner tt, folder tt_fref_mhz_234.375, schematic blocks
* Stimulus idle, 20 us from reset (model/behaviour.py idle-include)
.param vdd=1.2
.param fref=234375000
.param ref_delay=1e-09
.param ref_edge=1e-14
.param pump_edge=2e-12
.param kick_edge=1e-12
.param guard=0.005
.param vmid=0.6
.param force_ron=1000
.param division=32
.param fb_rise=3e-11
.param out_step=2.666666667e-10
.param max_step=2.133333333e-10
.param logic=1
.param fixed_b3=0
.param fixed_b2=0
.param fixed_b1=0
.param fixed_b0=0
.param fixed_icp1=0
.param fixed_icp0=1
.param vctrl_start=0.6
.param phase_start=-0.2814494692
.param hold_ghz=0
.param hold_start=0
.param hold_stop=0
.param stop_start=0
.param stop_stop=0
.param drift_1=0
.param drift_2=0
.param drift_t1=1
.param drift_t2=2
.param drift_t3=3
.param drift_t4=4
.param drift_t5=5
.param f0=6876695823
.param f1=6930478296
.param f2=6985542729
.param f3=7041940873
.param f4=7099727451
.param f5=7158960383
.param f6=7219701030
.param f7=7282014458
.param f8=7346370164
.param f9=7411640251
.param f10=7478568565
.param f11=7547807904
.param f12=7620523984
.param f13=7693114652
.param f14=7768640426
.param f15=7846435170
.param fit_freq=7478568565
.param kvco=418710040.9
.param kvco_curve=68588542.19
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=76.17570366
.param dn0_0=76.18358663
.param up0_1=76.38887763
.param dn0_1=76.50783538
.param up0_2=76.51989195
.param dn0_2=75.25827491
.param up1_0=101.5676049
.param dn1_0=101.5781155
.param up1_1=101.8518368
.param dn1_1=102.0104472
.param up1_2=102.0265226
.param dn1_2=100.3443665
.param up2_0=126.9595061
.param dn2_0=126.9726444
.param up2_1=127.3147961
.param dn2_1=127.513059
.param up2_2=127.5331532
.param dn2_2=125.4304582
.param up3_0=152.3514073
.param dn3_0=152.3671733
.param up3_1=152.7777553
.param dn3_1=153.0156708
.param up3_2=153.0397839
.param dn3_2=150.5165498
.param overlap=1.620764231e-10
.param r_filter=17996.87727
.param c1=1.503926215e-11
.param c2=6.058182298e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.058155982e-10
.param cload=2.362465235e-13
.param gain_ratio=1.193288359
.param loop_delay=8.22234095e-10
.param kick_current=1.96777145e-05
.param kick_time=7.590916394e-11
.param stop_time=2e-05
