# pump2 request and hand sizing

[request]
kit = "nokit"
stages = 2
vin = 0.45
fclk = 5e6
iload = 2e-6
cload = 100e-12
vout_min = 0.9

# First hand sizing, taken from the first row of the planning sweep
# (switches 40 um, buffers 40 um, 50 um by 50 um flying capacitors).
[sizing]
nmos_body = "gate"
buffer_nmos_body = "gate"
buffer_pmos_body = "gate"
deep_nwell = "output"

[sizing.nmos_switch]
width = 20.0
length = 0.35
fingers = 2

[sizing.pmos_switch]
width = 20.0
length = 0.35
fingers = 2

# Each flying capacitor is an array of MIM units, because the kit's
# generator draws units of at most 30 um by 30 um.
[sizing.flying]
width = 25.0
length = 25.0
columns = 2
rows = 2

# Inverters of the clock buffers, from the CLK pin to the bottom plates
[sizing.buffer.first]
nmos_width = 0.42
pmos_width = 0.42
length = 0.35
fingers = 1

[sizing.buffer.middle]
nmos_width = 4.0
pmos_width = 4.0
length = 0.35
fingers = 1

[sizing.buffer.last]
nmos_width = 20.0
pmos_width = 20.0
length = 0.35
fingers = 2

# Starting state of the steady bench, as a fraction of the ideal node
# voltages, until the model of the pump predicts them.
[bench]
start_fraction = 0.8
