* NICOP test-mode bench: ATEST against VOUT/3 into 1 GOhm and 20 pF
*
* TM is high throughout and the pump runs on TCLK (20 MHz, CLK held low). The test tap has about
* 280 kOhm behind it, so ATEST on 20 pF settles with tau = 5.7 us (8.9 us at ss_cold). To keep the
* run short, the macro starts near regulation by .ic: VOUT 0.1 V above 3 * VREF, so that after the
* 16-cycle ready wait, with the pump idle and 9 uA drawn, it is back near its regulated level;
* the test tap at VOUT/3, ATEST at VREF, and the pump nodes where a tt run had them between the
* phases of a burst. The supplies rise from 0 in 20 ns, so the operating point is found with every
* gate off; EN follows 1 ns later, so every flip-flop starts from reset. VOUT carries 5 uA and 20 pF.
* Figures (REG at VDD/2 marks the end of each burst, so both means run over whole ripple periods):
*   err_pct    100 * (mean ATEST / (mean VOUT / 3) - 1), over whole bursts: the first REG rise after
*              2 us to the last one (REG rose 0.8 us apart at tt in the reg bench once switch 1's
*              gate inverter moved to G1L, so a 10 us run holds many rises; the earlier 14 us form
*              was needed while bursts were 2.5 to 3.4 us apart)
*   drift_pct  the same error from the second rise to the last less from the first to the second:
*              what is left of ATEST's settling
*   vout_avg   mean VOUT over the window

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
* pump nodes between the phases of a burst, from a tt run in regulation (reg deck, 11-13 us)
.ic v(VOUT)={vstart} v(ATEST)={vref} v(xdut.TAPT)={vstart/3} v(xdut.TAP)={vstart/3}
.ic v(xdut.n1)={vdd-0.33} v(xdut.n2)={vdd+0.6}
.ic v(xdut.n3)={vdd+0.33} v(xdut.n4)={vstart-0.6}

.save v(VOUT) v(ATEST) v(REG)
* 100 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-16
.tran 1n 10u 0 2n

.control
run
meas tran t1 when v(REG)=0.6 rise=1 td=2u
meas tran tm when v(REG)=0.6 rise=2 td=2u
meas tran t2 when v(REG)=0.6 rise=LAST
meas tran vout_avg avg v(VOUT) from=$&t1 to=$&t2
meas tran vatest avg v(ATEST) from=$&t1 to=$&t2
let err_pct = 100 * (vatest / (vout_avg / 3) - 1)
print err_pct
meas tran vout_a avg v(VOUT) from=$&t1 to=$&tm
meas tran vat_a avg v(ATEST) from=$&t1 to=$&tm
meas tran vout_b avg v(VOUT) from=$&tm to=$&t2
meas tran vat_b avg v(ATEST) from=$&tm to=$&t2
let drift_pct = 100 * (vat_b / (vout_b / 3) - vat_a / (vout_a / 3))
print drift_pct
.endc

.end
