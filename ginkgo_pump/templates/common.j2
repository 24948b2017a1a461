{% macro header(name, about, source) %}
* pump2 {{ name }} bench: {{ about }}
* Written by ginkgo_pump.netlist from {{ source }} and templates/{{ name }}.sp.j2; edit those, not this file.
* By hand, after make netlist: cd benches && ngspice -b {{ name }}.sp (tt, 27 C, the defaults below).
{% endmacro %}

{% macro defaults(request, netlist) %}
* defaults for a run by hand; signoff's corner values come last and win
.param vdd={{ request.vin }} iph=50e-6 fclk={{ request.fclk }} cload={{ request.cload }} iload={{ request.iload }}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {{ netlist }}
{% endmacro %}

{% macro drive() %}
* clock at the CLK pin, 0 V to Vin, 50 % duty
Vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})

* block, with sense sources at VIN and VOUT
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vsout vout load 0

* load: 2 uA sink that falls to zero below about 50 mV, and 100 pF
Cload load 0 {cload}
Bload load 0 I = {iload} * tanh(max(v(load), 0) / 0.01)
{% endmacro %}

{% macro initial(state, fraction, windows) %}
* starting state, a fraction of the ideal node voltages (start = 0 for start-up)
.param start={{ '%.4g' % fraction }}
.ic v(src)={vdd} v(vin)={vdd} v(vout)={start*{{ '%.4g' % state['VOUT'] }}} v(load)={start*{{ '%.4g' % state['VOUT'] }}}
+ {% for net, volts in state.items() if net != 'VOUT' %}v(xdut.{{ net | lower }})={start*{{ '%.4g' % volts }}} {% endfor %}

.csparam window = {20/fclk}
.csparam wmax = {{ windows }}
.csparam tend = {{ '{' }}{{ windows }}*20/fclk{{ '}' }}
{% endmacro %}

{% macro settle(fraction, windows, reset, starts=4, mode=False) %}
* settle window by window: up to {{ windows }} windows of 20 clock periods and {{ starts }}
* starts, each 10 % lower than the last. A window counts only when its mean VOUT
* has not fallen below the first window's and moved less than 0.5 mV/us since the
* window before{% if mode %}, and the start-up mode (SU) stayed off through it{% endif %}. Shell variables carry
* the state, because each tran makes a new plot.
set settled = 0
set falling = 1
set attempt = 0
set from = {{ '%.4g' % fraction }}
repeat {{ starts }}
  if $settled = 0 & $falling = 1
    let number = $attempt + 1
    set attempt = "$&number"
    if $attempt > 1
      let lower = $from * 0.9
      set from = "$&lower"
      alterparam start = $from
{{ reset | indent(6, first=true) }}
    end
    delete all
    stop when time > $&window
    tran 2n $&tend
    set falling = 0
    let k = 1
    let tk = window
    meas tran first avg v(vout) from=0 to=$&tk
    let previous = first
    while k < wmax
      let k = k + 1
      let ta = tk
      let tk = k * window
      delete all
      stop when time > $&tk
      resume
      meas tran wmean avg v(vout) from=$&ta to=$&tk
      let drift = (wmean - previous) / (window * 1e6) * 1e3
      let previous = wmean
      if wmean < first - 1e-4
        set falling = 1
        break
      end
{% if mode %}
      meas tran modemax max v(xdut.su) from=$&ta to=$&tk
      meas tran vinmean avg v(vin) from=$&ta to=$&tk
      if abs(drift) < 0.5 & modemax < 0.5 * vinmean
{% else %}
      if abs(drift) < 0.5
{% endif %}
        set settled = 1
        break
      end
    end
  end
end
{% endmacro %}

{% macro source_mpp(mpp_volts) %}
* maximum power of the lit source, from operating points of its sizing replica
* every 2 mV; a dc sweep of the replica gives currents of amperes here
set sourcemax = 0
set bestvolts = 0
delete all
foreach volts {{ mpp_volts | join(' ') }}
  alter vphotodiode_size dc = $volts
  op
  let psource = v(photodiode_size) * (source_lit + i(vphotodiode_size))
  if psource > $sourcemax
    set sourcemax = "$&psource"
    set bestvolts = $volts
  end
end
if $bestvolts < {{ mpp_volts[1] }} | $bestvolts > {{ mpp_volts[-2] }}
  echo Error: the source's maximum power lies at the end of the searched range, at $bestvolts V
end
let source_mpp_uw = $sourcemax * 1e6
{% endmacro %}
