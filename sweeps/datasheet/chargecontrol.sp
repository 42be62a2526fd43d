* NICOP datasheet: pump core, clocked without a stop, VOUT held
*
* nicop_core with EN high and CMP low up to 3.01 us, so the pump never stops, and VOUT held at
* {vhold} by a source, which takes all that the pump delivers. Held, VOUT needs no time to settle,
* but the pump's own nodes still do, slowly near the top, where every stage has little drive.
* make datasheet holds VOUT at three voltages around where the loads of section V of "Diode Based
* Charge Pump Design using 0.35um Technology" settle and starts the pump's nodes once {offset}
* above and once below the core bench's line, so that the two runs bracket the settled current;
* the settled output into a resistor is where the delivered current equals VOUT over the resistor.
* CMP then rises, RUN falls and the clock runs on with every plate at rest.
* Between 1.31 and 3.01 us (EN at 22 ns, the ready count ends at 0.81 us):
*   iout_ua           mean current the pump delivers into VOUT, over whole patterns of its
*                     transfers (patterns, pattern_ns: their number and mean length)
*   iout_a_ua, iout_b_ua  the same over the first and the second half of the patterns
* and over the 34 whole clock periods from 1.31 us:
*   idd_ua            mean core supply current
*   ipeak_ma          highest core supply current
*   vnode4_max        highest pump node 4
* Edge energy from VDD, the mean over those 34 periods. Each CK edge makes one phase fall and then
* the other rise: its plate-falling window runs from CK at VDD/2 to the rising phase's pre-driver
* (x1 or x2) at VDD/2 falling, which turns that plate PMOS on, and its plate-rising window from
* there to the next CK edge:
*   e_fall24_pj  CK rising, F2 and F4 falling, with the clock logic's own spikes
*   e_rise13_pj  F1 and F3 rising
*   e_fall13_pj  CK falling, F1 and F3 falling, with node 1's refill through switch 0
*   e_rise24_pj  F2 and F4 rising
*   e_period_pj  the four together, against idd_ua times VDD times 50 ns (e_mean_pj)
* and, with the plates at rest, over the 5 periods from 3.3 us:
*   e_clock_rise_pj, e_clock_fall_pj  CK rising and falling, clock only

.include ../../spice/nicop.spice

.param vhold=3.83
* start of the pump's nodes, above or below the core bench's line
.param offset=0

vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* clock, 20 MHz through a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CK clkr vdrv 0 sg13g2_buf_2

* enable, then the comparator's output, high from 3.01 us
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
vcmp cmps 0 pwl(0 0 3.01u 0 3.0105u {vdd})
rcmp cmps cmpr 1k
xbcmp CMP cmpr vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

* VOUT held
xwvout VOUT 0 cparasitic c=150f
vhold VOUT 0 {vhold}

* pump nodes with every plate low, on a straight line from VDD to VOUT less one plate swing, moved
* by offset; switch gates each at the node after it
.ic v(n1)={vdd+0.25*(vhold-2*vdd)+offset} v(n2)={vdd+0.5*(vhold-2*vdd)+offset}
.ic v(n3)={vdd+0.75*(vhold-2*vdd)+offset} v(n4)={vhold-vdd+offset}
.ic v(xcore.xpump.g1)={vdd+0.5*(vhold-2*vdd)+offset} v(xcore.xpump.g2)={vdd+0.75*(vhold-2*vdd)+offset}
.ic v(xcore.xpump.g3)={vhold-vdd+offset}

.save v(vdd) v(n4) i(vvdd) i(vhold) v(CK) v(xcore.xclkbuf.x1) v(xcore.xclkbuf.x2)

* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-16
.tran 0.1n 3.6u 0 0.5n

.control
run
let idd = -i(vvdd)
* i(vhold) enters the source's positive node from VOUT: what the pump delivers
let iout = i(vhold)
let vs = 0
meas tran vs avg v(vdd) from=1.31u to=3.01u
let vh = 0.5 * vs

* The pump delivers in a pattern some ten periods long, one large transfer and several small ones,
* so the current is read over whole patterns: from the first to the last rise of iout through half
* its highest value, as reg reads whole bursts
meas tran iout_max max iout from=1.31u to=3.01u
let ilevel = 0.5 * iout_max
let npoints = length(time)
let inside = (time[1, npoints - 1] ge 1.31u) and (time[1, npoints - 1] le 3.01u)
let rising = (iout[1, npoints - 1] gt ilevel) and (iout[0, npoints - 2] le ilevel)
let patterns = mean(rising and inside) * (npoints - 1) - 1
let tpat0 = -1
let tpat1 = -1
let tpatm = -1
meas tran tpat0 when iout=$&ilevel rise=1 from=1.31u
let nlast = patterns + 1
meas tran tpat1 when iout=$&ilevel rise=$&nlast from=1.31u
let nmid = floor(patterns / 2) + 1
meas tran tpatm when iout=$&ilevel rise=$&nmid from=1.31u
if patterns lt 2 | tpat0 lt 0 | tpat1 le tpatm | tpatm le tpat0
  echo "FAIL delivered current: fewer than two whole patterns between 1.31 and 3.01 us"
  let patterns = -1
