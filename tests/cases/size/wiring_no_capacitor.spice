* an extracted netlist with no capacitor
.subckt cell A Y VSS
M0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
