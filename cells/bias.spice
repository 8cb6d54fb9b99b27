* Bias generator
.subckt bias EN IBVCO IBBUF IBDIV IBC2C IBAMP IREF VMID VDD VSS

* Enable inverter
xinvn enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only
xinvp enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice n for a centred trip

* Beta multiplier core
xm1 ng ng VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit, long for match
xm2 pg ng ns VSS sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; K = 4 units
xrs ns VSS VSS rppd w=1u l=45.6u b=0 ; 11 uA a branch at tt
xm3 pg pg VDD VDD sg13_lv_pmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; unit, 11 uA in 1 um fingers
xm4 ng pg VDD VDD sg13_lv_pmos w=5u l=1u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; matches xm3

* Hold off while disabled
xoffp pg EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls mirror gates to VDD
xoffn ng enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls core gate to VSS

* Start-up
xsup kick enb VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, 0.2 uA
xsdn kick ng VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; outpulls xsup once the core runs
xsoff kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clears kick while disabled
xskick pg kick ng VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ties pg to ng until running

* VMID divider
* Keep the string stiff, because the force switches hang C1 and VCTRL on VMID
* and the band search needs both there within the sequencer's wait.
xdtop dtop enb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 0.2% of the string
xd4 dtop d3 VSS rppd w=1u l=14.3u b=0 ; 3.75 kohm units, 3.75 kohm at VMID, 80 uA
xd3 d3 VMID VSS rppd w=1u l=14.3u b=0
xd2 VMID d1 VSS rppd w=1u l=14.3u b=0
xd1 d1 dbot VSS rppd w=1u l=14.3u b=0
xdbot dbot EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; same on-resistance as xdtop

* Reference divider
* Kept apart from VMID so that charge dumped on VMID by the force switch
* does not move vref, IREF and the supply share of every output.
xrtop rtop enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.8% of the string
xr8 rtop r7 VSS rppd w=1u l=57.4u b=0 ; 15 kohm units, 10 uA
xr7 r7 r6 VSS rppd w=1u l=57.4u b=0
xr6 r6 r5 VSS rppd w=1u l=57.4u b=0
xr5 r5 r4 VSS rppd w=1u l=57.4u b=0
xr4 r4 vref VSS rppd w=1u l=57.4u b=0
xr3 vref r2 VSS rppd w=1u l=57.4u b=0
xr2 r2 r1 VSS rppd w=1u l=57.4u b=0
xr1 r1 rbot VSS rppd w=1u l=57.4u b=0
xrbot rbot EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same on-resistance as xrtop

* Supply reference amplifier
xatail atail pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xain adiode vfb atail atail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair, own well
xaref agate vref atail atail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair, own well
xaload adiode adiode afoot VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long for low offset
xaout agate adiode afoot VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xaload
xacc agate VDD cap_cmim w=26u l=26u ; 1 pF dominant pole
xaoff agate EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; shuts the pass devices
xafoot afoot EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 mV on, opens the load when off

* Supply-proportional current
xpass vfb agate VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 25 uA in 2 um fingers, matches xiref
xrref vfb VSS VSS rppd w=1u l=69.8u b=0 ; 18 kohm, the loop filter's geometry exactly
xiref IREF agate VDD VDD sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 3/8 vdd over 18 kohm

* Output mirrors
* Each output adds 9 uA from the core to 41 uA from the supply reference.
* The core share rises steeply with temperature and the vdd/R share falls
* at low supply and high sheet resistance, so the sum stays inside 40 to
* 60 uA at the corners and their crossings, which neither does alone.
xcvco IBVCO pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xsvco IBVCO agate VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 of 5 pass fingers, 41 uA
xcbuf IBBUF pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xsbuf IBBUF agate VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 of 5 pass fingers, 41 uA
xcdiv IBDIV pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xsdiv IBDIV agate VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 of 5 pass fingers, 41 uA
xcc2c IBC2C pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xsc2c IBC2C agate VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 of 5 pass fingers, 41 uA
xcamp IBAMP pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 of 5 core fingers, 9 uA
xsamp IBAMP agate VDD VDD sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 8 of 5 pass fingers, 41 uA

.ends bias
