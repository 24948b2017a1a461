# Smaller flying units, a slower clock and a lighter load together
base = "../../../designs/pump2.toml"

[request]
fclk = 2e6
iload = 1e-6

[sizing.flying]
width = 20.0
length = 20.0
columns = 2
rows = 2
