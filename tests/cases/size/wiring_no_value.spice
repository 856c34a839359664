* an extracted netlist whose capacitor has no value
.subckt cell A Y VSS
C0 Y VSS
.ends
