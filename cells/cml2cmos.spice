* CML to CMOS converter
.subckt cml2cmos INP INN OUT IB VDD VSS

* Tail mirror
xdiode IB IB VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 50 uA reference
xtail TAIL IB VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6 as=2.73p ad=2.28p ps=18.6u pd=15u ; 6x, 250 uA for 130 ps edges into the coupling cap

* Input pair with mirror load
xinp AMP INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; full switching with 250 mV differential
xinn MIRROR INN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xinp
xloadd MIRROR MIRROR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; 125 uA at 0.6 V below VDD
xloado AMP MIRROR VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; matches xloadd

* Coupling and self-biased inverter
* The feedback resistor holds the first inverter at its own threshold, so the
* slicing level tracks the inverters and the duty cycle stays near 50%.
xcouple AMP SLICE cap_cmim w=10u l=10u ; 150 fF, 10x the inverter gate
xfeedback SLICE SHARP VSS rppd w=0.5u l=80u b=0 ; 40 kohm, high-pass at 80 MHz
xslicen SHARP SLICE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit finger, light load on the coupling cap
xslicep SHARP SLICE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2x the NMOS for a mid-supply threshold

* Output inverters
xbuf1n FLAT SHARP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same ratio as the slicer
xbuf1p FLAT SHARP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same ratio as the slicer
xbuf2n OUT FLAT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 2x for the divider clock load
xbuf2p OUT FLAT VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u ; 2x for the divider clock load

.ends cml2cmos
