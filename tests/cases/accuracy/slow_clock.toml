# A 1 MHz clock at a light load; at 2 uA the slow-switching drop alone would be about 0.2 V a stage
base = "../../../designs/pump2.toml"

[request]
fclk = 1e6
iload = 0.5e-6
