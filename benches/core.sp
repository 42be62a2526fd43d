* NICOP core bench: unregulated output at 5 uA, pump always clocked
*
* nicop_core runs with CMP held low, so the pump is never stopped. VOUT carries {iload} (5 uA),
* 20 pF and both dividers. VOUT starts at 2.7 V, below the 2.75 V limit, with the pump nodes at
* values that match it, so a reading that has not finished settling can only be low. EN rises at
* 22 ns, and the ready counter lets the pump run 16 clock periods later (0.8 us). The run ends at
* 5.4 us, not 8 us: VOUT still rises there, so vopen reads lower than a longer run's, never higher.
* Figures, over the final window of 10 whole clock periods (4.9 us to 5.4 us):
*   vout_5u           lowest VOUT: with the start below the limit, both unfinished settling and
*                     ripple can only lower it
*   vout_avg          mean VOUT
*   vout_slope_mv_us  mean VOUT over the second half of the window less over the first half,
*                     per us: what is left of the settling
*   vout_end          VOUT at the end of the window
*   vnode4_max        highest pump node 4
*   fwd_bias_max      largest source-to-well forward bias of the switches, start-up diodes and
*                     output diode
*   gate_fwd_max      largest forward bias of a gate-inverter pull-up drain over its well

.include ../spice/nicop.spice

.param iload=5u
.param vstart=2.7

* supplies rise from 0 in 20 ns, so the operating point is found with every gate off; EN follows
* 1 ns later, so every flip-flop starts from reset and the discharge is on for about 1 ns
vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* clock: 20 MHz, 0.5 ns edges, 1 kOhm source into a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CK clkr vdrv 0 sg13g2_buf_2

* enable, comparator output held low
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbcmp CMP 0 vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

* both dividers, taps loaded as in the macro
xdivreg VOUT TAP 0 nicop_div
xdivtest VOUT TAPT 0 nicop_div
xwtap TAP 0 cparasitic c=30f
xwtapt TAPT 0 cparasitic c=30f

* load
xwvout VOUT 0 cparasitic c=150f
cload VOUT 0 20p
iload VOUT 0 {iload}

* pump nodes with every plate low, on a straight line from VDD to VOUT less one plate swing
.ic v(VOUT)={vstart} v(TAP)={vstart/3} v(TAPT)={vstart/3}
.ic v(n1)={vdd+0.25*(vstart-2*vdd)} v(n2)={vdd+0.5*(vstart-2*vdd)}
.ic v(n3)={vdd+0.75*(vstart-2*vdd)} v(n4)={vstart-vdd}
* switch gates as the plates-low state leaves them, each at the node after it: with the turn-off
* kicks the operating point failed at ss_cold without them (VOUT started at -0.63 V)
.ic v(xcore.xpump.g1)={vdd+0.5*(vstart-2*vdd)} v(xcore.xpump.g2)={vdd+0.75*(vstart-2*vdd)}
.ic v(xcore.xpump.g3)={vstart-vdd}

.save v(vdd) v(VOUT)
.save v(n1) v(n2) v(n3) v(n4)
.save v(xcore.xpump.g0) v(xcore.xpump.g1) v(xcore.xpump.g2) v(xcore.xpump.g3)

* 1 fF on every node, a solver aid: with 100 aF, eight of twelve ff_cold runs with the clock's
* first edge moved in 0.1 ns steps stopped on 'timestep too small' (reported at switch 0's well
* PNP, 6.8 to 7.8 us); with 1 fF two of twenty-four did, both after 5.4 us, at up to 10 % more CPU
* time (solver note). A truncation tolerance of 20 would take 30 % fewer time points, but six of
* seven shifted runs at the crossing ff_cold_passive_slow stopped with it (solver note): kept at 7.
.option cshunt=1e-15
.tran 1n 5.4u 0 2n

.control
run
let n1 = v(n1)
let n2 = v(n2)
let n3 = v(n3)
let n4 = v(n4)

* output over whole clock periods
meas tran vout_5u min v(VOUT) from=4.9u to=5.4u
meas tran vout_avg avg v(VOUT) from=4.9u to=5.4u
meas tran vout_a avg v(VOUT) from=4.9u to=5.15u
meas tran vout_b avg v(VOUT) from=5.15u to=5.4u
let vout_slope_mv_us = (vout_b - vout_a) * 4e3
print vout_slope_mv_us
meas tran vout_end find v(VOUT) at=5.4u
meas tran vnode4_max max n4 from=4.9u to=5.4u

* source-to-well forward bias: switch sources and start-up diodes on the node before, output
* diode on n4, each against its well
let fb = v(vdd) - n1
let b = n1 - n2
let fb = fb + (b gt fb) * (b - fb)
let b = n2 - n3
let fb = fb + (b gt fb) * (b - fb)
let b = n3 - n4
let fb = fb + (b gt fb) * (b - fb)
let b = n4 - v(VOUT)
let fb = fb + (b gt fb) * (b - fb)
meas tran fwd_bias_max max fb from=4.9u to=5.4u

* gate-inverter pull-up drains over their wells, which the kicks drive: these have no PNP beside
* the core, since their substrate current stays in the nA (design note on the turn-off kick)
let gb = v(xcore.xpump.g0) - n1
let b = v(xcore.xpump.g1) - n2
let gb = gb + (b gt gb) * (b - gb)
let b = v(xcore.xpump.g2) - n3
let gb = gb + (b gt gb) * (b - gb)
let b = v(xcore.xpump.g3) - n4
let gb = gb + (b gt gb) * (b - gb)
meas tran gate_fwd_max max gb from=4.9u to=5.4u
.endc

.end
