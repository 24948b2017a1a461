# pump2's own request: the binding rows of signoff/pump2.limits.toml, with the
# conditions of its corners. Efficiency binds at tt only, as in the
# specification.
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

# Start-up at ss is out of reach beside the efficiency row: the start-up
# study's variants that start faster at ss lose the efficiency row
# (doc/startup_study.md). The search holds it no slower than the study's
# chosen variant, whose t90 at ss is 42.25 us in the accuracy deck that the
# search's ngspice check runs (doc/accuracy.md at 501170d). The row stays
# open in signoff/pending.
[request.held.t90_max]
corner = "ss"
limit = 42.25
pending = "pump2:spec:startup/schematic"
