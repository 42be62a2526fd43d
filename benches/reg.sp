* NICOP regulation bench: whole macro from enable, 20 pF, 5 uA then 0 uA
*
* EN rises at 0.2 us; the load is {iload} (5 uA) until 17 us, then 0 uA to 20 us.
* Figures (REG at VDD/2 marks the end of each burst):
*   t_start_us  EN at VDD/2 to VOUT first at 2.40 V
*   vout_max    highest VOUT from the first 2.40 V crossing to the end, start-up overshoot included
*   vout_min    lowest VOUT from the first REG rise to the end
*   vout_avg    mean VOUT at 5 uA over one whole burst period, first to second REG rise (cut at the
*               load step when the second rise comes later)
*   ripple_mv   VOUT peak-to-peak over the same 5 uA window
*   idd_ua      mean macro supply current over the same window
*   ipeak_ma    highest macro supply current over the same window (every clock edge of a burst)
*   vnode_max   highest pump node (n1 to n4) from enable to the end
*   vout_min0, vout_max0, ripple0_mv  the same at 0 uA, from the first REG rise after 17.2 us to the
*               end (min and max need no whole bursts)
* At tt the bursts are about 2.5 us apart, so the 5 uA window holds one period.

.include ../spice/nicop.spice

.param iload=5u
.param tstep=17u

* supplies: the macro alone on vvdd, the bench's drivers on vdrv; both rise from 0 in 20 ns, so
* the operating point is the trivial one with every node at 0 and every flip-flop then starts in
* reset (EN low)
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

* load: switch gates, tester pin, current step
* The sink fades out below 0.1 V, as a switch's gate leakage does: a plain current source would
* drag VOUT below ground while the pump waits for its ready count (0.6 V below, and no operating
* point at ss_cold).
cload VOUT 0 20p
bload VOUT 0 i={iload}*tanh(max(v(VOUT), 0)/0.05)*min(max(({tstep}+1n-time)/1n, 0), 1)
ratest ATEST 0 1g
catest ATEST 0 20p

.save v(VOUT) v(REG) v(EN) i(vvdd) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4)
* truncation-error factor 20 (default 7): 25 % fewer time points in a 2.5 us trial at tt; reg runs
* 20 times in CI. A looser reltol (3e-4) stopped the core and atest benches on 'timestep too small'.
.option trtol=20
.tran 0.1n 20u 0 0.5n

.control
run
let idd = -i(vvdd)
let vnode = max(max(v(xdut.n1), v(xdut.n2)), max(v(xdut.n3), v(xdut.n4)))

* start-up
meas tran ten when v(EN)=0.6 rise=1
meas tran tup when v(VOUT)=2.40 rise=1
let t_start_us = (tup - ten) * 1e6
print t_start_us

* regulation, whole run after start-up
meas tran treg1 when v(REG)=0.6 rise=1
meas tran vout_max max v(VOUT) from=$&tup to=20u
meas tran vout_min min v(VOUT) from=$&treg1 to=20u

* 5 uA window, one whole burst period before the step
* A first REG rise after the step leaves no 5 uA window: its figures are then not printed, so a row
* that needs them has no value rather than a zero
if treg1 lt 16.9u
  meas tran treg2 when v(REG)=0.6 rise=2
  let tend5 = treg2
  if treg2 gt 17u
    let tend5 = 17u
  end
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
meas tran tbeg0 when v(REG)=0.6 rise=1 td=17.2u
meas tran vout_max0 max v(VOUT) from=$&tbeg0 to=20u
meas tran vout_min0 min v(VOUT) from=$&tbeg0 to=20u
let ripple0_mv = (vout_max0 - vout_min0) * 1e3
print ripple0_mv

* pump nodes, enable to end
meas tran vnode_max max vnode from=0.2u to=20u
.endc

.end
