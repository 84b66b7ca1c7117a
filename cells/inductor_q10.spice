* Lumped inductor with series loss, Q = 10 at 5.5 GHz
.subckt inductor_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*5.5e9*l/10}
.ends inductor_q10
