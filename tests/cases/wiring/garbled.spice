* a capacitor whose value cannot be read
.subckt pump2 VIN CLK VOUT VSS
Cw0 a VSS 30e-15
Cw1 a b 4O.0e-15
Cw2 b VSS 60e-15
.ends pump2
