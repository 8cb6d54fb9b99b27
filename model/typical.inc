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
.param phase_start=-0.2814493863
.param join_time=1e-11
.param skew_offset=-7.672192868e-12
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
.param f0=6876756098
.param f1=6930533749
.param f2=6985593115
.param f3=7041985935
.param f4=7099766914
.param f5=7158993956
.param f6=7219728402
.param f7=7282035297
.param f8=7346384410
.param f9=7411646939
.param f10=7478566745
.param f11=7547799291
.param f12=7620506421
.param f13=7693087949
.param f14=7768604128
.param f15=7846388704
.param fit_freq=7478566745
.param kvco=418657592.1
.param kvco_curve=68696076.94
.param pv0=0.3
.param pv1=0.6
.param pv2=0.9
.param up0_0=73.18485478
.param dn0_0=77.80943057
.param up0_1=74.12478788
.param dn0_1=76.80150497
.param up0_2=74.9860944
.param dn0_2=72.93170037
.param up1_0=97.57980638
.param dn1_0=103.7459074
.param up1_1=98.83305051
.param dn1_1=102.4020066
.param up1_2=99.98145919
.param dn1_2=97.24226716
.param up2_0=121.974758
.param dn2_0=129.6823843
.param up2_1=123.5413131
.param dn2_1=128.0025083
.param up2_2=124.976824
.param dn2_2=121.5528339
.param up3_0=146.3697096
.param dn3_0=155.6188611
.param up3_1=148.2495758
.param dn3_1=153.6030099
.param up3_2=149.9721888
.param dn3_2=145.8634007
.param overlap=1.620763627e-10
.param r_filter=16199.06437
.param c1=1.503877099e-11
.param c2=6.062168253e-13
.param vmon_low=0.506726
.param vmon_high=0.692713
.param div_delay=5.058159516e-10
.param cload=2.362429071e-13
.param gain_ratio=1.202103683
.param share=1.074458326e-13
.param dummy_fn=57399920.7
.param dummy_zeta=0.914093831
.param loop_delay=8.223748631e-10
.param kick_current=2.0266571e-05
.param kick_time=5.149746375e-11
.param stop_time=2e-05
