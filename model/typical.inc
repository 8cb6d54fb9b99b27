* txpll behavioural model parameters, generated: do not edit
* Generator: make model-include
* Run: signoff sim signoff/txpll.toml model --corner tt, folder tt_fref_mhz_234.375, schematic blocks
* Stimulus idle, 20 us from reset (model/behaviour.py idle-include)
.param vdd=1.2
.param fref=234375000
.param ref_delay=1e-09
.param ref_edge=1e-12
.param pump_edge=2e-11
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
.param phase_start=-0.2806614058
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
.param f0=6767855684
.param f1=6830789533
.param f2=6895512333
.param f3=6962110475
.param f4=7030676309
.param f5=7101308678
.param f6=7174113519
.param f7=7249204533
.param f8=7326654143
.param f9=7406743258
.param f10=7489792204
.param f11=7574562188
.param f12=7663757478
.param f13=7755314201
.param f14=7850426541
.param f15=7949126385
.param fit_freq=7489792204
.param kvco=439345725.6
.param kvco_curve=-38493066.58
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=72.01343413
.param dn0_0=79.65084647
.param up0_1=76.09394804
.param dn0_1=74.42135206
.param up0_2=74.42661002
.param dn0_2=68.0387275
.param up1_0=96.01791217
.param dn1_0=106.2011286
.param up1_1=101.4585974
.param dn1_1=99.22846941
.param up1_2=99.23548003
.param dn1_2=90.71830333
.param up2_0=120.0223902
.param dn2_0=132.7514108
.param up2_1=126.8232467
.param dn2_1=124.0355868
.param up2_2=124.04435
.param dn2_2=113.3978792
.param up3_0=144.0268683
.param dn3_0=159.3016929
.param up3_1=152.1878961
.param dn3_1=148.8427041
.param up3_2=148.85322
.param dn3_2=136.077455
.param overlap=1.274801089e-10
.param r_filter=17996.89031
.param c1=1.001885934e-11
.param c2=3.498610635e-13
.param vmon_low=0.512354
.param vmon_high=0.686896
.param div_delay=5.091780018e-10
.param cload=2.939365269e-13
.param kick_current=0.0005628491419
.param kick_time=2.672203655e-11
.param stop_time=2e-05
