* UP and DN buffers for the control logic
.subckt phase_buf UP DN UPO DNO VDD VSS

* up copy
xpu1 upx UP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1.5u of gate on UP, a tenth of the pump's
xnu1 upx UP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the PMOS
xpu2 UPO upx VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; drives the logic's two inputs and 10 fF of wire
xnu2 UPO upx VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half the PMOS

* down copy
xpd1 dnx DN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the up copy
xnd1 dnx DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; as the up copy
xpd2 DNO dnx VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; as the up copy
xnd2 DNO dnx VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as the up copy

.ends phase_buf
