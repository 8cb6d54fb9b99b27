* Oscillator output buffer
.subckt vco_buf INP INN OUTP OUTN IB VDD VSS

* Tail mirror
xdiode IB IB VSS VSS sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; two 2.5 um unit fingers
xtail CS IB VSS VSS sg13_lv_nmos w=550u l=0.3u ng=220 as=105p ad=104p ps=639u pd=634u ; 110 times the diode, 5.5 mA

* Input coupling and gate bias
* The tank sits at VDD, so a DC-coupled gate would reach VDD plus the swing against the substrate.
* A part of the swing is given up so that the gate stays under 1.6 V at fast with VG high enough for slow.
xrtop VDD VG VSS rppd w=0.5u l=11.6u b=0 ; 6 kohm, VG at 0.85 vdd for the tail's headroom at slow
xrbot VG VSS VSS rppd w=0.5u l=65.6u b=0 ; 34 kohm, 30 uA through the pair
xcvg VG VSS cap_cmim w=20u l=20u ; 600 fF keeps VG quiet
xccp INP GP cap_cmim w=5.75u l=5.75u ; 50 fF against about 20 fF of gate, so the gate keeps about two thirds of the swing
xccn INN GN cap_cmim w=5.75u l=5.75u ; matches xccp
xrgp VG GP VSS rppd w=0.5u l=38.5u b=0 ; 20 kohm, 0.6% of the tank's Q
xrgn VG GN VSS rppd w=0.5u l=38.5u b=0 ; matches xrgp

* Differential pair
xm1 OUTN GP CS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; switches fully on the tank swing, light load on the tank
xm2 OUTP GN CS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xm1

* Loads
xrp VDD OUTP VSS rppd w=6u l=2.2u b=0 ; 100 ohm, 0.55 V swing and a 10 GHz pole with 160 fF
xrn VDD OUTN VSS rppd w=6u l=2.2u b=0 ; matches xrp

.ends vco_buf
