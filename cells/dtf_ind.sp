* dtf_ind line inductor model

.subckt dtf_ind a b l=1.2n
* section inductance
L1 a mid {l}
* constant loss for a Q of 15 at 2 GHz
R1 mid b {2*3.14159265*2e9*l/15}
.ends dtf_ind
