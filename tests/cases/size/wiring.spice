* an extracted netlist: two capacitors on Y, one between Y and A
.subckt cell A Y VSS
M0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 Y VSS 1.5f
c1 a y 2e-15
C2 A VSS 0.25f
.ends
