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

{% macro drive(junction_block='') %}
* ideal clock at the CLK pin, 0 V to vdd (the source's open circuit, not the VIN node), 5 ns edges, 50 % duty
Vclk clk 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})

* block, with sense sources at VIN and VOUT
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vsout vout load 0
{{ junction_block }}
* load: 2 uA sink that falls to zero below about 50 mV, and 100 pF
Cload load 0 {cload}
Bload load 0 I = {iload} * tanh(max(v(load), 0) / 0.01)
{% endmacro %}

{% macro initial(multiples, fraction, windows) %}
* starting state, a fraction of the ideal node voltages (start = 0 for start-up), as multiples of vdd so that a
* run at another input starts below its own ideal
.param start={{ '%.4g' % fraction }}
.ic v(src)={vdd} v(vin)={vdd} v(vout)={start*{{ '%.4g' % multiples['VOUT'] }}*vdd} v(load)={start*{{ '%.4g' % multiples['VOUT'] }}*vdd}
+ {% for net, multiple in multiples.items() if net != 'VOUT' %}v(xdut.{{ net | lower }})={start*{{ '%.4g' % multiple }}*vdd} {% endfor %}

.csparam window = {20/fclk}
.csparam wmax = {{ windows }}
.csparam tend = {{ '{' }}{{ windows }}*20/fclk{{ '}' }}
{% endmacro %}

{% macro settle(fraction, windows, reset, starts=4, mode=False, vb_floor=None, span=4, falls=10, dead=3, budget=None) %}
* settle window by window: up to {{ windows }} windows of 20 clock periods in each of {{ starts }} starts{% if budget %},
* and {{ budget }} windows in all{% endif %}, each start 10 % lower than the last. A window passes when its mean VOUT
* moved less than 0.5 mV/us since the window before{% if vb_floor %} and VB rose above {{ vb_floor }} x VIN in it{% endif %}{% if mode %}
* and the start-up mode (SU) stayed off through it{% endif %}. VOUT is settled at the end of {{ span + 1 }} windows in a
* row that pass, over which its mean fell by less than 0.1 mV, so a VOUT at the top of a slow fall does
* not count. A start ends falling when its mean VOUT falls below its first window's or falls in
* {{ falls }} windows in a row{% if vb_floor %}, or when VB stays below {{ vb_floor }} x VIN through {{ dead }} windows in a row{% endif %}. A pump
* that ends every start so has collapsed. Shell variables carry the state, because each tran makes a
* new plot.
set settled = 0
set falling = 1
set broken = 0
set attempt = 0
set spent = 0
set from = {{ '%.4g' % fraction }}
repeat {{ starts }}
  if $settled = 0 & $falling = 1 & $broken = 0{% if budget %} & $spent < {{ budget }}{% endif %}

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
    if vecmax(time) < tk - window / 100
      let tnow = vecmax(time)
      echo Error: the transient stopped at $&tnow s, short of the end of the first window
      set broken = 1
    end
    meas tran first avg v(vout) from=0 to=$&tk
    let previous = first
{% for back in range(span) %}
    let back{{ back + 1 }} = first
{% endfor %}
    let fallen = 0
    let passed = 0
{% if vb_floor %}
    let low = 0
{% endif %}
    let used = $spent + 1
    set spent = "$&used"
    while k < wmax & $broken = 0{% if budget %} & $spent < {{ budget }}{% endif %}

      let k = k + 1
      let ta = tk
      let tk = k * window
      delete all
      stop when time > $&tk
      resume

      * a transient that gave up short of the window's end leaves nothing to judge
      if vecmax(time) < tk - window / 100
        let tnow = vecmax(time)
        echo Error: the transient stopped at $&tnow s, short of the end of its window at $&tk s
        set broken = 1
        break
      end
      let used = $spent + 1
      set spent = "$&used"
      meas tran wmean avg v(vout) from=$&ta to=$&tk
      let drift = (wmean - previous) / (window * 1e6) * 1e3
      if wmean < previous
        let fallen = fallen + 1
      else
        let fallen = 0
      end
      let previous = wmean
      let spanfall = back{{ span }} - wmean
{% for back in range(span, 1, -1) %}
      let back{{ back }} = back{{ back - 1 }}
{% endfor %}
      let back1 = wmean
      if wmean < first - 1e-4 | fallen >= {{ falls }}
        set falling = 1
        break
      end
{% if vb_floor %}
      meas tran vbhigh max v(xdut.vb) from=$&ta to=$&tk
      meas tran vinwindow avg v(vin) from=$&ta to=$&tk
      let vbfloor = {{ vb_floor }} * vinwindow
      if vbhigh < vbfloor
        let low = low + 1
      else
        let low = 0
      end
      if low >= {{ dead }}
        set falling = 1
        break
      end
{% endif %}
{% if mode %}
      meas tran modemax max v(xdut.su) from=$&ta to=$&tk
      meas tran vinmean avg v(vin) from=$&ta to=$&tk
{% endif %}
      if abs(drift) < 0.5{% if vb_floor %} & low = 0{% endif %}{% if mode %} & modemax < 0.5 * vinmean{% endif %}

        let passed = passed + 1
      else
        let passed = 0
      end
      if passed > {{ span }} & spanfall < 1e-4
        set settled = 1
        break
      end
    end
  end
end
* collapsed: every start ended falling
set collapsed = 0
if $settled = 0 & $falling = 1 & $broken = 0
  set collapsed = 1
end
{% endmacro %}

{% macro source_mpp(mpp_fractions) %}
* maximum power of the lit source, from operating points of its sizing replica at fractions of its open
* circuit; a dc sweep of the replica gives currents of amperes here
set sourcemax = 0
set bestvolts = 0
set bestfraction = 0
let mpp_open = @vphotodiode_size[dc]
set mppopen = "$&mpp_open"
delete all
foreach fraction {{ mpp_fractions | join(' ') }}
  let mpp_volts = $fraction * $mppopen
  set mppvolts = "$&mpp_volts"
  alter vphotodiode_size dc = $mppvolts
  op
  let psource = v(photodiode_size) * (source_lit + i(vphotodiode_size))
  if psource > $sourcemax
    set sourcemax = "$&psource"
    set bestvolts = $mppvolts
    set bestfraction = $fraction
  end
end
if $bestfraction < {{ mpp_fractions[1] }} | $bestfraction > {{ mpp_fractions[-2] }}
  echo Error: the source's maximum power lies at the end of the searched range, at $bestvolts V
end
let source_mpp_uw = $sourcemax * 1e6
{% endmacro %}

{% macro junctions(wells, unwelled) %}
{% if wells %}

* well junctions of the drawn wells, which Magic's extraction leaves out: each p-well to its deep n-well,
* each deep n-well with its ring to the substrate, and each n-well of its own to the substrate, sized from
* the layout generator's plan; the kit models no vertical PNP of an isolated p-well
{{ wells | join('\n') }}
{% else %}

* no well junctions: the floorplan does not draw this design ({{ unwelled }})
{% endif %}
{% endmacro %}
