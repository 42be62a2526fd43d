* NICOP regulation bench: whole macro from enable, 20 pF, 5 uA then 0 uA then 10 uA
*
* EN rises at 0.2 us with {iload} (5 uA) on VOUT (stimulus in reg_stimulus.inc). The load steps to
* 0 uA {t5} (3 us) after the first REG rise, to {iload10} (10 uA) {t0} (2.5 us) later, and the
* run stops {t10} (3 us) after that step, so each run is as long as its own start-up needs (22 us
* at most, for a pump that never regulates).
* Figures (REG at VDD/2 marks the end of each burst):
*   t_start_us  EN at VDD/2 to VOUT first at 2.40 V
*   vout_max    highest VOUT from the first 2.40 V crossing to the step to 10 uA, start-up
*               overshoot included
*   vout_min    lowest VOUT from the first REG rise to the step to 10 uA
*   win_start_us, win_end_us, bursts
*               the 5 uA window: every whole burst period from the first REG rise to the last REG
*               rise before the step to 0 uA, and the number of periods in it
*   vout_avg    mean VOUT over the 5 uA window
*   ripple_mv   VOUT peak-to-peak over the 5 uA window
*   idd_ua      mean macro supply current over the 5 uA window
*   ipeak_ma    highest macro supply current over the 5 uA window (every clock edge of every burst)
*   win0_start_us, win0_end_us
*               the 0 uA window: 0.2 us after the step to 0 uA to the step to 10 uA
*   vout_min0, vout_max0, ripple0_mv  the same at 0 uA over its window (no whole bursts needed)
*   vout_min10, vout_max10  lowest and highest VOUT from the step to 10 uA to the end, the droop
*               after the step included
*   win10_start_us, win10_end_us, bursts10
*               the 10 uA window: every whole burst period from the first REG rise after the step
*               to the last REG rise, and the number of periods in it
*   ripple10_mv VOUT peak-to-peak over the 10 uA window; with no whole burst period it spans the
*               step to the end, the deck says so, and the window printed is that span
*   vnode_max   highest pump node (N1 to N4) from enable to the end
* With a first REG rise but no second one before the step the 5 uA figures are not printed, so
* their rows fail. A run that ends (at 22 us) before the step to 10 uA prints no 10 uA figures,
* and its 5 uA and 0 uA figures end at the end of the run. A macro that never regulates (no REG
* rise by 22 us) has no window and no load step: its vout_avg is then the mean VOUT over the run's
* last {t5}, the output it gives at 5 uA unregulated, so the function rows fail on that value;
* only the figures whose instants exist are printed (t_start_us and vout_max once VOUT reaches
* 2.40 V, vnode_max always).
* The measures of those instants may fail (may_fail in the configuration); each starts at -1 and
* the figures that use it are guarded.

.include ../spice/nicop.spice
.include reg_stimulus.inc

.param iload10=10u
* two burst periods at 10 uA of the slowest corner (ss_hot, 1.1 to 1.3 us), so that one whole
* period falls in the window whatever the burst's phase at the step
.param t10=3u

* 10 uA from t0 after the step to 0 uA; the run stops t10 later
bload10on load10 0 v=min(max((v(elapsed) - {(t5 + t0)*1e6})*1e3, 0), 1)
bload10 VOUT 0 i={iload10}*v(load10)
bdone done 0 v=v(elapsed) - {(t5 + t0 + t10)*1e6}

.save v(VOUT) v(REG) v(EN) i(vvdd) v(loadon) v(load10) v(done) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
* truncation-error factor 20 (default 7): 25 % fewer time points in a 2.5 us trial at tt. The
* configuration's reltol (1e-4) stays, since this deck reads the edge current (ipeak).
.option trtol=20
.tran 0.1n 22u 0 0.5n

.control
stop when v(done) > 0
run
let idd = -i(vvdd)
let vnode = max(max(v(xdut.n1), v(xdut.n2)), max(v(xdut.n3), v(xdut.n4)))
let npoints = length(time)
let tlast = time[npoints - 1]

* instants that a pump which never regulates does not reach: -1 until measured
let tup = -1
let treg1 = -1
let tstep = -1
let tstep10 = -1

* step to 10 uA, measured only where the run reached it, so that its measure can't fail
let load10_end = v(load10)[npoints - 1]
if load10_end gt 0.5
  meas tran tstep10 when v(load10)=0.5 rise=1
end

* end of the 5 uA and 0 uA figures: the step to 10 uA, or the end of a run that never reached it
let tend0 = tlast
if tstep10 gt 0
  let tend0 = tstep10
