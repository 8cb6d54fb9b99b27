* Control voltage monitor
.subckt vctrl_mon VCTRL EN VHIGH VLOW VDD VSS

* Enable inverter
xeni enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only
xenp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for a centred trip

* Threshold ladder, 17, 6 and 17 units
* The taps sit at 23/40 and 17/40 of VDD, so the window is VMID +- 0.075 VDD and follows the supply.
xltop ltop enb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.2% of the string
xr40 ltop r39 VSS rppd w=0.5u l=28u b=0 ; 14.5 kohm units, 2.1 uA through 40
xr39 r39 r38 VSS rppd w=0.5u l=28u b=0 ; unit
xr38 r38 r37 VSS rppd w=0.5u l=28u b=0 ; unit
xr37 r37 r36 VSS rppd w=0.5u l=28u b=0 ; unit
xr36 r36 r35 VSS rppd w=0.5u l=28u b=0 ; unit
xr35 r35 r34 VSS rppd w=0.5u l=28u b=0 ; unit
xr34 r34 r33 VSS rppd w=0.5u l=28u b=0 ; unit
xr33 r33 r32 VSS rppd w=0.5u l=28u b=0 ; unit
xr32 r32 r31 VSS rppd w=0.5u l=28u b=0 ; unit
xr31 r31 r30 VSS rppd w=0.5u l=28u b=0 ; unit
xr30 r30 r29 VSS rppd w=0.5u l=28u b=0 ; unit
xr29 r29 r28 VSS rppd w=0.5u l=28u b=0 ; unit
xr28 r28 r27 VSS rppd w=0.5u l=28u b=0 ; unit
xr27 r27 r26 VSS rppd w=0.5u l=28u b=0 ; unit
xr26 r26 r25 VSS rppd w=0.5u l=28u b=0 ; unit
xr25 r25 r24 VSS rppd w=0.5u l=28u b=0 ; unit
xr24 r24 refh VSS rppd w=0.5u l=28u b=0 ; unit
xr23 refh r22 VSS rppd w=0.5u l=28u b=0 ; unit
xr22 r22 r21 VSS rppd w=0.5u l=28u b=0 ; unit
xr21 r21 r20 VSS rppd w=0.5u l=28u b=0 ; unit
xr20 r20 r19 VSS rppd w=0.5u l=28u b=0 ; unit
xr19 r19 r18 VSS rppd w=0.5u l=28u b=0 ; unit
xr18 r18 refl VSS rppd w=0.5u l=28u b=0 ; unit
xr17 refl r16 VSS rppd w=0.5u l=28u b=0 ; unit
xr16 r16 r15 VSS rppd w=0.5u l=28u b=0 ; unit
xr15 r15 r14 VSS rppd w=0.5u l=28u b=0 ; unit
xr14 r14 r13 VSS rppd w=0.5u l=28u b=0 ; unit
xr13 r13 r12 VSS rppd w=0.5u l=28u b=0 ; unit
xr12 r12 r11 VSS rppd w=0.5u l=28u b=0 ; unit
xr11 r11 r10 VSS rppd w=0.5u l=28u b=0 ; unit
xr10 r10 r9 VSS rppd w=0.5u l=28u b=0 ; unit
xr9 r9 r8 VSS rppd w=0.5u l=28u b=0 ; unit
xr8 r8 r7 VSS rppd w=0.5u l=28u b=0 ; unit
xr7 r7 r6 VSS rppd w=0.5u l=28u b=0 ; unit
xr6 r6 r5 VSS rppd w=0.5u l=28u b=0 ; unit
xr5 r5 r4 VSS rppd w=0.5u l=28u b=0 ; unit
xr4 r4 r3 VSS rppd w=0.5u l=28u b=0 ; unit
xr3 r3 r2 VSS rppd w=0.5u l=28u b=0 ; unit
xr2 r2 r1 VSS rppd w=0.5u l=28u b=0 ; unit
xr1 r1 lbot VSS rppd w=0.5u l=28u b=0 ; unit
xlbot lbot EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same on-resistance as xltop

* Park the string at VDD while disabled, so that both tails are off
* Only the upper tap is pulled. A second pull on the lower tap would drive current through the middle of the string.
xpark refh EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; leakage only

* High comparator, VCTRL against refh
* The tail gate sits on refh, 0.43 VDD below the supply, so its current needs no bias branch of its own.
xhtail htail refh VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, 0.2 to 0.6 uA over the corners
xhin ha VCTRL htail VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um2, about 3 mV of pair offset against 3 fF on VCTRL
xhref hb refh htail VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xhin
xhda ha ha VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode load, long and narrow so that ha sits at least 0.27 V up, which the latch needs when hot
xhdb hb hb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xhda
xhxa ha hb VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u ; cross-coupled, 1.1 times the diode for a few mV of hysteresis
xhxb hb ha VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u ; matches xhxa
xhma hm hb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the hb current
xhmb hout ha VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the ha current
xhpa hm hm VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror diode
xhpb hout hm VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror output, hout rises when VCTRL is above refh
xhoff hout enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds hout and so VHIGH low while disabled
xhin2n hbuf hout VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, little shoot-through at a slow input
xhin2p hbuf hout VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhin2n

* VHIGH buffer
xhon VHIGH hbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one flip-flop input
xhop VHIGH hbuf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for equal edges

* Low comparator, VCTRL against refl
xltail ltail refh VDD VDD sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhtail
xlin la VCTRL ltail VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhin
xlref lb refl ltail VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xlin
xlda la la VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhda
xldb lb lb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhda
xlxa la lb VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u ; as xhxa
xlxb lb la VSS VSS sg13_lv_nmos w=1.1u l=8u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u ; as xhxa
xlma lm la VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the la current
xlmb lout lb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the lb current
xlpa lm lm VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror diode
xlpb lout lm VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror output, lout rises when VCTRL is below refl
xloff lout enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhoff
xlin2n lbuf lout VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhin2n
xlin2p lbuf lout VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhin2n

* VLOW buffer
xlon VLOW lbuf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xhon
xlop VLOW lbuf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xhop

.ends vctrl_mon
