{% import 'common.j2' as common %}
{{ common.header('startup', 'time from clock start to 90 % of the settled VOUT', source) }}
{{ common.defaults(request, netlist) }}
{{ photodiode.source_lines('src', photocurrent='{iph}', lit_photocurrent='{iph}') | join('\n') }}
{{ common.drive() }}
{{ common.initial(state, bench.start_fraction, 40) }}
.csparam tlimit = {{ '{' }}{{ startup_periods }}/fclk{{ '}' }}
.control
set num_threads=1
{{ photodiode.control_lines() | join('\n') }}
* settled VOUT of this corner, from a preset start
{{ common.settle(bench.start_fraction, 40, photodiode.reset_lines() | join('\n'), mode=mode) }}
if $settled = 0
  echo Error: startup bench found no settled window in $attempt starts of up to $&wmax windows
else
  meas tran settledmean avg v(vout) from=$&ta to=$&tk
  let target = 0.9 * settledmean
  * stop a little past the target, so that the run's highest VOUT is above the target as printed
  let stopat = 1.002 * target
  set target = "$&target"
  set stopat = "$&stopat"
  set settledmean = "$&settledmean"
  * start-up: VIN at its open-circuit voltage, every other node at 0 V
  alterparam start = 0
{{ photodiode.reset_lines() | join('\n') | indent(2, first=true) }}
  delete all
  stop when v(vout) > $stopat
  tran 2n $&tlimit uic
  meas tran lowest min v(vin)
  meas tran reached max v(vout)
  let vin_min_v = lowest
  let vout_settled_v = $settledmean
  let vout_reached_v = reached
  print vout_settled_v vin_min_v vout_reached_v
{% if vb %}
  * VB from 0 V: its highest value, when it first reaches 1.8 x VIN, and its lowest value after that
  meas tran vbpeak max v(xdut.vb)
  let vb_peak_v = vbpeak
  print vb_peak_v
  let vbgap = v(xdut.vb) - 1.8 * v(vin)
  if vecmax(vbgap) > 0
    * a VB already above 1.8 x VIN at the start has no rising crossing
    if vbgap[0] > 0
      let vbcross = 0
    else
      meas tran vbcross when vbgap=0 rise=1
    end
    let vb_18_us = vbcross * 1e6
    meas tran vblow min v(xdut.vb) from=$&vbcross
    let vb_min_v = vblow
    print vb_18_us vb_min_v
  else
    echo VB stayed below 1.8 x VIN through the start-up
  end
{% endif %}
{% if mode %}
  * start-up mode: on at the start, and when it turned off
  meas tran modestart max v(xdut.su) from=0 to=1e-6
  let mode_start_v = modestart
  let modegap = v(xdut.su) - 0.5 * v(vin)
  meas tran modeoff when modegap=0 fall=last
  let mode_off_us = modeoff * 1e6
  print mode_start_v mode_off_us
{% endif %}
  if reached < $target
    echo Error: start-up reached $&reached V, short of the $target V target, within $&tlimit s
  else
    meas tran crossing when v(vout)=$target cross=1
    let t90_us = crossing * 1e6
    print t90_us
  end
end
.endc
.end
