* Loop filter
.subckt lpf VCTRL FORCE VMID VDD VSS

* zero
xr VCTRL nz VSS rppd w=1u l=62.8u b=0  ; 16.2 kohm with its contacts, same strip width as the pump reference resistor; Icp R 10% below 18 kohm's wins back the margin that the pump's switch-node sharing takes
xc1a nz VSS cap_cmim w=40.8u l=40.8u  ; 2.5 pF, six make C1 = 15 pF for the margin with the sampling, 0.8 to 1.0 ns of loop delay and the switch-node sharing
xc1b nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1c nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1d nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1e nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1f nz VSS cap_cmim w=40.8u l=40.8u  ; same

* ripple pole
xc2 VCTRL VSS cap_cmim w=15u l=15u  ; 0.34 pF, so C2 is 0.84 pF at lock with the varactors' 0.24 pF and the pump side's 0.25 pF; it also holds VCTRL against the varactors' current at twice the carrier

* C1 force switch
* Hold C1 on VMID while FORCE is high. Charged through the filter resistor
* alone, C1 would still be settling when the band search starts.
xpfi forceb FORCE VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; local inverter, twice the NMOS
xnfi forceb FORCE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; local inverter
xnz nz FORCE VMID VSS sg13_lv_nmos w=8u l=0.2u ng=2 as=2.04p ad=1.52p ps=13.4u pd=4.76u  ; mid-rail half, 0.2 um to keep its leakage off C1 when hot
xpz nz forceb VMID VDD sg13_lv_pmos w=16u l=0.2u ng=4 as=3.4p ad=3.04p ps=22.7u pd=17.5u  ; twice the NMOS for the PMOS mobility

.ends lpf
