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
.param phase_start=-0.2812113968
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
.param f0=6768203407
.param f1=6831149797
.param f2=6895885764
.param f3=6962497744
.param f4=7031078132
.param f5=7101725824
.param f6=7174546814
.param f7=7249654864
.param f8=7327115559
.param f9=7407230605
.param f10=7490310804
.param f11=7575098555
.param f12=7664297145
.param f13=7755889747
.param f14=7851027700
.param f15=7949754840
.param fit_freq=7490310804
.param kvco=440351681.9
.param kvco_curve=-34513193.65
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=72.01343413
.param dn0_0=79.65084652
.param up0_1=76.09394814
.param dn0_1=74.4213523
.param up0_2=74.42661015
.param dn0_2=68.03872734
.param up1_0=96.01791218
.param dn1_0=106.2011287
.param up1_1=101.4585975
.param dn1_1=99.22846973
.param up1_2=99.23548019
.param dn1_2=90.71830312
.param up2_0=120.0223902
.param dn2_0=132.7514109
.param up2_1=126.8232469
.param dn2_1=124.0355872
.param up2_2=124.0443502
.param dn2_2=113.3978789
.param up3_0=144.0268683
.param dn3_0=159.301693
.param up3_1=152.1878963
.param dn3_1=148.8427046
.param up3_2=148.8532203
.param dn3_2=136.0774547
.param overlap=1.274801089e-10
.param r_filter=17996.89031
.param c1=1.001885934e-11
.param c2=3.498610635e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.068313738e-10
.param cload=2.940885827e-13
.param gain_ratio=8.148556295
.param kick_current=0.0007144927649
.param kick_time=2.105056395e-11
.param stop_time=2e-05
