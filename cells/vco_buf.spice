* Oscillator output buffer
.subckt vco_buf INP INN OUTP OUTN IB VDD VSS

* Tail mirror
xdiode IB IB VSS VSS sg13_lv_nmos w=5u l=0.3u ng=2 as=1.7p ad=0.95p ps=11.4u pd=5.76u ; two 2.5 um unit fingers
xtail CS IB VSS VSS sg13_lv_nmos w=550u l=0.3u ng=220 as=105p ad=104p ps=639u pd=634u ; 110 times the diode, 5.5 mA

* Differential pair
xm1 OUTN INP CS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; switches fully on the tank swing, light load on the tank
xm2 OUTP INN CS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xm1

* Loads
xrp VDD OUTP VSS rppd w=6u l=2.2u b=0 ; 100 ohm, 0.55 V swing and a 10 GHz pole with 160 fF
xrn VDD OUTN VSS rppd w=6u l=2.2u b=0 ; matches xrp

.ends vco_buf
