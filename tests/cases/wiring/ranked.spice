* two nets with unequal wiring, the bigger (a, 100 fF) first in the file
.subckt pump2 VIN CLK VOUT VSS
X0 a__label0xt1 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
Rw0 a a__label0xt1 1.5
Cw0 a__label0xt1 VSS 60e-15
Cw1 a b__label1xn2 40e-15
Cw2 b VSS 30e-15
.ends pump2
