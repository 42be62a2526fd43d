* NICOP test-mode bench: ATEST against VOUT/3 into 1 GOhm and 20 pF
*
* TM is high throughout and the pump runs on TCLK (20 MHz, CLK held low). The test tap has about
* 280 kOhm behind it, so ATEST on the tester's 20 pF settles with tau = 5.7 us (8.9 us at ss_cold),
* longer than we can afford to wait. The macro starts near regulation by .ic: VOUT 0.1 V above
* 3 * VREF, so that after the 16-cycle ready wait, with the pump idle and 9 uA drawn, it is back near
* its regulated level; the pump nodes where a tt run had them between the phases of a burst. ATEST
* and the test tap start 4 % above VREF on purpose, so that every divider, good or slipped, settles
* from well off its final value, and its settled ratio can be fitted from the settling itself
* (benches/atest_settled.tcl). The supplies rise from 0 in 20 ns, so the operating point is found
* with every gate off; EN follows 1 ns later, so every flip-flop starts from reset. VOUT carries
* 5 uA and 20 pF.
* Figures, over six 1 us intervals from 1.5 us to 7.5 us:
*   atest_tK, vout_tK      ATEST and VOUT at the interval bounds (K = 0..6)
*   atest_intK, vout_intK  their integrals over interval K (K = 1..6), in V s
*   vout_avg               mean VOUT over the whole span
* and from atest_settled.tcl:
*   err_pct        100 * (3 * settled ATEST / VOUT - 1)
*   settle_tau_us  ATEST's fitted time constant

.include ../spice/nicop.spice

.param iload=5u

vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* tester clock: 20 MHz, 0.5 ns edges, 1 kOhm source into a kit buffer
vtclk tclks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rtclk tclks tclkr 1k
xbtclk TCLK tclkr vdrv 0 sg13g2_buf_2
xbclk CLK 0 vdrv 0 sg13g2_buf_1

* enable, test mode on
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbtm TM vdrv vdrv 0 sg13g2_buf_1

vvref vrefs 0 {vref}
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

cload VOUT 0 20p
iload VOUT 0 {iload}
ratest ATEST 0 1g
catest ATEST 0 20p

.param vstart={3*vref+0.1}
.param vatest0={1.04*vref}
* pump nodes between the phases of a burst, from a tt run in regulation
.ic v(VOUT)={vstart} v(ATEST)={vatest0} v(xdut.TAPT)={vatest0} v(xdut.TAP)={vstart/3}
.ic v(xdut.n1)={vdd-0.33} v(xdut.n2)={vdd+0.6}
.ic v(xdut.n3)={vdd+0.33} v(xdut.n4)={vstart-0.6}

.save v(VOUT) v(ATEST) v(REG)
* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge. ngspice's
* truncation tolerance (7) stays: 20 took 29 % fewer time points at tt, but its ff_cold run
* stopped in CI (solver note).
.option cshunt=1e-16
.tran 1n 7.5u 0 2n

.control
run
let intervals = 6
print intervals
let k = 0
while k le 6
  let tk = 1.5u + k * 1u
  meas tran atest_t$&k find v(ATEST) at=$&tk
  meas tran vout_t$&k find v(VOUT) at=$&tk
  if k gt 0
    let tj = tk - 1u
    meas tran atest_int$&k integ v(ATEST) from=$&tj to=$&tk
    meas tran vout_int$&k integ v(VOUT) from=$&tj to=$&tk
  end
  let k = k + 1
end
meas tran vout_avg avg v(VOUT) from=1.5u to=7.5u
.endc

.end
