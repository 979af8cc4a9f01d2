* small, extracted by Magic
.subckt small A B VSS
X0 A__a_10_20t0 B__label1xt0 VSS__label2xn4 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X1 AB A__a_10_20n3 VSS sky130_fd_pr__res_generic_nd w=0.5 l=10
Rw0 A A__a_10_20t0 12.5
Rw1 A A__a_10_20n3 40.2
Rw2 B B__label1xt0 7.1
Rw3 VSS VSS__label2xn4 3.3
Cw0 A__a_10_20n3 VSS 2.5e-15
Cw1 VSS A__a_10_20t0 1.5f
Cw2 A B__label1xt0 0.75f
Cw3 A__a_10_20t0 A__a_10_20n3 4f
Cw4 B VSS__label2xn4 3.25e-15
Cw5 A
+ B 0.0005p
Cw6 VSS__label2xn4 VSS 1f $ **FLOATING
Cw7 AB VSS 2fF
Cw8 B__label1xt0 VSS 0.25f m=2
.ends small
