{% import 'common.j2' as common %}
{{ common.header('steady', 'steady-state VOUT, efficiency, ripple and drift', source) }}
{{ common.defaults(request, netlist) }}
{{ photodiode.source_lines('src', photocurrent='{iph}', lit_photocurrent='{iph}') | join('\n') }}
{{ common.drive(common.junctions(wells, unwelled)) }}
{{ common.initial(multiples, bench.start_fraction, settle_windows) }}
.control
set num_threads=1
{{ photodiode.control_lines(after_reset=rearm) | join('\n') }}
{{ common.settle(bench.start_fraction, settle_windows, photodiode.reset_lines(after_reset=rearm) | join('\n'), mode=mode, vb_floor=vb_floor if vb else None, budget=settle_budget) }}
if $collapsed = 1
  * an outcome of its own, with no settled figure: the last window's mean VOUT
  let vout_collapsed_v = wmean
  echo Collapsed: VOUT fell from every one of $attempt starts, to $&wmean V in the last window
  print vout_collapsed_v
{% if vb %}
  meas tran vbend max v(xdut.vb) from=$&ta to=$&tk
  let vb_collapsed_v = vbend
  print vb_collapsed_v
{% endif %}
end
if $settled = 0 & $collapsed = 0 & $broken = 0
  echo Error: steady bench found no settled window in $attempt starts of up to $&wmax windows and $spent windows in all
end
if $settled = 1
  * figures over the settled window
  let pvin = v(vin) * i(vsvin)
  let pclk = -v(clk) * i(vclk)
  let pout = v(vout) * i(vsout)
  meas tran vmin min v(vout) from=$&ta to=$&tk
  meas tran vpp pp v(vout) from=$&ta to=$&tk
  meas tran inpower avg pvin from=$&ta to=$&tk
  meas tran clockpower avg pclk from=$&ta to=$&tk
  meas tran outpower avg pout from=$&ta to=$&tk
  meas tran lowest min v(vin) from=0 to=$&tk
  let vout_v = vmin
  let ripple_mv = vpp * 1e3
  let efficiency_pct = 100 * outpower / (inpower + clockpower)
  let drift_mv_per_us = drift
  let vin_min_v = lowest
  let settled_us = tk * 1e6
  let starts = $attempt
  print vout_v efficiency_pct ripple_mv drift_mv_per_us vin_min_v settled_us starts
{% if vb %}
  * VB over the settled window
  meas tran vblow min v(xdut.vb) from=$&ta to=$&tk
  let vb_min_v = vblow
  print vb_min_v
{% endif %}
{% if mode %}
  * start-up mode over the settled window, off throughout
  let mode_max_v = modemax
  print mode_max_v
{% endif %}
  set outpower = "$&outpower"
{{ common.source_mpp(mpp_fractions) | indent(2, first=true) }}  let mpp_efficiency_pct = 100 * $outpower / $sourcemax
  print source_emission source_mpp_uw mpp_efficiency_pct
end
.endc
.end
