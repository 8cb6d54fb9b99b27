* LC oscillator core
.subckt vco_core VCTRL B3 B2 B1 B0 EN TP TN TS IB VDD VSS

* Enable logic
xeni ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a centred trip point

* Tail mirror
xdiode IB IB VSS VSS sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; two 2.5 um unit fingers
xpassn IB EN VT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small drop at 50 uA
xpassp IB ENB VT VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xpassn
xoff VT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tail off while EN is low
* The tail gate is about 3 pF and only IB charges it, so the tail reaches full current only some 80 ns after EN.
xtail CS VT TS VSS sg13_lv_nmos w=650u l=0.3u ng=260 as=124p ad=124p ps=755u pd=749u ; 130 times the diode, 6.5 mA for a fast start at slow

* Cross-coupled pair
xm1 TP GP CS VSS sg13_lv_nmos w=72u l=0.13u ng=36 as=14.3p ad=13.7p ps=90.2u pd=85.7u ; wide for start-up gm, leaves the tail 0.44 V at rest
xm2 TN GN CS VSS sg13_lv_nmos w=72u l=0.13u ng=36 as=14.3p ad=13.7p ps=90.2u pd=85.7u ; matches xm1
xcc1 TN GP cap_cmim w=18.2u l=18.2u ; 500 fF, large against the pair's gate capacitance
xcc2 TP GN cap_cmim w=18.2u l=18.2u ; matches xcc1

* Gate bias and varactor bias
xrtop VDD VB VSS rppd w=0.5u l=5.79u b=0 ; 3 kohm, VB at 0.95 vdd
xrmid VB VV VSS rppd w=0.5u l=8.11u b=0 ; 4.2 kohm, VV at 0.88 vdd
xrbot VV VSS VSS rppd w=0.5u l=102u b=0 ; 52.8 kohm, 20 uA through the chain
xcvb VB VSS cap_cmim w=20u l=20u ; 600 fF keeps VB quiet
xcvv VV VSS cap_cmim w=20u l=20u ; 600 fF keeps VV quiet
xrgp VB GP VSS rppd w=0.5u l=9.5u b=0 ; 5 kohm, far above the coupling capacitor's 43 ohm
xrgn VB GN VSS rppd w=0.5u l=9.5u b=0 ; matches xrgp

* Varactors
* The gates sit about a threshold above VMID, so the C-V transition is centred in the control window.
* Each gate floats on 4.5 pF and 10 kohm (48 ns), and its mean drifts for some 50 ns after start-up,
* so a run that reads the tuning curve within 10 ns of start-up shows about 6% less gain than the loop sees.
xvarp VCTRL VGP VCTRL VSS sg13_lv_nmos w=52u l=0.3u ng=26 as=10.5p ad=9.88p ps=66.5u pd=61.9u rfmode=1 ; 0.3 um for a 3.4:1 C ratio, width sets Kvco near 420 MHz/V
xvarn VCTRL VGN VCTRL VSS sg13_lv_nmos w=52u l=0.3u ng=26 as=10.5p ad=9.88p ps=66.5u pd=61.9u rfmode=1 ; matches xvarp
xcvp TP VGP cap_cmim w=55u l=55u ; 4.5 pF, 20 times the varactor, so the gate keeps 95% of the tank swing
xcvn TN VGN cap_cmim w=55u l=55u ; matches xcvp
xrvp VV VGP VSS rppd w=0.5u l=19.3u b=0 ; 10 kohm, costs the tank 2% of its Q
xrvn VV VGN VSS rppd w=0.5u l=19.3u b=0 ; matches xrvp

* Fixed tank capacitor
xcfix TP TN cap_cmim w=13.8u l=13.8u ; 290 fF across the tank puts band 15 at 7.97 GHz

* Band bit 0
xb0in S0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb0ip S0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb0bn D0 S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb0bp D0 S0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xc0p TP XP0 cap_cmim w=4.53u l=4.53u ; 31 fF, one band step
xc0n TN XN0 cap_cmim w=4.53u l=4.53u ; matches xc0p
xs0 XP0 S0 XN0 VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 66 ohm for a switch Q near 20
xr0p XP0 D0 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias, 0 V when on, vdd when off
xr0n XN0 D0 VSS rppd w=0.5u l=19u b=0 ; matches xr0p

* Band bit 1
xb1in S1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb1ip S1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb1bn D1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb1bp D1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xc1p TP XP1 cap_cmim w=6.43u l=6.43u ; 62 fF, two steps
xc1n TN XN1 cap_cmim w=6.43u l=6.43u ; matches xc1p
xs1 XP1 S1 XN1 VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; scaled with the capacitor
xr1p XP1 D1 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr1n XN1 D1 VSS rppd w=0.5u l=19u b=0 ; matches xr1p

* Band bit 2
xb2in S2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb2ip S2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb2bn D2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb2bp D2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xc2p TP XP2 cap_cmim w=9.05u l=9.05u ; 124 fF, four steps
xc2n TN XN2 cap_cmim w=9.05u l=9.05u ; matches xc2p
xs2 XP2 S2 XN2 VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u ; scaled with the capacitor
xr2p XP2 D2 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr2n XN2 D2 VSS rppd w=0.5u l=19u b=0 ; matches xr2p

* Band bit 3
xb3in S3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb3ip S3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb3bn D3 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb3bp D3 S3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xc3p TP XP3 cap_cmim w=12.82u l=12.82u ; 249 fF, eight steps
xc3n TN XN3 cap_cmim w=12.82u l=12.82u ; matches xc3p
xs3 XP3 S3 XN3 VSS sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u ; scaled with the capacitor
xr3p XP3 D3 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr3n XN3 D3 VSS rppd w=0.5u l=19u b=0 ; matches xr3p

.ends vco_core