else
  meas tran iout_all avg iout from=$&tpat0 to=$&tpat1
  meas tran iout_a avg iout from=$&tpat0 to=$&tpatm
  meas tran iout_b avg iout from=$&tpatm to=$&tpat1
  let iout_ua = iout_all * 1e6
  let iout_a_ua = iout_a * 1e6
  let iout_b_ua = iout_b * 1e6
  let pattern_ns = (tpat1 - tpat0) / patterns * 1e9
  print patterns pattern_ns iout_ua iout_a_ua iout_b_ua
end
meas tran idd_avg avg idd from=1.31u to=3.01u
let idd_ua = idd_avg * 1e6
let e_mean_pj = idd_avg * vs * 50n * 1e12
meas tran ipk max idd from=1.31u to=3.01u
let ipeak_ma = ipk * 1e3
meas tran vnode4_max max v(n4) from=1.31u to=3.01u
print idd_ua e_mean_pj ipeak_ma

* edge energies, 34 periods
let power = vs * idd
let sum_f24 = 0
let sum_r13 = 0
let sum_f13 = 0
let sum_r24 = 0
let edges = 0
let tnext = -1
meas tran tnext when v(CK)=$&vh rise=1 from=1.3u
let k = 1
while k <= 34
  let tr = tnext
  let tf = -1
  let tx1 = -1
  let tx2 = -1
  let tnext = -1
  meas tran tf when v(CK)=$&vh fall=1 from=$&tr
  meas tran tx1 when v(xcore.xclkbuf.x1)=$&vh fall=1 from=$&tr
  meas tran tx2 when v(xcore.xclkbuf.x2)=$&vh fall=1 from=$&tf
  meas tran tnext when v(CK)=$&vh rise=1 from=$&tf
  if tr lt 0 | tf le tx1 | tx1 le tr | tnext le tx2 | tx2 le tf
    echo "FAIL edge windows: period $&k out of order"
    let edges = -1
    break
  end
  meas tran e integ power from=$&tr to=$&tx1
  let sum_f24 = sum_f24 + e
  meas tran e integ power from=$&tx1 to=$&tf
  let sum_r13 = sum_r13 + e
  meas tran e integ power from=$&tf to=$&tx2
  let sum_f13 = sum_f13 + e
  meas tran e integ power from=$&tx2 to=$&tnext
  let sum_r24 = sum_r24 + e
  let edges = edges + 1
  let k = k + 1
end
if edges gt 0
  let e_fall24_pj = sum_f24 / edges * 1e12
  let e_rise13_pj = sum_r13 / edges * 1e12
  let e_fall13_pj = sum_f13 / edges * 1e12
  let e_rise24_pj = sum_r24 / edges * 1e12
  let e_period_pj = e_fall24_pj + e_rise13_pj + e_fall13_pj + e_rise24_pj
  print edges e_fall24_pj e_rise13_pj e_fall13_pj e_rise24_pj e_period_pj
end

* clock only, plates at rest
let sum_cr = 0
let sum_cf = 0
let edges_clock = 0
let tnext = -1
meas tran tnext when v(CK)=$&vh rise=1 from=3.3u
let k = 1
while k <= 5
  let tr = tnext
  let tf = -1
  let tnext = -1
  meas tran tf when v(CK)=$&vh fall=1 from=$&tr
  meas tran tnext when v(CK)=$&vh rise=1 from=$&tf
  if tr lt 0 | tf le tr | tnext le tf
    echo "FAIL clock-only windows: period $&k out of order"
    let edges_clock = -1
    break
  end
  meas tran e integ power from=$&tr to=$&tf
  let sum_cr = sum_cr + e
  meas tran e integ power from=$&tf to=$&tnext
  let sum_cf = sum_cf + e
  let edges_clock = edges_clock + 1
  let k = k + 1
end
if edges_clock gt 0
  let e_clock_rise_pj = sum_cr / edges_clock * 1e12
  let e_clock_fall_pj = sum_cf / edges_clock * 1e12
  print edges_clock e_clock_rise_pj e_clock_fall_pj
end

* waveforms for the datasheet's plots, on a 0.1 ns grid
linearize i(vvdd) i(vhold)
set wr_singlescale
set wr_vecnames
wrdata chargecontrol.dat i(vvdd) i(vhold)
.endc

.end
