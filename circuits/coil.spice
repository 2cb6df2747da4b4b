* Off-chip coil

* Coil of quality factor 40 at 2.44 GHz, loss held constant over frequency
.subckt coil a b l=1n
lcoil a mid {l}                       ; off-chip inductance
rloss mid b {2*3.14159265*2.44e9*l/40} ; series loss for Q = 40 at f0
.ends coil