end

* start-up
meas tran ten when v(EN)=0.6 rise=1
meas tran tup when v(VOUT)=2.40 rise=1
if tup gt 0
  let t_start_us = (tup - ten) * 1e6
  print t_start_us
  meas tran vout_max max v(VOUT) from=$&tup to=$&tend0
end

* regulation at 5 uA and 0 uA
meas tran treg1 when v(REG)=0.6 rise=1
if treg1 gt 0
  meas tran vout_min min v(VOUT) from=$&treg1 to=$&tend0
  meas tran tstep when v(loadon)=0.5 fall=1
end

* 5 uA window: whole burst periods up to the load step
* REG masked from the step on, so its last rise is the last one before the step
if tstep gt 0
  let regw = v(REG) * (time lt tstep)
  meas tran tend5 when regw=0.6 rise=LAST
  let rising = (regw[1, npoints - 1] gt 0.6) and (regw[0, npoints - 2] le 0.6)
  let later = time[1, npoints - 1] gt (treg1 + 10n)
  let bursts = mean(rising and later) * (npoints - 1)
  if bursts ge 1
    let win_start_us = treg1 * 1e6
    let win_end_us = tend5 * 1e6
    print win_start_us win_end_us bursts
    meas tran vout_avg avg v(VOUT) from=$&treg1 to=$&tend5
    meas tran vmax5 max v(VOUT) from=$&treg1 to=$&tend5
    meas tran vmin5 min v(VOUT) from=$&treg1 to=$&tend5
    let ripple_mv = (vmax5 - vmin5) * 1e3
    print ripple_mv
    meas tran idd5 avg idd from=$&treg1 to=$&tend5
    let idd_ua = idd5 * 1e6
    print idd_ua
    meas tran ipk5 max idd from=$&treg1 to=$&tend5
    let ipeak_ma = ipk5 * 1e3
    print ipeak_ma
  end

  * 0 uA window
  let tbeg0 = tstep + 0.2u
  let win0_start_us = tbeg0 * 1e6
  let win0_end_us = tend0 * 1e6
  print win0_start_us win0_end_us
  meas tran vout_max0 max v(VOUT) from=$&tbeg0 to=$&tend0
  meas tran vout_min0 min v(VOUT) from=$&tbeg0 to=$&tend0
  let ripple0_mv = (vout_max0 - vout_min0) * 1e3
  print ripple0_mv
end

* 10 uA window: min and max from the step, droop included; ripple over whole burst periods
* Only REG rises whose point before lies after the step count, since REG may be high at the step.
if tstep10 gt 0
  meas tran vout_max10 max v(VOUT) from=$&tstep10 to=$&tlast
  meas tran vout_min10 min v(VOUT) from=$&tstep10 to=$&tlast
  let regv = v(REG)
  let rising10 = (regv[1, npoints - 1] gt 0.6) and (regv[0, npoints - 2] le 0.6)
  let after10 = time[0, npoints - 2] gt tstep10
  let rises10 = mean(rising10 and after10) * (npoints - 1)
  let bursts10 = rises10 - 1
  if bursts10 ge 1
    meas tran tbeg10 when v(REG)=0.6 rise=1 from=$&tstep10
    meas tran tend10 when v(REG)=0.6 rise=LAST
    meas tran vmax10 max v(VOUT) from=$&tbeg10 to=$&tend10
    meas tran vmin10 min v(VOUT) from=$&tbeg10 to=$&tend10
    let ripple10_mv = (vmax10 - vmin10) * 1e3
  else
    echo "no whole burst at 10 uA: ripple10_mv spans the step to the end"
    let bursts10 = 0
    let tbeg10 = tstep10
    let tend10 = tlast
    let ripple10_mv = (vout_max10 - vout_min10) * 1e3
  end
  let win10_start_us = tbeg10 * 1e6
  let win10_end_us = tend10 * 1e6
  print win10_start_us win10_end_us bursts10
  print ripple10_mv
end

* never regulated: the output at 5 uA over the run's last t5 (3 us; no braces in .control)
if treg1 lt 0
  let tlate = tlast - 3u
  meas tran vout_avg avg v(VOUT) from=$&tlate to=$&tlast
end

* pump nodes, enable to end
meas tran vnode_max max vnode from=0.2u to=$&tlast

* waveforms for the start-up plot of make sim
set wr_singlescale
set wr_vecnames
wrdata reg.dat v(EN) v(VOUT) v(REG) idd
.endc

.end
