* Coil pi model
.subckt coil A B l=0.5n

* Series branch with Q = coil_q at 7.35 GHz
Lser A MID {l}
Rser MID B {2*3.14159265*7.35e9*l/coil_q}

* Oxide and substrate at each end
Cox1 A SUBA {30e-6*l} ; estimate, 12 fF for 0.4 nH, grows with the coil's size
Rsub1 SUBA 0 400 ; estimate for the substrate under the coil
Cox2 B SUBB {30e-6*l} ; as Cox1
Rsub2 SUBB 0 400 ; as Rsub1

.ends coil
