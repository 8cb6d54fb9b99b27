* CML divide-by-2
.subckt cml_div2 CKP CKN QP QN IB VDD VSS

* Clock bias
xbias IB IB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 1/10.7 of a clock switch, 0.47 mA a switch at rest
xrbp IB GATEP VSS rppd w=0.5u l=5u b=0 ; 2.6 kohm, clears a start-up offset on xccp within 0.4 ns
xrbn IB GATEN VSS rppd w=0.5u l=5u b=0 ; matches xrbp

* Clock coupling
* The clock is AC-coupled onto switches that sit directly on VSS. A tail device
* below DC-coupled switches has no headroom at a 0.95 V clock common mode.
xccp CKP GATEP cap_cmim w=10u l=10u ; 150 fF, 5x the gate load of two switches
xccn CKN GATEN cap_cmim w=10u l=10u ; matches xccp

* Master latch, transparent while CKP is high
* Both latches rest at a symmetric metastable point. Set .ic on MP and MN, or
* the divider need not start in a noiseless simulation.
xrmp VDD MP VSS rppd w=2u l=4u b=0 ; 555 ohm, hold gain above 1 at slow down to 3 GHz
xrmn VDD MN VSS rppd w=2u l=4u b=0 ; matches xrmp
xmdp MN QN MTRACK VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; unit 2 um fingers, switches fully with 300 mV
xmdn MP QP MTRACK VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xmdp
xmxp MP MN MHOLD VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.2u pd=11.5u ; 2.5 um fingers, 5/8 of the data pair, lighter latch nodes with hold kept down to 1 GHz at slow
xmxn MN MP MHOLD VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.2u pd=11.5u ; matches xmxp
xmct MTRACK GATEP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; mirror of xbias, peaks near 1.2 mA with the clock
xmch MHOLD GATEN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xmct

* Slave latch, transparent while CKN is high
xrsp VDD QP VSS rppd w=2u l=4u b=0 ; matches xrmp
xrsn VDD QN VSS rppd w=2u l=4u b=0 ; matches xrmp
xsdp QN MP STRACK VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; as xmdp
xsdn QP MN STRACK VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; as xmdp
xsxp QP QN SHOLD VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.2u pd=11.5u ; as xmxp
xsxn QN QP SHOLD VSS sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.2u pd=11.5u ; as xmxp
xsct STRACK GATEN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; as xmct
xsch SHOLD GATEP VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; as xmct

.ends cml_div2
