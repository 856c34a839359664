* an extracted netlist whose capacitor value is not a number
.subckt cell A Y VSS
C0 Y VSS 1.5x
.ends
