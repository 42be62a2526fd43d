* NICOP test-mode bench at DC: ATEST against VOUT/3 with VOUT held and the pump stopped
*
* VOUT is held at 2.5 V by a source, TM and EN are high and the clock is stopped low, so the test
* divider and the ATEST gate carry their DC currents alone; ATEST drives the tester's 1 GOhm. This
* is the static part of the atest row (its settled ratio) at each corner.
* Figures:
*   vout_v    VOUT, as held
*   atest_v   ATEST
*   err_pct   100 * (3 * ATEST / VOUT - 1), both averaged over 4.5 to 5 us
*   drift_pct ATEST's move between 4 to 4.5 us and 4.5 to 5 us, in % of VOUT/3: what is left to settle

.include ../spice/nicop.spice

vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

xbclk CLK 0 vdrv 0 sg13g2_buf_2
xben EN vdrv vdrv 0 sg13g2_buf_1
xbtm TM vdrv vdrv 0 sg13g2_buf_1
xbtclk TCLK 0 vdrv 0 sg13g2_buf_1

vvref vrefs 0 {vref}
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

* VOUT held at the middle of its regulated range; the tester's pin on ATEST
vhold VOUT 0 2.5
ratest ATEST 0 1g

* The whole macro has no operating point with VOUT held above a stopped pump (ngspice's gmin and
* source stepping both fail), so the run starts from the initial conditions: the test divider's
* two taps at their resistive division and every other node at 0 V, the kit's MIM internal nodes
* included, so the speed-up capacitors start uncharged and the divider settles from there with
* about 0.4 us (280 kOhm and 1.3 pF), some twelve time constants before the 4.5 us window;
* drift_pct shows what is left. The tester's 20 pF carries no DC current and is left out, since
* behind the tap's 280 kOhm it alone would take 5.6 us a time constant.
.ic v(xdut.tapt)={2.5/3} v(xdut.xdivtest.mid)={5.0/3}
.tran 1n 5u 0 10n uic

.control
run
meas tran vout_v avg v(VOUT) from=4.5u to=5u
meas tran atest_v avg v(ATEST) from=4.5u to=5u
meas tran atest_a avg v(ATEST) from=4u to=4.5u
let err_pct = 100 * (3 * atest_v / vout_v - 1)
let drift_pct = 100 * 3 * (atest_v - atest_a) / vout_v
print err_pct drift_pct
.endc

.end
