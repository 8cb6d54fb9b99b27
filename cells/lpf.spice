* Loop filter
.subckt lpf VCTRL VSS

* zero
xr VCTRL nz VSS rppd w=1u l=69.8u b=0  ; 18.0 kohm with its contacts, same strip width as the pump reference resistor
xc1a nz VSS cap_cmim w=40.8u l=40.8u  ; 2.5 pF, four make C1 = 10 pF
xc1b nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1c nz VSS cap_cmim w=40.8u l=40.8u  ; same
xc1d nz VSS cap_cmim w=40.8u l=40.8u  ; same

* ripple pole
xc2 VCTRL VSS cap_cmim w=15u l=15u  ; 0.34 pF, so C2 is 0.67 pF at mid-window with the varactors' 0.24 to 0.44 pF on VCTRL

.ends lpf
