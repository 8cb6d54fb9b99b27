* Reference buffer
.subckt ref_buf IN OUT VDD VSS

* Input stage
xn1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3 fF on the 50 ohm source
xp1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice n for a centred trip

* Output stage
xn2 OUT mid VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u ; fanout 3, 25 fF load
xp2 OUT mid VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; twice n for equal edges

.ends ref_buf
