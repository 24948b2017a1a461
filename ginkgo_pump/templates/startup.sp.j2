{% import 'common.j2' as common %}
{{ common.header('startup', 'time from clock start to 90 % of the settled VOUT', source) }}
{{ common.defaults(request, netlist) }}
{{ photodiode.source_lines('src', photocurrent='{iph}', lit_photocurrent='{iph}') | join('\n') }}
{{ common.drive(common.junctions(wells, unwelled)) }}
{{ common.initial(multiples, bench.start_fraction, settle_windows) }}
.csparam tlimit = {{ '{' }}{{ startup_periods }}/fclk{{ '}' }}
.csparam tcheck = {{ '{' }}{{ check_periods }}/fclk{{ '}' }}
.csparam tstall = {{ '{' }}{{ stall_periods }}/fclk{{ '}' }}
.csparam period = {1/fclk}
.control
set num_threads=1
{{ photodiode.control_lines(after_reset=rearm) | join('\n') }}
* settled VOUT of this corner, from a preset start
{{ common.settle(bench.start_fraction, settle_windows, photodiode.reset_lines(after_reset=rearm) | join('\n'), mode=mode, vb_floor=vb_floor if vb else None, budget=settle_budget) }}
if $collapsed = 1
  * an outcome of its own: with no settled VOUT there is no target to start up to
  let vout_collapsed_v = wmean
  echo Collapsed: in the settling run VOUT fell from every one of $attempt starts, to $&wmean V in the last window
  print vout_collapsed_v
end
if $settled = 0 & $collapsed = 0 & $broken = 0
  echo Error: startup bench found no settled window in $attempt starts of up to $&wmax windows and $spent windows in all
end
if $settled = 1
  meas tran settledmean avg v(vout) from=$&ta to=$&tk
  let target = 0.9 * settledmean
  let least = {{ stall_fraction }} * target
  * stop a little past the target, so that the run's highest VOUT is above the target as printed
  let stopat = 1.002 * target
  set target = "$&target"
  set least = "$&least"
  set stopat = "$&stopat"
  set settledmean = "$&settledmean"
  * start-up: VIN at its open-circuit voltage, every other node at 0 V
  alterparam start = 0
{{ photodiode.reset_lines(after_reset=rearm) | join('\n') | indent(2, first=true) }}
  * run {{ check_periods }} periods at a time, up to {{ startup_periods }}; stop at the target, or when VOUT
  * rose by less than {{ stall_fraction }} of the target over the last {{ stall_periods }} periods (not reached)
  set reached = 0
  set stalled = 0
  set aborted = 0
  delete all
  stop when v(vout) > $stopat
  stop when time > $&tcheck
  tran 2n $&tlimit uic
  let tc = tcheck
  while tc < tlimit
    let highest = vecmax(v(vout))
    if highest > $target
      set reached = 1
      break
    end

    * a transient that gave up short of the check leaves nothing to judge
    if vecmax(time) < tc - period / 100
      let tnow = vecmax(time)
      echo Error: the start-up transient stopped at $&tnow s, short of $&tc s
      set aborted = 1
      break
    end
    if tc > tstall - period / 2
      let recent = tc - period
      let earlier = tc - tstall
      let before = earlier - period
      meas tran vnow avg v(vout) from=$&recent to=$&tc
      meas tran vthen avg v(vout) from=$&before to=$&earlier
      let rise = vnow - vthen
      if rise < $least
        set stalled = 1
        break
      end
    end
    let tc = tc + tcheck
    delete all
    stop when v(vout) > $stopat
    stop when time > $&tc
    resume
  end
  meas tran lowest min v(vin)
  meas tran reached max v(vout)
  let vin_min_v = lowest
  let vout_settled_v = $settledmean
  let vout_reached_v = reached
  let startup_stop_us = tc * 1e6
  print vout_settled_v vin_min_v vout_reached_v startup_stop_us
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
  if vecmax(time) < tc - period / 100 & reached < $target & $aborted = 0
    let tnow = vecmax(time)
    echo Error: the start-up transient stopped at $&tnow s, short of $&tc s
    set aborted = 1
  end
  if reached < $target & $aborted = 0
    * not reached: an outcome of its own, with no t90
    if $stalled = 1
      echo Not reached: VOUT rose by $&rise V over the last {{ stall_periods }} periods, under {{ stall_fraction }} of the $target V target, at $&reached V
    else
      echo Not reached: VOUT reached $&reached V, short of the $target V target, within {{ startup_periods }} periods
    end
    let vout_stalled_v = reached
    print vout_stalled_v
  end
  if reached > $target
    meas tran crossing when v(vout)=$target cross=1
    let t90_us = crossing * 1e6
    print t90_us
  end
end
.endc
.end
