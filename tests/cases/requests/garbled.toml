# A request cut off mid-table, which must be refused
[request]
kit = "sky130"
stages = 2
vin = 0.45
fclk = 5e6 MHz
