* Charge pump dummy buffer
.subckt cp_amp IN OUT IB VDD VSS

* bias
xnb IB IB VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; takes the 50 uA input
xnt tn IB VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2 as=2.18p ad=1.22p ps=14.2u pd=7.16u  ; 40 uA tail of the NMOS pair
xnr pb IB VSS VSS sg13_lv_nmos w=6.4u l=1u ng=2 as=2.18p ad=1.22p ps=14.2u pd=7.16u  ; 40 uA into the PMOS reference
xpr pb pb VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; PMOS reference diode
xpt tp pb VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; 40 uA tail of the PMOS pair
xpc ncb pb VDD VDD sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA for the cascode bias
xnc ncb ncb VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long and narrow, 0.59 V at 10 uA

* NMOS pair, upper part of the window
xn1 on OUT tn VSS sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; 2 um pair, Vgs high enough to run up to the window top, 24 um2 for offset
xn2 x IN tn VSS sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  ; same as xn1
xp1 on on VDD VDD sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  ; 24u/2u load, diode at the output stage's gate level
xp2 x on VDD VDD sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u  ; same as xp1

* PMOS pair, lower part of the window
xp3 op OUT tp VDD sg13_lv_pmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 4 um raises Vsg, so the pair stays saturated down to 0.3 V
xp4 x IN tp VDD sg13_lv_pmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; same as xp3
xn3 om op VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; wide-swing mirror, W/L 2 lifts op toward x so both pair drains sit alike
xn4 xm op VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same as xn3
xn3c op ncb om VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; cascodes hold both mirror drains at the same voltage
xn4c x ncb xm VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; same as xn3c

* output stage
xp5 OUT x VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; puts x near 0.65 V, between the two pairs' limits
xn5 OUT IB VSS VSS sg13_lv_nmos w=9.6u l=1u ng=2 as=3.26p ad=1.82p ps=20.6u pd=10.4u  ; 60 uA class-A sink

* compensation
xcc x cz cap_cmim w=25.8u l=25.8u  ; 1 pF Miller
xrz cz OUT VSS rppd w=1u l=7.7u b=0  ; 2 kohm moves the zero into the left half plane

.ends cp_amp
