{% import 'common.j2' as common %}
{{ common.header('leak', 'reverse current into VOUT with the clock stopped', source) }}
{{ common.defaults(request, netlist) }}
{{ photodiode.source_lines('src', photocurrent='{iph}', lit_photocurrent='{iph}') | join('\n') }}
* clock stopped at a level, VOUT held at 3 x Vin
.param clocklevel=0
Vclk clk 0 {clocklevel*vdd}
Vsvin src vin 0
xdut vin clk vout 0 pump2
Vhold vout 0 {3*vdd}
{{ common.junctions(wells, unwelled) }}
.control
set num_threads=1
{{ photodiode.control_lines(after_reset=rearm) | join('\n') }}
* CLK low and high, source lit and dark (the lit area kept)
set lit = "$&source_lit"
set worst = -1e30
set lowest = 1e30
{% if vb %}
set vblowest = 1e30
{% endif %}
foreach light 1 0
  let photocurrent = $lit * $light
  set photocurrent = "$&photocurrent"
  alterparam photodiode_iph = $photocurrent
  foreach level 0 1
    alterparam clocklevel = $level
{{ photodiode.reset_lines(after_reset=rearm) | join('\n') | indent(4, first=true) }}
    op
    let into = -i(vhold) * 1e9
    echo leak with photocurrent $photocurrent A and CLK at $level x Vin: $&into nA
    if into > $worst
      set worst = "$&into"
    end
    let vin_now = v(vin)
    if vin_now < $lowest
      set lowest = "$&vin_now"
    end
{% if vb %}
    let vb_now = v(xdut.vb)
    if vb_now < $vblowest
      set vblowest = "$&vb_now"
    end
{% endif %}
  end
end
let reverse_na = $worst
let vin_min_v = $lowest
print reverse_na vin_min_v
{% if vb %}
let vb_min_v = $vblowest
print vb_min_v
{% endif %}
.endc
.end
