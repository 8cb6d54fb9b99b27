* TSPC divide-by-2
.subckt tspc_div2 CK Q VDD VSS

* The state sits on FIRST, SECOND and QB. With CK low, Q high is FIRST=VDD
* SECOND=VDD QB=0 and Q low is FIRST=0 SECOND=VDD QB=VDD. With CK high, Q high
* is FIRST=0 SECOND=VDD QB=0 and Q low is FIRST=VDD SECOND=0 QB=VDD.

* Input latch, transparent while CK is low
xp1 FIRST_STACK QB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two in series, 2x for the PMOS mobility
xp2 FIRST CK FIRST_STACK VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as xp1
xn1 FIRST QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; single device, light load on QB

* Precharged stage, evaluates while CK is high
xp3 SECOND CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; precharge within half a period at 3.9 GHz
xn2 SECOND FIRST SECOND_STACK VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series, fast discharge
xn3 SECOND_STACK CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xn2

* Output latch, holds while CK is low
xp4 QB SECOND VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; single device
xn4 QB CK QB_STACK VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series
xn5 QB_STACK SECOND VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xn4

* Output inverter
xqn Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the next clock input or FB
xqp Q QB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2x the NMOS

.ends tspc_div2
