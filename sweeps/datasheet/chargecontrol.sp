* NICOP datasheet: pump core, always clocked, into a resistive load
*
* nicop_core with CMP held low and EN high, so the pump never stops. VOUT carries the 40 pF
* reservoir inside the core, 20 pF outside and {rload} alone (no dividers), the loads of section V
* of "Diode Based Charge Pump Design using 0.35um Technology". VOUT starts a little below where it
* settles, so the 60 pF need not charge through the pump's output resistance within the run.
* Figures, over the window of 40 whole clock periods from 2.5 us to 4.5 us:
*   vout_avg          mean VOUT
*   vout_slope_mv_us  mean VOUT over the second half of the window less over the first half, per us
*   iload_ua          mean load current
*   idd_ua            mean core supply current
*   edge_pj           energy drawn from VDD a clock edge (two edges a period)
*   ipeak_ma          highest core supply current
*   vnode4_max        highest pump node 4

.include ../../spice/nicop.spice

.param rload=1e15
* start: a Thevenin estimate of the extracted core at tt, from trial runs of this deck (design
* note on the datasheet's runs); the schematic settles lower and is run with voc=3.68
.param voc=3.82
.param rout=80k
.param vstart={voc*rload/(rload + rout)}

vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* clock, 20 MHz through a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CK clkr vdrv 0 sg13g2_buf_2

* enable, comparator held low
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbcmp CMP 0 vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

* load
xwvout VOUT 0 cparasitic c=150f
cload VOUT 0 20p
vload VOUT vl 0
rload vl 0 {rload}

* pump nodes with every plate low, on a straight line from VDD to VOUT less one plate swing
.ic v(VOUT)={vstart}
.ic v(n1)={vdd+0.25*(vstart-2*vdd)} v(n2)={vdd+0.5*(vstart-2*vdd)}
.ic v(n3)={vdd+0.75*(vstart-2*vdd)} v(n4)={vstart-vdd}
* switch gates as the plates-low state leaves them, each at the node after it, as in the core bench,
* whose operating point failed at ss_cold without them once the turn-off kicks were in
.ic v(xcore.xpump.g1)={vdd+0.5*(vstart-2*vdd)} v(xcore.xpump.g2)={vdd+0.75*(vstart-2*vdd)}
.ic v(xcore.xpump.g3)={vstart-vdd}

.save v(vdd) v(VOUT) v(n4) i(vvdd) i(vload)

* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-16
.tran 0.1n 4.5u 0 0.5n

.control
run
let idd = -i(vvdd)

meas tran vout_avg avg v(VOUT) from=2.5u to=4.5u
meas tran vout_a avg v(VOUT) from=2.5u to=3.5u
meas tran vout_b avg v(VOUT) from=3.5u to=4.5u
let vout_slope_mv_us = (vout_b - vout_a) * 1e3
print vout_slope_mv_us
meas tran iload avg i(vload) from=2.5u to=4.5u
let iload_ua = iload * 1e6
print iload_ua

meas tran idd_avg avg idd from=2.5u to=4.5u
let idd_ua = idd_avg * 1e6
print idd_ua
meas tran vdd_avg avg v(vdd) from=2.5u to=4.5u
let edge_pj = idd_avg * vdd_avg * 25n * 1e12
print edge_pj
meas tran ipk max idd from=2.5u to=4.5u
let ipeak_ma = ipk * 1e3
print ipeak_ma
meas tran vnode4_max max v(n4) from=2.5u to=4.5u

* waveforms for the datasheet's plots, on a 0.1 ns grid
linearize v(VOUT) i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata chargecontrol.dat v(VOUT) i(vvdd)
.endc

.end
