* two nets with unequal wiring, the bigger (b, 100 fF) last in the file
.subckt pump2 VIN CLK VOUT VSS
Cw0 a VSS 30e-15
Cw1 a__label0xt1 b 40e-15
Rw0 b b__label1xt1 1.5
Cw2 b__label1xt1 VSS 60e-15
X0 b__label1xt1 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends pump2
