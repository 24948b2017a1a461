{% import 'common.j2' as common %}
* pump2 accuracy bench: VOUT settled to within {{ tolerance_mv }} mV, the steady figures over its last window, and start-up
* Written by ginkgo_pump.verify from {{ source }} and templates/accuracy.sp.j2; edit those, not this file.
* By hand, in its run folder: ngspice -b accuracy.sp ({{ corner }}, 27 C).

.param vdd={{ request.vin }} iph=50e-6 fclk={{ request.fclk }} cload={{ request.cload }} iload={{ request.iload }}
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {{ corner }}
.temp 27
.include {{ netlist }}
* Half of ngspice's relative tolerance: at its own 1e-3 the 1 MHz case at ss stopped at a clock edge
* with "timestep too small" once the chosen design's fingers were split for the layout
.options reltol=5e-4

{{ photodiode.source_lines('src', photocurrent='{iph}', lit_photocurrent='{iph}') | join('\n') }}
{{ common.drive() }}
{{ common.initial(multiples, bench.start_fraction, settle_windows) }}
.csparam wlimit = {{ windows }}
.csparam tlimit = {{ '{' }}{{ startup_periods }}/fclk{{ '}' }}

* Keep only the vectors the figures use, because a run of {{ windows }} windows at 1 MHz
* would otherwise hold gigabytes of node voltages.
.save v(vout) v(vin) v(clk) i(vsvin) i(vsout) i(vclk)
+ v(photodiode_open) v(photodiode_size) i(vphotodiode_size)

.control
set num_threads=1
{{ photodiode.control_lines() | join('\n') }}
* Run every tran one window past the window limit, so the windows can go on
* after the settled one and the last window still lies inside the data.
setplot const
let tend = (wlimit + 1) * window
* settled window by the steady bench's rule
* A reset brings back the .csparam end time, so each restart sets it again.
{{ common.settle(bench.start_fraction, settle_windows, (photodiode.reset_lines() + ['setplot const', 'let tend = (wlimit + 1) * window']) | join('\n')) }}
* A pump that does not hold its preset start fails the steady bench's rule;
* its own final value is still found below, from its last start
if $settled = 0
  echo Note: the steady bench's rule found no settled window in $attempt starts of up to $&wmax windows
  let bench_settled = 0
else
  let bench_settled = 1
end
print bench_settled
meas tran benchmean avg v(vout) from=$&ta to=$&tk
if 1

  * resume window by window
  * Stop when the Aitken extrapolation of the last three window means lies within
  * {{ tolerance_mv }} mV of the last, and the last two lie within {{ tolerance_mv }} mV of each other.
  let earlier = ta - window
  meas tran m1 avg v(vout) from=$&earlier to=$&ta
  let m2 = benchmean
  set converged = 0
  let falls = 0
  while k < wlimit
    let k = k + 1
    let ta = tk
    let tk = k * window
    delete all
    stop when time > $&tk
    resume
    meas tran m3 avg v(vout) from=$&ta to=$&tk
    let step = m3 - m2
    if step < 0
      let falls = falls + 1
    else
      let falls = 0
    end
    let bend = step - (m2 - m1)
    if bend = 0
      let final = m3
    else
      let final = m3 - step * step / bend
    end
    if abs(final - m3) < {{ tolerance_mv }}e-3 & abs(step) < {{ tolerance_mv }}e-3
      set converged = 1
      break
    end
    let m1 = m2
    let m2 = m3
  end

  meas tran vinlast avg v(vin) from=$&ta to=$&tk
  if $converged = 1
    * A VOUT that settles below VIN has collapsed too: the pump holds its output under its own input
    if final < vinlast
      echo Note: accuracy bench VOUT settled at $&final V, below VIN: collapsed
      let collapsed_vout_v = m3
      print collapsed_vout_v
      set converged = 2
    end
  end
  if $converged = 0
    * A VOUT that fell through each of its last {{ collapse_windows }} windows to below VIN has collapsed,
    * an outcome of its own; any other unsettled VOUT gives no figure
    if falls >= {{ collapse_windows }} & m3 < vinlast
      echo Note: accuracy bench VOUT fell through its last $&falls windows to $&m3 V, below VIN: collapsed
      let collapsed_vout_v = m3
      print collapsed_vout_v
    else
      echo Error: accuracy bench VOUT did not settle to within {{ tolerance_mv }} mV in $&wlimit windows
    end
  end
  if $converged = 1
    * figures over the last window
    let pvin = v(vin) * i(vsvin)
    let pclk = -v(clk) * i(vclk)
    let pout = v(vout) * i(vsout)
    meas tran vmin min v(vout) from=$&ta to=$&tk
    meas tran vpp pp v(vout) from=$&ta to=$&tk
    meas tran vmean avg v(vout) from=$&ta to=$&tk
    meas tran inpower avg pvin from=$&ta to=$&tk
    meas tran clockpower avg pclk from=$&ta to=$&tk
    meas tran outpower avg pout from=$&ta to=$&tk
    meas tran vinmean avg v(vin) from=$&ta to=$&tk
    meas tran iinmean avg i(vsvin) from=$&ta to=$&tk
    if bench_settled = 1
      let bench_vout_mean_v = benchmean
      print bench_vout_mean_v
    end
    let final_vout_mean_v = final
    let settled_us = tk * 1e6
    let vout_v = vmin
    let vout_mean_v = vmean
    let ripple_mv = vpp * 1e3
    let efficiency_pct = 100 * outpower / (inpower + clockpower)
    let vin_mean_v = vinmean
    let vin_current_ua = iinmean * 1e6
    print final_vout_mean_v settled_us vout_v vout_mean_v ripple_mv efficiency_pct vin_mean_v vin_current_ua
    set target = "$&final"

{{ common.source_mpp(mpp_fractions) | indent(4, first=true) }}    print source_mpp_uw

    * start-up: VIN at its open-circuit voltage, every other node at 0 V
    let target = 0.9 * $target
    set target = "$&target"
    alterparam start = 0
{{ photodiode.reset_lines() | join('\n') | indent(4, first=true) }}
    delete all
    stop when v(vout) > $target
    tran 2n $&tlimit uic
    meas tran reached max v(vout)
    if reached < $target
      echo Error: start-up reached $&reached V against a target of $target V in {{ startup_periods }} clock periods
    else
      meas tran crossing when v(vout)=$target cross=1
      let t90_us = crossing * 1e6
      print t90_us
    end
  end
end
.endc
.end
