* NICOP test-mode bench: ATEST against VOUT/3 into 1 GOhm and 20 pF
*
* TM is high throughout and the pump runs on TCLK (20 MHz, CLK held low). The test tap has about
* 280 kOhm behind it, so ATEST on the tester's 20 pF settles with tau = 5.7 us (8.9 us at ss_cold),
* longer than we can afford to wait. The macro starts near regulation by .ic: VOUT 0.1 V above
* 3 * VREF, so that after the 16-cycle ready wait, with the pump idle and 9 uA drawn, it is back near
* its regulated level; the pump nodes where a tt run had them between the phases of a burst. ATEST
* and the test tap start 4 % above VREF on purpose, so that every divider, good or slipped, settles
* from well off its final value and the settled value can be extrapolated from three equal windows
* (benches/atest_settled.tcl). The supplies rise from 0 in 20 ns, so the operating point is found
* with every gate off; EN follows 1 ns later, so every flip-flop starts from reset. VOUT carries
* 5 uA and 20 pF.
* Figures (REG at VDD/2 marks the end of each burst):
*   atest_m1, atest_m2, atest_m3  mean ATEST over 1.5-3.5, 3.5-5.5 and 5.5-7.5 us
*   vout_avg   mean VOUT over whole bursts, the first REG rise after 1.5 us to the last one
* and from atest_settled.tcl:
*   err_pct    100 * (settled ATEST / (vout_avg / 3) - 1)
*   settle_q   ratio of the second window-to-window step to the first (exp(-2 us / tau))
*   extrapolated_pct  settled ATEST less atest_m3, in % of the settled value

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
* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-16
.tran 1n 7.5u 0 2n

.control
run
meas tran atest_m1 avg v(ATEST) from=1.5u to=3.5u
meas tran atest_m2 avg v(ATEST) from=3.5u to=5.5u
meas tran atest_m3 avg v(ATEST) from=5.5u to=7.5u
meas tran t1 when v(REG)=0.6 rise=1 td=1.5u
meas tran t2 when v(REG)=0.6 rise=LAST
meas tran vout_avg avg v(VOUT) from=$&t1 to=$&t2
.endc

.end
