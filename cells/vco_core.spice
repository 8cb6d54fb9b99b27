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
* The tail gate is about 2.5 pF and only IB charges it, so the tail reaches full current only tens of ns after EN.
xtail CS VT TS VSS sg13_lv_nmos w=525u l=0.3u ng=210 as=99.6p ad=99.6p ps=610u pd=607u ; 105 times the diode, 5.25 mA, sets the tank swing

* Cross-coupled pair
xm1 TP GP CS VSS sg13_lv_nmos w=100u l=0.13u ng=50 as=19.6p ad=19p ps=125u pd=119u ; wide for start-up gm at slow, band 0
xm2 TN GN CS VSS sg13_lv_nmos w=100u l=0.13u ng=50 as=19.6p ad=19p ps=125u pd=119u ; matches xm1
xcc1 TN GP cap_cmim w=19.3u l=19.3u ; 560 fF, about three times the pair's gate
xcc2 TP GN cap_cmim w=19.3u l=19.3u ; matches xcc1

* Gate, varactor and bank bias
* The pair's gates sit at 0.8 vdd, so that gate to bulk stays under 1.6 V at the top of the swing at fast.
xrtop VDD VB VSS rppd w=0.5u l=23.2u b=0 ; 12 kohm, VB at 0.8 vdd
xrmid VB VV VSS rppd w=0.5u l=3.47u b=0 ; 1.8 kohm, VV at 0.77 vdd
xrlow VV VH VSS rppd w=0.5u l=31.3u b=0 ; 16.2 kohm, VH at vdd/2
xrbot VH VSS VSS rppd w=0.5u l=58u b=0 ; 30 kohm, 20 uA through the chain
xcvb VB VSS cap_cmim w=20u l=20u ; 600 fF keeps VB quiet
xcvv VV VSS cap_cmim w=20u l=20u ; 600 fF keeps VV quiet
xcvh VH VSS cap_cmim w=20u l=20u ; 600 fF keeps VH quiet
xrgp VB GP VSS rppd w=0.5u l=9.5u b=0 ; 5 kohm, far above the coupling capacitor's 40 ohm
xrgn VB GN VSS rppd w=0.5u l=9.5u b=0 ; matches xrgp

* Varactors
* PMOS in an n-well tied to source and drain, biased at VV through 10 kohm, with the gates on VCTRL.
* Gate and bulk both stay inside the supply, and VCTRL - VV crosses the threshold near VMID.
* The kit's RF model puts a fixed 40 ohm (rgo) in series with every gate, so one wide device would
* have a Q near 3. Five cells, each with its own gate contact, keep the tank's swing flat over VCTRL.
xvarp1 VGP VCTRL VGP VGP sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; 0.3 um for the C ratio, five cells for Kvco near 400 MHz/V
xvarp2 VGP VCTRL VGP VGP sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarp3 VGP VCTRL VGP VGP sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarp4 VGP VCTRL VGP VGP sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarp5 VGP VCTRL VGP VGP sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarn1 VGN VCTRL VGN VGN sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarn2 VGN VCTRL VGN VGN sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarn3 VGN VCTRL VGN VGN sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarn4 VGN VCTRL VGN VGN sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xvarn5 VGN VCTRL VGN VGN sg13_lv_pmos w=9u l=0.3u ng=5 as=1.98p ad=1.98p ps=13u pd=13u rfmode=1 ; as xvarp1
xwvp VGP VGP VSS isolbox l=25u w=3.5u ; n-well to substrate, estimated by the kit's isolation box of the same outline with its inner diode shorted
xwvn VGN VGN VSS isolbox l=25u w=3.5u ; matches xwvp
xcvp TP VGP cap_cmim w=55u l=55u ; 4.5 pF, 25 times the varactor, so VCTRL moves the well by only 4% and the gain settles in 50 ns
xcvn TN VGN cap_cmim w=55u l=55u ; matches xcvp
xrvp VV VGP VSS rppd w=0.5u l=19.3u b=0 ; 10 kohm, costs the tank 2% of its Q
xrvn VV VGN VSS rppd w=0.5u l=19.3u b=0 ; matches xrvp

* Fixed tank capacitor
xcfix TP TN cap_cmim w=13u l=13u ; 255 fF across the tank sets the band centre

* Switched bank
* An off switch's nodes rest at VH, not VDD, so its gate to drain stays near VH plus the node's swing. The MIM
* capacitors block the DC, and the nodes' troughs stay above ground, so the junctions stay reverse-biased.

* Band bit 0
xb0in S0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb0ip S0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb0bn D0 S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb0bp D0 S0 VH VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off level VH, only leakage to supply
xc0p TP XP0 cap_cmim w=4.3u l=4.3u ; 28 fF, one band step
xc0n TN XN0 cap_cmim w=4.3u l=4.3u ; matches xc0p
xs0 XP0 S0 XN0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; 41 ohm, its off capacitance trims the band step
xr0p XP0 D0 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias, 0 V when on, VH when off
xr0n XN0 D0 VSS rppd w=0.5u l=19u b=0 ; matches xr0p

* Band bit 1
xb1in S1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb1ip S1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb1bn D1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb1bp D1 S1 VH VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off level VH, only leakage to supply
xc1p TP XP1 cap_cmim w=6.1u l=6.1u ; 56 fF, two steps
xc1n TN XN1 cap_cmim w=6.1u l=6.1u ; matches xc1p
xs1 XP1 S1 XN1 VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u ; scaled with the capacitor
xr1p XP1 D1 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr1n XN1 D1 VSS rppd w=0.5u l=19u b=0 ; matches xr1p

* Band bit 2
xb2in S2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb2ip S2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb2bn D2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb2bp D2 S2 VH VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off level VH, only leakage to supply
xc2p TP XP2 cap_cmim w=8.59u l=8.59u ; 112 fF, four steps
xc2n TN XN2 cap_cmim w=8.59u l=8.59u ; matches xc2p
xs2 XP2 S2 XN2 VSS sg13_lv_nmos w=64u l=0.13u ng=32 as=12.8p ad=12.2p ps=80.8u pd=76.2u ; scaled with the capacitor
xr2p XP2 D2 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr2n XN2 D2 VSS rppd w=0.5u l=19u b=0 ; matches xr2p

* Band bit 3
xb3in S3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb3ip S3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xb3bn D3 S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xb3bp D3 S3 VH VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off level VH, only leakage to supply
xc3p TP XP3 cap_cmim w=12.16u l=12.16u ; 224 fF, eight steps
xc3n TN XN3 cap_cmim w=12.16u l=12.16u ; matches xc3p
xs3 XP3 S3 XN3 VSS sg13_lv_nmos w=128u l=0.13u ng=64 as=24.9p ad=24.3p ps=157u pd=152u ; scaled with the capacitor
xr3p XP3 D3 VSS rppd w=0.5u l=19u b=0 ; 10 kohm bias
xr3n XN3 D3 VSS rppd w=0.5u l=19u b=0 ; matches xr3p

.ends vco_core
