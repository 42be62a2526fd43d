* NICOP mode-change bench: disable for 200 ns in regulation, then re-enable
*
* VOUT, the pump nodes and the taps start near their regulated values by .ic and EN rises at 22 ns;
* the load is {iload} (5 uA) with 20 pF. EN falls at 1 us for 200 ns, the short disable in which the
* comparator's bias restarts while VOUT is still high.
* Figures:
*   vout_dis      VOUT when EN falls
*   vout_off      VOUT when EN rises again (how far the discharge went in 200 ns)
*   vout_max      highest VOUT from the re-enable to the end (4 us): the overshoot of a blind restart
*   reg_wait_max  highest REG from the re-enable to 16 clock periods later: REG must stay low
*   vout_end      VOUT at the end: above vout_off once the pump has restarted

.include ../spice/nicop.spice

.param iload=5u

* supplies rise from 0 in 20 ns, so the operating point is found with every gate off; EN follows
* 1 ns later, so every flip-flop starts from reset
vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CLK clkr vdrv 0 sg13g2_buf_2

ven ens 0 pwl(0 0 21n 0 22n {vdd} 1u {vdd} 1.001u 0 1.2u 0 1.201u {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbtm TM 0 vdrv 0 sg13g2_buf_1
xbtclk TCLK 0 vdrv 0 sg13g2_buf_1

* reference rising with the supplies, so the operating point has every node at 0 V (solver note)
vvref vrefs 0 pwl(0 0 20n {vref})
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

cload VOUT 0 20p
iload VOUT 0 {iload}
ratest ATEST 0 1g
catest ATEST 0 20p

.param vstart={3*vref}
* pump nodes with every plate low, on a straight line from VDD to VOUT less one plate swing
.ic v(VOUT)={vstart} v(xdut.TAP)={vref} v(xdut.TAPT)={vref}
.ic v(xdut.n1)={vdd+0.25*(vstart-2*vdd)} v(xdut.n2)={vdd+0.5*(vstart-2*vdd)}
.ic v(xdut.n3)={vdd+0.75*(vstart-2*vdd)} v(xdut.n4)={vstart-vdd}
* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-16

.save v(VOUT) v(REG) v(EN)
.tran 1n 4u 0 1n

.control
run
meas tran tdis when v(EN)=0.6 fall=1
meas tran vout_dis find v(VOUT) at=$&tdis
meas tran ten2 when v(EN)=0.6 rise=1 td=1.1u
meas tran vout_off find v(VOUT) at=$&ten2
meas tran vout_max max v(VOUT) from=$&ten2 to=4u
let twait = ten2 + 16 * 50n
meas tran reg_wait_max max v(REG) from=$&ten2 to=$&twait
meas tran vout_end find v(VOUT) at=3.99u
.endc

.end
