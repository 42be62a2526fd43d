* NICOP model bench: pump core clocked with VOUT held at {vlow}, {vmid} and {vhigh} in turn

* supplies and drivers rise from 0 in 20 ns, as in the core bench
vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* clock: 20 MHz, 0.5 ns edges, 1 kOhm source into a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CK clkr vdrv 0 sg13g2_buf_2

* enable at 22 ns, comparator output held low, so the pump runs from the 16th edge (0.81 us)
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbcmp CMP 0 vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

* both dividers behind their own sense source, taps loaded as in the macro
vdiv VOUT top 0
xdivreg top TAP 0 nicop_div
xdivtest top TAPT 0 nicop_div
xwtap TAP 0 cparasitic c=10f
xwtapt TAPT 0 cparasitic c=30f
xwvout VOUT 0 cparasitic c=150f

* VOUT held at three levels of 0.8 us each, stepped in 10 ns on a period boundary. One run with
* steps costs less than one run a level, since the 0.81 us ready count is simulated once. A
* fourth level at 3 VDD, near the unregulated output, stopped on 'timestep too small' at switch
* 0's well PNP at ss_cold (design note on the model).
vhold VOUT 0 pwl(0 {vlow} 1.61u {vlow} 1.62u {vmid} 2.41u {vmid} 2.42u {vhigh})

* pump nodes with every plate low, on a line from VDD to VOUT less one plate swing, never below
* VDD less a threshold, where the start-up diodes hold them
.ic v(n1)={max(vdd+0.25*(vlow-2*vdd), vdd-0.5)} v(n2)={max(vdd+0.5*(vlow-2*vdd), vdd-0.5)}
.ic v(n3)={max(vdd+0.75*(vlow-2*vdd), vdd-0.5)} v(n4)={max(vlow-vdd, vdd-0.5)}
* switch gates each at the node after it, as the plates-low state leaves them (turn-off kicks)
.ic v(xcore.xpump.g1)={max(vdd+0.5*(vlow-2*vdd), vdd-0.5)} v(xcore.xpump.g2)={max(vdd+0.75*(vlow-2*vdd), vdd-0.5)}
.ic v(xcore.xpump.g3)={max(vlow-vdd, vdd-0.5)}

.save i(vhold) i(vdiv)
* 100 aF on every node, as in the core bench. A truncation tolerance of 20 in place of 7 takes a
* quarter less CPU time and moved the pump current by 0.35 % at tt. None of twenty-four shifted
* ff_cold runs at either hold voltage stopped with it.
.option cshunt=1e-16 trtol=20
.tran 1n 3.21u 0 2n

.control
set num_threads=1
run
let ipump = i(vhold) + i(vdiv)
let idiv = i(vdiv)

* Each level's last eight periods, in two halves for the settling check. At ss_cold the current
* is within 0.3 % of its final value eight periods after a step.
meas tran ilow_a avg ipump from=1.21u to=1.41u
meas tran ilow_b avg ipump from=1.41u to=1.61u
meas tran imid_a avg ipump from=2.01u to=2.21u
meas tran imid_b avg ipump from=2.21u to=2.41u
meas tran ihigh_a avg ipump from=2.81u to=3.01u
meas tran ihigh_b avg ipump from=3.01u to=3.21u
meas tran idiv_mid avg idiv from=2.01u to=2.41u
.endc
