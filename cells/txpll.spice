* txpll top level

* Oscillator, tank coils and output buffer.  The tuning runs reuse this
* partition with VCTRL driven from a source.
.subckt txpll_vco VCTRL B3 B2 B1 B0 EN CKP CKN IBVCO IBBUF VDD VSS
+ ltank=0.4n ltail=0.6n
XVCO VCTRL B3 B2 B1 B0 EN TP TN TS IBVCO VDD VSS vco_core
XLP VDD TP coil l={ltank}
XLN VDD TN coil l={ltank}
XLT TS VSS coil l={ltail}
XW1 TP VSS cparasitic c=10f ; tank to buffer and coil
XW2 TN VSS cparasitic c=10f
XBUF TP TN CKP CKN IBBUF VDD VSS vco_buf
XW3 CKP VSS cparasitic c=15f ; output run to the divider and the serialiser
XW4 CKN VSS cparasitic c=15f
.ends txpll_vco

* Feedback divider, 32 in all
.subckt txpll_div CKP CKN FBCK IBDIV IBC2C VDD VSS
* The drawn divider's own output routes reach the converter's inputs.
XD2 CKP CKN D2P D2N IBDIV VDD VSS cml_div2
XC2C D2P D2N D2 IBC2C VDD VSS cml2cmos
XW3 D2 VSS cparasitic c=3f
XT1 D2 D4 VDD VSS tspc_div2
XT2 D4 D8 VDD VSS tspc_div2
XT3 D8 D16 VDD VSS tspc_div2
XT4 D16 FBCK VDD VSS tspc_div2
XW4 FBCK VSS cparasitic c=10f ; run back to the pfd
.ends txpll_div

* Reference path, detector, pump, filter, bias and the VCTRL monitor
.subckt txpll_pump REF EN ICP1 ICP0 FORCE FBCK REFCK VCTRL VHIGH VLOW UPO DNO IBVCO IBBUF IBDIV IBC2C VDD VSS

* bias
XBIAS EN IBVCO IBBUF IBDIV IBC2C IBAMP IREF VMID VDD VSS bias

* reference path
XREF REF REFCK VDD VSS ref_buf
XW1 REFCK VSS cparasitic c=10f ; pfd input run

* detector, pump and filter
XPFD REFCK FBCK UP DN VDD VSS pfd
XCP UP DN ICP1 ICP0 FORCE VMID VCTRL DUMMY IREF VDD VSS cp
XAMP VCTRL DUMMY IBAMP VDD VSS cp_amp
XLPF VCTRL FORCE VMID VDD VSS lpf
XW2 VCTRL VSS cparasitic c=5f ; filter to varactor run

* detector outputs for the logic's phase check
XTAP UP DN UPO DNO VDD VSS phase_buf
XW5 UPO VSS cparasitic c=10f ; run to the logic's phase check
XW6 DNO VSS cparasitic c=10f

* lock point monitor
XMON VCTRL EN VHIGH VLOW VDD VSS vctrl_mon
XW3 VHIGH VSS cparasitic c=10f ; run to the logic's synchroniser
XW4 VLOW VSS cparasitic c=10f

.ends txpll_pump

.subckt txpll REF EN B3 B2 B1 B0 ICP1 ICP0 FORCE CKP CKN REFCK FBCK VHIGH VLOW UPO DNO VDD VSS
+ ltank=0.4n ltail=0.6n
XPUMP REF EN ICP1 ICP0 FORCE FBCK REFCK VCTRL VHIGH VLOW UPO DNO IBVCO IBBUF IBDIV IBC2C VDD VSS txpll_pump
XOSC VCTRL B3 B2 B1 B0 EN CKP CKN IBVCO IBBUF VDD VSS txpll_vco ltank={ltank} ltail={ltail}
XDIV CKP CKN FBCK IBDIV IBC2C VDD VSS txpll_div
.ends txpll
