* NICOP regulation bench: whole macro from enable, 20 pF, 5 uA then 0 uA
*
* EN rises at 0.2 us with {iload} (5 uA) on VOUT. The load steps to 0 uA {t5} (3 us) after the first
* REG rise, and the run stops {t0} (2.5 us) after the step, so each run is as long as its own
* start-up needs (22 us at most, for a pump that never regulates).
* Figures (REG at VDD/2 marks the end of each burst):
*   t_start_us  EN at VDD/2 to VOUT first at 2.40 V
*   vout_max    highest VOUT from the first 2.40 V crossing to the end, start-up overshoot included
*   vout_min    lowest VOUT from the first REG rise to the end
*   win_start_us, win_end_us, bursts
*               the 5 uA window: every whole burst period from the first REG rise to the last REG
*               rise before the load step, and the number of periods in it
*   vout_avg    mean VOUT over the 5 uA window
*   ripple_mv   VOUT peak-to-peak over the 5 uA window
*   idd_ua      mean macro supply current over the 5 uA window
*   ipeak_ma    highest macro supply current over the 5 uA window (every clock edge of every burst)
*   vnode_max   highest pump node (N1 to N4) from enable to the end
*   vout_min0, vout_max0, ripple0_mv  the same at 0 uA, from 0.2 us after the step to the end
*               (min and max need no whole bursts)
* With a first REG rise but no second one before the step the 5 uA figures are not printed, so
* their rows fail. A macro that never regulates (no REG rise by 22 us) has no window and no load
* step: its vout_avg is then the mean VOUT over the run's last {t5}, the output it gives at 5 uA
* unregulated, so the function rows fail on that value; only the figures whose instants exist are
* printed (t_start_us and vout_max once VOUT reaches 2.40 V, vnode_max always).
* The measures of those instants may fail (may_fail in the configuration); each starts at -1 and
* the figures that use it are guarded.

.include ../spice/nicop.spice

.param iload=5u
.param t5=3u
.param t0=2.5u

* supplies: the macro alone on vvdd, the bench's drivers on vdrv; both rise from 0 in 20 ns, so
* the operating point is the trivial one with every node at 0 and every flip-flop then starts in
* reset (EN low)
* The bench timer's nodes seen and elapsed below have no DC path, so ngspice finds that point only
* by its transient fallback (solver note); the macro's nodes take no part in it.
vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* clock: 20 MHz, 0.5 ns edges, 1 kOhm source into a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CLK clkr vdrv 0 sg13g2_buf_2

* enable, test mode off, tester clock idle
ven ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbtm TM 0 vdrv 0 sg13g2_buf_1
xbtclk TCLK 0 vdrv 0 sg13g2_buf_1

* reference, 5 kOhm source impedance
vvref vrefs 0 {vref}
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

* bench timer, 1 V/us from the first REG rise
* seen latches at the first REG rise and never clears; elapsed counts time from then
bseen 0 seen i=100m*(v(REG) > {vdd/2})*(v(seen) < 1)
cseen seen 0 1n
belapsed 0 elapsed i=1m*(v(seen) > 0.5)
celapsed elapsed 0 1n
* load on for t5 after the first REG rise; the run stops t0 later
bloadon loadon 0 v=min(max(({t5}*1e6 + 1e-3 - v(elapsed))*1e3, 0), 1)
bdone done 0 v=v(elapsed) - {(t5 + t0)*1e6}

* load: switch gates, tester pin, current step
* The sink fades out below 0.1 V, as a switch's gate leakage does: a plain current source would
* drag VOUT below ground while the pump waits for its ready count (0.6 V below, and no operating
* point at ss_cold). A tanh step rather than a clipped one, so its slope has no kink at 0 V, where
* VOUT sits during the ready count.
cload VOUT 0 20p
bload VOUT 0 i={iload}*0.5*(1 + tanh((v(VOUT) - 0.1)/0.03))*v(loadon)
ratest ATEST 0 1g
catest ATEST 0 20p

.save v(VOUT) v(REG) v(EN) i(vvdd) v(loadon) v(done) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
* truncation-error factor 20 (default 7): 25 % fewer time points in a 2.5 us trial at tt. A looser
* reltol (3e-4) stopped the core and atest benches on 'timestep too small'.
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

* start-up
meas tran ten when v(EN)=0.6 rise=1
meas tran tup when v(VOUT)=2.40 rise=1
if tup gt 0
  let t_start_us = (tup - ten) * 1e6
  print t_start_us
  meas tran vout_max max v(VOUT) from=$&tup to=$&tlast
end

* regulation, whole run after start-up
meas tran treg1 when v(REG)=0.6 rise=1
if treg1 gt 0
  meas tran vout_min min v(VOUT) from=$&treg1 to=$&tlast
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
  meas tran vout_max0 max v(VOUT) from=$&tbeg0 to=$&tlast
  meas tran vout_min0 min v(VOUT) from=$&tbeg0 to=$&tlast
  let ripple0_mv = (vout_max0 - vout_min0) * 1e3
  print ripple0_mv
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
