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
.param phase_start=-0.2814523848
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
.param f0=6879187363
.param f1=6932824938
.param f2=6987737051
.param f3=7043974991
.param f4=7101592984
.param f5=7160648412
.param f6=7221202055
.param f7=7283318352
.param f8=7347487934
.param f9=7412516721
.param f10=7479180942
.param f11=7548179608
.param f12=7620702843
.param f13=7692980615
.param f14=7768215641
.param f15=7845702067
.param fit_freq=7479180942
.param kvco=414362643.2
.param kvco_curve=78311461.74
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=76.18515759
.param dn0_0=76.3348604
.param up0_1=76.58935966
.param dn0_1=76.5145003
.param up0_2=76.76116867
.param dn0_2=75.13573566
.param up1_0=101.5802101
.param dn1_0=101.7798139
.param up1_1=102.1191462
.param dn1_1=102.0193337
.param up1_2=102.3482249
.param dn1_2=100.1809809
.param up2_0=126.9752626
.param dn2_0=127.2247673
.param up2_1=127.6489328
.param dn2_1=127.5241672
.param up2_2=127.9352811
.param dn2_2=125.2262261
.param up3_0=152.3703152
.param dn3_0=152.6697208
.param up3_1=153.1787193
.param dn3_1=153.0290006
.param up3_2=153.5223373
.param dn3_2=150.2714713
.param overlap=1.648446831e-10
.param r_filter=17996.89031
.param c1=1.001885934e-11
.param c2=5.324459994e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.058031583e-10
.param cload=2.36424861e-13
.param gain_ratio=1.102179252
.param kick_current=1.041571726e-05
.param kick_time=7.721364511e-11
.param stop_time=2e-05
