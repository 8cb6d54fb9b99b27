* Phase-frequency detector
.subckt pfd REF FB UP DN VDD VSS

* reference half
xpr1 refx REF VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; precharge of refa while REF is low
xpr2 refa RST refx VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; no precharge during reset
xnr1 refa RST VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 6u discharges refa and the 12u it drives in one gate delay
xpr3 refb refa VDD VDD sg13_lv_pmos w=12u l=0.18u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; pulls refb high on reset and sets the overlap, 0.18 um for matching
xnr2 refb REF refy VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 6u stack settles refb well inside the shortest pulse
xnr3 refy refa VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; stacked pull-down
xpr4 refb UP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, loses to the evaluation stack
xnr4 refb UP VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper, loses to the reset pull-up
xpr5 UP refb VDD VDD sg13_lv_pmos w=8u l=0.18u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; stiff output, so the pump's Miller charge does not move the pulse end, 0.18 um for matching
xnr5 UP refb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half the PMOS for equal edges

* feedback half
xpf1 fbx FB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as the reference half
xpf2 fba RST fbx VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as the reference half
xnf1 fba RST VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same as the reference half
xpf3 fbb fba VDD VDD sg13_lv_pmos w=12u l=0.18u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; same as the reference half
xnf2 fbb FB fby VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same as the reference half
xnf3 fby fba VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same as the reference half
xpf4 fbb DN VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper
xnf4 fbb DN VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; weak keeper
xpf5 DN fbb VDD VDD sg13_lv_pmos w=8u l=0.18u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same drive as UP
xnf5 DN fbb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same drive as UP

* Take the reset from copies of UP and DN. A gate input whose load depends
* on the other input's state would slow the later pulse's edge by up to
* 1.6 ps and steepen the detector near zero skew.
xpq1 rq refb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small copy of the UP inverter
xnq1 rq refb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small copy of the UP inverter
xpq2 fq fbb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small copy of the DN inverter
xnq2 fq fbb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small copy of the DN inverter

* reset when both copies are high, NAND with both stacking orders
xpa1 rstb rq VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; NAND pull-up
xpa2 rstb fq VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; NAND pull-up
xna1 rstb rq na VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; rq above fq
xna2 na fq VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; rq above fq
xna3 rstb fq nb VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fq above rq, so neither input sees more load
xna4 nb rq VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fq above rq
xpr RST rstb VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; drives the four reset devices, 10u
xnr RST rstb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; half the PMOS

.ends pfd
