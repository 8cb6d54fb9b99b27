* Charge pump
.subckt cp UP DN ICP1 ICP0 FORCE VMID OUT DUMMY IREF VDD VSS

* reference, wide-swing cascode
xnrm nrm IREF VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 25 uA unit from IREF, 2 um for matching
xnrc IREF ncas nrm VSS sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u  ; cascode unit, 1 um for output resistance

* start-up
* The cascode bias has a second state with ncas low, every cascode off and IREF at VDD.
* There this diode from IREF carries the reference current into ncas until the cascodes
* take it. Running, IREF sits at most 70 mV above ncas and the diode is off.
xnsu IREF IREF ncas VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um, at most 22 nA running (fast and hot, code 0)

* code current, 3 units plus ICP0 plus 2 ICP1
xnam nam IREF VSS VSS sg13_lv_nmos w=24u l=2u ng=3 as=5.76p ad=5.76p ps=33.4u pd=33.4u  ; three units, always on
xnac nac ncas nam VSS sg13_lv_nmos w=96u l=1u ng=3 as=23p ad=23p ps=129u pd=129u  ; cascodes of the three units
xnas pg VDD nac VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  ; on switch copies the coded legs' drop
xnbm nbm IREF VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; one unit for ICP0
xnbc nbc ncas nbm VSS sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u  ; its cascode
xnbs pg ICP0 nbc VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; ICP0 leg switch, 20 mV drop
xncm ncm IREF VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; two units for ICP1
xncc ncc ncas ncm VSS sg13_lv_nmos w=64u l=1u ng=2 as=21.8p ad=12.2p ps=129u pd=64.8u  ; their cascodes
xncs pg ICP1 ncc VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; ICP1 leg switch, 20 mV drop

* PMOS mirror
* Keep the mirror at 4 um. A longer or wider source loads the up node, which then
* settles too slowly at the slow corner for the long up pulse to match the sink.
xppd pg pg VDD VDD sg13_lv_pmos w=320u l=4u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u  ; code current diode, 0.17 V overdrive at 100 uA, 4 um for output resistance
xppu pu pg VDD VDD sg13_lv_pmos w=320u l=4u ng=16 as=66.8p ad=60.8p ps=366.7u pd=326.1u  ; up source, copies the diode and stays within 2% of it down to 0.27 V at fast
xppn ndn pg VDD VDD sg13_lv_pmos w=309.8u l=4u ng=16 as=64.67p ad=58.86p ps=355.3u pd=315.9u  ; feeds the down reference, 3% narrow for its higher drain voltage, centres the match over the window
xppc ncas pg VDD VDD sg13_lv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u  ; quarter current for the cascode bias

* cascode bias
xncb ncas ncas VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; low cascode bias, the mains sit at the edge of saturation so the sink runs down to 0.3 V

* down reference and sink
xndc ndn ncas ndm VSS sg13_lv_nmos w=128u l=1u ng=4 as=33.9p ad=24.3p ps=194u pd=130u  ; four cascode units
xndm ndm ndn VSS VSS sg13_lv_nmos w=192u l=4u ng=12 as=41.28p ad=36.48p ps=220.4u pd=195.1u  ; W/L 48 halves the overdrive to 0.11 V and flattens the sink at 0.3 V, 4 um for matching
xnsc nd ncas nsm VSS sg13_lv_nmos w=128u l=1u ng=4 as=33.9p ad=24.3p ps=194u pd=130u  ; sink cascode, as the reference
xnsm nsm ndn VSS VSS sg13_lv_nmos w=192u l=4u ng=12 as=41.28p ad=36.48p ps=220.4u pd=195.1u  ; sink main, as the reference

* force inverter
xpfi forceb FORCE VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; stiff, so the enable NANDs' kicks leave forceb alone
xnfi forceb FORCE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half the PMOS

* Each pair of switches is driven by two equal drivers, one from a true copy of
* the enable (inverter) and one from a complement (pass gate). The pre-driver
* delays the edge that turns a switch off, so each pair makes before it breaks,
* and a pulse's charge starts and ends on like edges of equal drivers. The up
* and down pairs are built alike, so their on-times track over the corners.

* up enable, UP and not FORCE
xpua upin UP VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 8u matches the rise to the series 6u fall
xpub upin forceb VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NAND pull-up
xnua upin UP ux VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; UP next to the output, forceb holds ux low
xnub ux forceb VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; NAND series pull-down

* up true and complement
xpuc upc upin VDD VDD sg13_lv_pmos w=11u l=0.15u as=3.74p ad=3.74p ps=22.68u pd=22.68u  ; stronger than the down copy, centres the zero-charge skew
xnuc upc upin VSS VSS sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u  ; stronger than the down copy
xpux upx VSS upin VDD sg13_lv_pmos w=2.3u l=0.15u as=0.782p ad=0.782p ps=5.28u pd=5.28u  ; pass gate, sized against the inverter to level the error over the window
xnux upx VDD upin VSS sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u  ; pass gate

* up pre-drivers, late fall so that each PMOS switch turns off late
xpup1 upo upx VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; fast rise
xnup1 upo upx VSS VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; slow fall, 0.26 um for matching
xpup2 upd upc VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; as xpup1
xnup2 upd upc VSS VSS sg13_lv_nmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as xnup1

* up drivers
xpub1 upb upo VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; output switch driver, 30 ps edges on the 8u gate
xnub1 upb upo VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; output switch driver
xput1 upt upd VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; dummy switch driver, as the output's
xnut1 upt upd VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; dummy switch driver

* down enable, DN and not FORCE
xpda dnoff DN VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same load on DN as on UP
xpdb dnoff forceb VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NAND pull-up
xnda dnoff DN dx VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; as the up NAND
xndb dx forceb VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; NAND series pull-down

* down true and complement
xpdc dnc dnoff VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; true copy
xndc2 dnc dnoff VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; true copy
xpdx dnx VSS dnoff VDD sg13_lv_pmos w=2.3u l=0.15u as=0.782p ad=0.782p ps=5.28u pd=5.28u  ; pass gate, as the up one
xndx dnx VDD dnoff VSS sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u  ; pass gate

* down pre-drivers, late rise so that each NMOS switch turns off late
xpdp1 dno dnc VDD VDD sg13_lv_pmos w=4.5u l=0.15u as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; slower rise than the NMOS's fall, sets the down pair's lag
xndp1 dno dnc VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast fall
xpdp2 dnd dnx VDD VDD sg13_lv_pmos w=4.5u l=0.15u as=1.53p ad=1.53p ps=9.68u pd=9.68u  ; as xpdp1
xndp2 dnd dnx VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xndp1

* down drivers
xpdt1 dnt dno VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; output switch driver
xndt1 dnt dno VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; output switch driver
xpdb1 dnb dnd VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; dummy switch driver
xndb1 dnb dnd VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; dummy switch driver

* steering switches
xpso OUT upb pu VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 um for matching, 8u keeps the up node within 0.15 V of OUT
xpsd DUMMY upt pu VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the output switch
xnso OUT dnt nd VSS sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 um for matching, 20 mV drop leaves the sink cascode in saturation at 0.3 V
xnsd DUMMY dnb nd VSS sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the output switch

* force switch
xnf OUT FORCE VMID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; both halves, VMID sits mid-rail
xpf OUT forceb VMID VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for the PMOS mobility

* dummy decoupling
xcd DUMMY VSS cap_cmim w=36.5u l=36.5u  ; 2 pF, a 1.2 ns pulse moves the dummy by 60 mV instead of 0.4 V, and cp_amp's output pole stays fast

.ends cp
