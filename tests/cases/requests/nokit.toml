# A request for a kit that is not on this machine, which must be refused
[request]
kit = "nokit"
stages = 2
vin = 0.45
fclk = 5e6
iload = 2e-6
cload = 100e-12
vout_min = 0.9
