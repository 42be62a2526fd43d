* NICOP regulation bench for mismatch samples: whole macro from enable, 20 pF, 5 uA then 0 uA
*
* reg's stimulus and its 5 uA and 0 uA windows (reg_stimulus.inc): EN rises at 0.2 us with {iload}
* (5 uA) on VOUT, the load steps to 0 uA {t5} (3 us) after the first REG rise, and the run stops
* {t0} (2.5 us) after the step (22 us at most, for a pump that never regulates).
* Figures, as reg's (REG at VDD/2 marks the end of each burst):
*   t_start_us  EN at VDD/2 to VOUT first at 2.40 V
*   vout_max    highest VOUT from the first 2.40 V crossing to the end, start-up overshoot included
*   vout_min    lowest VOUT from the first REG rise to the end
*   win_start_us, win_end_us, bursts
*               the 5 uA window: every whole burst period from the first REG rise to the last REG
*               rise before the load step, and the number of periods in it
*   win0_start_us, win0_end_us
*               the 0 uA window: 0.2 us after the load step to the end
* A macro that never regulates lacks some of the instants: their measures may fail (may_fail in the
* configuration), each starts at -1, and the figures that use it are guarded.

.include ../spice/nicop.spice
.include reg_stimulus.inc

bdone done 0 v=v(elapsed) - {(t5 + t0)*1e6}

.save v(VOUT) v(REG) v(EN) v(loadon) v(done)
* reltol 3e-4 in place of reg's 1e-4, since no edge current is read here, with 1 fF on every node
* as a solver aid: on sample 4, 685 CPU s against 1,069 s under reg's setting, with vout_min
* 0.5 mV lower and vout_max 2.8 mV higher; none of 24 mismatch copies (seeds 1 to 24, the clock's
* first edge moved by 0 to 2.3 ns) stopped. reltol 1e-3 had passed such a count and then
* stopped in sample 4 at 1.19 us, at switch 0's well PNP (solver note).
.option reltol=3e-4 trtol=20 cshunt=1e-15
.tran 0.1n 22u 0 0.5n

.control
stop when v(done) > 0
run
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

* window starts and ends
* REG masked from the load step on, so its last rise is the last one before the step
if tstep gt 0
  let regw = v(REG) * (time lt tstep)
  meas tran tend5 when regw=0.6 rise=LAST
  let rising = (regw[1, npoints - 1] gt 0.6) and (regw[0, npoints - 2] le 0.6)
  let later = time[1, npoints - 1] gt (treg1 + 10n)
  let bursts = mean(rising and later) * (npoints - 1)
  let win_start_us = treg1 * 1e6
  let win_end_us = tend5 * 1e6
  print win_start_us win_end_us bursts
  let win0_start_us = (tstep + 0.2u) * 1e6
  let win0_end_us = tlast * 1e6
  print win0_start_us win0_end_us
end
.endc

.end
