* Charge pump
.subckt cp UP DN ICP1 ICP0 FORCE VMID OUT DUMMY IREF VDD VSS

* reference, wide-swing cascode
xnrm nrm IREF VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; 25 uA unit from IREF, 2 um for matching
xnrc IREF ncas nrm VSS sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u  ; cascode unit, 1 um for output resistance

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
xppn ndn pg VDD VDD sg13_lv_pmos w=307.3u l=4u ng=16 as=64.15p ad=58.39p ps=352.4u pd=313.4u  ; feeds the down reference, 4% narrow for its higher drain voltage, centres the match over the window
xppc ncas pg VDD VDD sg13_lv_pmos w=80u l=4u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u  ; quarter current for the cascode bias

* cascode bias
xncb ncas ncas VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; low cascode bias, the mains sit at the edge of saturation so the sink runs down to 0.3 V

* down reference and sink
xndc ndn ncas ndm VSS sg13_lv_nmos w=128u l=1u ng=4 as=33.9p ad=24.3p ps=194u pd=130u  ; four cascode units
xndm ndm ndn VSS VSS sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u  ; four units in twelve fingers, W/L 48 halves the overdrive to 0.11 V and flattens the sink at 0.3 V
xnsc nd ncas nsm VSS sg13_lv_nmos w=128u l=1u ng=4 as=33.9p ad=24.3p ps=194u pd=130u  ; sink cascode, as the reference
xnsm nsm ndn VSS VSS sg13_lv_nmos w=96u l=2u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u  ; sink main, as the reference

* force inverter
xpfi forceb FORCE VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; stiff, so the enable NANDs' kicks leave forceb alone
xnfi forceb FORCE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half the PMOS

* Each pair of switches is driven through two paths from one NAND, three fast
* inverters to one switch and two to the other, whose first inverter is slow,
* so the pair hands over with about 10 ps of overlap at both ends of a pulse.
* Both paths end in equal inverters, so both switches of a pair see equal edges
* and the charge does not follow where the switch thresholds sit in the window.

* The PMOS of the switch paths are 0.15 um long. At the minimum length a 2 nm
* length error moves a PMOS threshold by about 2 mV, and the switch paths' PMOS
* were the largest share of the zero-skew charge under mismatch.

* up enable, UP and not FORCE
xpua upin UP VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 8u matches the rise to the series 6u fall
xpub upin forceb VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NAND pull-up
xnua upin UP ux VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; UP next to the output, forceb holds ux low
xnub ux forceb VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; NAND series pull-down

* up dummy switch, three fast inverters
xpu1 upa upin VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; fast stage
xnu1 upa upin VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast stage
xpu2 upc upa VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; fast stage
xnu2 upc upa VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast stage
xpu3 upt upc VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; switch driver, 30 ps edges on the 8u gate
xnu3 upt upc VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switch driver

* up output switch, slow inverter then driver
xpu4 upon upin VDD VDD sg13_lv_pmos w=2.9u l=0.15u as=0.986p ad=0.986p ps=6.48u pd=6.48u  ; as slow as two fast stages
xnu4 upon upin VSS VSS sg13_lv_nmos w=0.66u l=0.26u as=0.2244p ad=0.2244p ps=2u pd=2u  ; 0.26 um for matching, weaker than the down copy, centres the zero-charge skew
xpu5 upb upon VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; switch driver, as xpu3
xnu5 upb upon VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switch driver

* down enable, DN and not FORCE
xpda dnoff DN VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same load on DN as on UP
xpdb dnoff forceb VDD VDD sg13_lv_pmos w=8u l=0.15u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; NAND pull-up
xnda dnoff DN dx VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; as the up NAND
xndb dx forceb VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; NAND series pull-down

* down output switch, three fast inverters
xpd1 dna dnoff VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; fast stage
xnd1 dna dnoff VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast stage
xpd2 dnc dna VDD VDD sg13_lv_pmos w=4.6u l=0.15u as=1.564p ad=1.564p ps=9.88u pd=9.88u  ; fast stage
xnd2 dnc dna VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; fast stage
xpd3 dnt dnc VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; switch driver
xnd3 dnt dnc VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switch driver

* down dummy switch, slow inverter then driver
xpd4 dnon dnoff VDD VDD sg13_lv_pmos w=2.9u l=0.15u as=0.986p ad=0.986p ps=6.48u pd=6.48u  ; as slow as two fast stages
xnd4 dnon dnoff VSS VSS sg13_lv_nmos w=0.6u l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; 0.26 um for matching, its late turn-on at the pulse end levels the error over the window
xpd5 dnb dnon VDD VDD sg13_lv_pmos w=9.2u l=0.15u as=3.128p ad=3.128p ps=19.08u pd=19.08u  ; switch driver
xnd5 dnb dnon VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switch driver

* steering switches
xpso OUT upb pu VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 um for matching, 8u keeps the up node within 0.15 V of OUT
xpsd DUMMY upt pu VDD sg13_lv_pmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the output switch
xnso OUT dnt nd VSS sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 um for matching, 20 mV drop leaves the sink cascode in saturation at 0.3 V
xnsd DUMMY dnb nd VSS sg13_lv_nmos w=8u l=0.2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the output switch

* force switch
xnf OUT FORCE VMID VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; both halves, VMID sits mid-rail
xpf OUT forceb VMID VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; twice the NMOS for the PMOS mobility

* dummy decoupling
xcd DUMMY VSS cap_cmim w=58u l=58u  ; 5 pF, a 1.2 ns pulse moves the dummy by 24 mV instead of 0.4 V

.ends cp
