* NICOP core bench with VOUT held at the vopen row's limit: the pump's surplus current there
*
* The core bench's circuit (nicop_core with CMP held low, so the pump is never stopped, both
* dividers with their taps loaded, 5 uA), but VOUT held at {vhold} (2.75 V, vopen's limit) by a
* source, so nothing has to charge the 20 pF and the run is 1.82 us where the core bench needs
* 5.4 us. The source takes what the pump gives beyond the load and the dividers: that surplus is
* zero where the unregulated output at 5 uA sits at 2.75 V, and it falls with VOUT, so a positive
* surplus here is vopen above 2.75 V, stated as a current. EN rises at 22 ns and the ready counter
* lets the pump run from the 16th clock edge (0.81 us); its nodes settle within ten periods.
* Figures, over ten whole clock periods from 1.31 us, in two halves for the settling:
*   margin_ua        mean current into the holding source over 1.31 to 1.81 us: the surplus
*   margin_a_ua, margin_b_ua   the same over each half
*   idiv_ua          mean current of both dividers

.include ../spice/nicop.spice

.param iload=5u
.param vhold=2.75

* supplies rise from 0 in 20 ns, so the operating point is found with every gate off; EN follows
* 1 ns later, so every flip-flop starts from reset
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

* both dividers behind their own sense source, taps loaded as in the core bench
vdiv VOUT top 0
xdivreg top TAP 0 nicop_div
xdivtest top TAPT 0 nicop_div
xwtap TAP 0 cparasitic c=30f
xwtapt TAPT 0 cparasitic c=30f

* load, and VOUT held
xwvout VOUT 0 cparasitic c=150f
iload VOUT 0 {iload}
vhold VOUT 0 {vhold}

* pump nodes with every plate low, on a straight line from VDD to VOUT less one plate swing, as in
* the core bench; switch gates each at the node after it
.ic v(n1)={vdd+0.25*(vhold-2*vdd)} v(n2)={vdd+0.5*(vhold-2*vdd)}
.ic v(n3)={vdd+0.75*(vhold-2*vdd)} v(n4)={vhold-vdd}
.ic v(xcore.xpump.g1)={vdd+0.5*(vhold-2*vdd)} v(xcore.xpump.g2)={vdd+0.75*(vhold-2*vdd)}
.ic v(xcore.xpump.g3)={vhold-vdd}

.save i(vhold) i(vdiv)
* 1 fF on every node, as in the core bench, and a truncation factor of 20: none of 24 ff_cold copies
* with the clock's first edge moved by 0 to 2.3 ns stopped (solver note)
.option cshunt=1e-15 trtol=20
.tran 1n 1.82u 0 2n

.control
run
* i(vhold) is the current that enters the source's positive node from VOUT
let isurplus = i(vhold)
let idiv = i(vdiv)
meas tran isur_a avg isurplus from=1.31u to=1.56u
meas tran isur_b avg isurplus from=1.56u to=1.81u
meas tran isur avg isurplus from=1.31u to=1.81u
meas tran idiv_avg avg idiv from=1.31u to=1.81u
let margin_ua = isur * 1e6
let margin_a_ua = isur_a * 1e6
let margin_b_ua = isur_b * 1e6
let idiv_ua = idiv_avg * 1e6
print margin_ua margin_a_ua margin_b_ua idiv_ua
.endc

.end
