* {{ cell }} wiring probe: peak-to-peak swing of each net of the extracted block
* Written by ginkgo_pump.wiring from {{ source }} and templates/wiring.sp.j2; edit those, not this file.

.lib {{ library }} {{ corner }}
.temp {{ celsius }}
.include {{ netlist }}

* ideal supply at VIN, and the clock at CLK from 0 V to VIN, 50 % duty
Vin vin 0 {{ vin }}
Vclk clk 0 pulse(0 {{ vin }} 0 5n 5n {{ '%.6g' % high }} {{ '%.6g' % period }})
xdut {{ terminals | join(' ') }} {{ cell }}

* well junctions of the drawn wells, as in the benches
{{ junctions | join('\n') }}

* load: the benches' sink, which falls to zero below about 50 mV, and its capacitor
Cload vout 0 {{ cload }}
Bload vout 0 I = {{ iload }} * tanh(max(v(vout), 0) / 0.01)

* starting state, {{ '%g' % (fraction * 100) }} % of the ideal node voltages
.ic
{% for node, volts in start %}
+ v({{ node }})={{ '%.4g' % volts }}
{% endfor %}

* Keep only the probed nodes, because the extraction has thousands
.save
{% for name, node in probes %}
+ v({{ node }})
{% endfor %}

.control
set num_threads=1
* mend the junctions' cards as the benches do
reset
{{ mend | join('\n') }}
tran 1n {{ '%.6g' % stop }}
{% for name, node in probes %}
meas tran {{ name }} pp v({{ node }}) from={{ '%.6g' % begin }} to={{ '%.6g' % stop }}
{% endfor %}
.endc
.end
