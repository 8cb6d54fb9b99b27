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
xp1 on on VDD VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; diode at the output stage's gate level, 1 um quarters the gate load on on, so the mirror pole no longer limits the follower
xp2 x on VDD VDD sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; same as xp1

* PMOS pair, lower part of the window
xp3 op OUT tp VDD sg13_lv_pmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 4 um raises Vsg, so the pair stays saturated down to 0.3 V; 24 um2 for offset, as the NMOS pair
xp4 x IN tp VDD sg13_lv_pmos w=6u l=4u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; same as xp3
xn3 om op VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; wide-swing mirror, W/L 2 lifts op toward x so both pair drains sit alike; 2 um trades offset against the folded path's pole
xn4 xm op VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; same as xn3
xn3c op ncb om VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; cascodes hold both mirror drains at the same voltage
xn4c x ncb xm VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; same as xn3c

* output stage
xp5 OUT x VDD VDD sg13_lv_pmos w=150u l=1u ng=15 as=30p ad=30p ps=166u pd=166u  ; 150u at 180 uA puts x near 0.65 V, level with the load diode, so the follower's offset stays under 2 mV over the window
xn5 OUT IB VSS VSS sg13_lv_nmos w=28.8u l=1u ng=2 as=9.792p ad=5.472p ps=58.96u pd=29.56u  ; 180 uA class-A sink, whose current gives xp5 the gm that keeps the output pole on 2 pF above the unity gain

* compensation
xcc x cz cap_cmim w=29.4u l=29.4u  ; 1.3 pF Miller, the dummy node follows VCTRL at 34 to 84 MHz, damping 0.72 or more
xrz cz OUT VSS rppd w=1u l=11.5u b=0  ; 3 kohm puts the left-half-plane zero on the output pole

.ends cp_amp
