# A 10 MHz clock, where the buffers and switch gates take a larger share of the power
base = "../../../designs/pump2.toml"

[request]
fclk = 10e6
