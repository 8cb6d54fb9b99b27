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
.param up0_0=76.17036279
.param dn0_0=75.79465342
.param up0_1=76.37059579
.param dn0_1=76.08374242
.param up0_2=76.52941206
.param dn0_2=74.84272673
.param up1_0=101.5604837
.param dn1_0=101.0595379
.param up1_1=101.8274611
.param dn1_1=101.4449899
.param up1_2=102.0392161
.param dn1_2=99.79030231
.param up2_0=126.9506046
.param dn2_0=126.3244224
.param up2_1=127.2843263
.param dn2_1=126.8062374
.param up2_2=127.5490201
.param dn2_2=124.7378779
.param up3_0=152.3407256
.param dn3_0=151.5893068
.param up3_1=152.7411916
.param dn3_1=152.1674848
.param up3_2=153.0588241
.param dn3_2=149.6854535
.param overlap=1.628330456e-10
.param r_filter=17996.87727
.param c1=1.503926215e-11
.param c2=6.058195825e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.058155982e-10
.param cload=2.362465235e-13
.param gain_ratio=1.186656432
.param loop_delay=7.940471889e-10
.param kick_current=1.894826859e-05
.param kick_time=6.06217048e-11
.param stop_time=2e-05
