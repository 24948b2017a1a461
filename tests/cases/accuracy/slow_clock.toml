# A 1 MHz clock at a light load, because at 2 uA the flying capacitors droop too far
base = "../../../designs/pump2.toml"

[request]
fclk = 1e6
iload = 0.5e-6
