* Lumped coil: ideal L with the series loss that gives Q at 1.95 GHz
.subckt jt_coil A B l=1n q=10
L1 A M {l}
R1 M B {6.2832*1.95e9*l/q}
.ends jt_coil
