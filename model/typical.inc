* txpll behavioural model parameters, generated: do not edit
* Generator: make model-include
* Run: signoff sim signoff/txpll.toml model --corner tt, folder tt_fref_mhz_234.375, schematic blocks
* Stimulus idle, 20 us from reset (model/behaviour.py idle-include)
.param vdd=1.2
.param fref=234375000
.param ref_delay=1e-09
.param ref_edge=1e-12
.param pump_edge=2e-11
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
.param phase_start=-0.2814494744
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
.param f0=6876695677
.param f1=6930478164
.param f2=6985542612
.param f3=7041940771
.param f4=7099727366
.param f5=7158960315
.param f6=7219700980
.param f7=7282014428
.param f8=7346370177
.param f9=7411640262
.param f10=7478568575
.param f11=7547807906
.param f12=7620524120
.param f13=7693114760
.param f14=7768640562
.param f15=7846435336
.param fit_freq=7478568575
.param kvco=418788210.5
.param kvco_curve=68326226.03
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=76.1703627
.param dn0_0=75.79465338
.param up0_1=76.37059581
.param dn0_1=76.0837424
.param up0_2=76.52941188
.param dn0_2=74.84272661
.param up1_0=101.5604836
.param dn1_0=101.0595378
.param up1_1=101.8274611
.param dn1_1=101.4449899
.param up1_2=102.0392158
.param dn1_2=99.79030215
.param up2_0=126.9506045
.param dn2_0=126.3244223
.param up2_1=127.2843263
.param dn2_1=126.8062373
.param up2_2=127.5490198
.param dn2_2=124.7378777
.param up3_0=152.3407254
.param dn3_0=151.5893068
.param up3_1=152.7411916
.param dn3_1=152.1674848
.param up3_2=153.0588238
.param dn3_2=149.6854532
.param overlap=1.628330456e-10
.param r_filter=17996.86634
.param c1=1.003232071e-11
.param c2=6.058191885e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.058155759e-10
.param cload=2.362486495e-13
.param gain_ratio=1.186684196
.param kick_current=1.895109054e-05
.param kick_time=6.061267905e-11
.param stop_time=2e-05
