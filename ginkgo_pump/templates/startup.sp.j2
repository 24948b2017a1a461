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
{{ common.settle(bench.start_fraction, 40, photodiode.reset_lines() | join('\n')) }}
if $settled = 0
  echo Error: startup bench found no settled window in $attempt starts of up to $&wmax windows
else
  meas tran settledmean avg v(vout) from=$&ta to=$&tk
  let target = 0.9 * settledmean
  set target = "$&target"
  set settledmean = "$&settledmean"
  * start-up: VIN at its open-circuit voltage, every other node at 0 V
  alterparam start = 0
{{ photodiode.reset_lines() | join('\n') | indent(2, first=true) }}
  delete all
  stop when v(vout) > $target
  tran 2n $&tlimit uic
  meas tran lowest min v(vin)
  meas tran reached max v(vout)
  let vin_min_v = lowest
  let vout_settled_v = $settledmean
  let vout_reached_v = reached
  print vout_settled_v vin_min_v vout_reached_v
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
