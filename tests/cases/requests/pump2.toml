# pump2's own request: the binding rows of signoff/pump2.limits.toml, with the
# conditions of its corners. Efficiency binds at tt only, as in the
# specification, and start-up binds at 20 us at every corner.
[request]
kit = "sky130"
stages = 2
vin = 0.45
fclk = 5e6
iload = 2e-6
cload = 100e-12
vout_min = 0.9
efficiency_min = 45
t90_max = 20
ripple_max = 20
area_max = 25000
# The rows are signed off on the extracted layout, so the search solves the
# model with the extracted stage's wiring (the default)
parasitics = "extracted"
