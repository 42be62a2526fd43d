* NICOP regulation stimulus of the reg and regmc decks
* Each deck sets its own end of run on the timer's node elapsed (v(done) > 0 stops the run).

.param iload=5u
.param t5=3u
.param t0=2.5u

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
* It rises with the supplies, so the operating point is the one with every node at 0 V: held at
* VREF while VDD was 0, the operating point failed at ss_cold once the regulation flag became a
* nor2_1 (solver note)
vvref vrefs 0 pwl(0 0 20n {vref})
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

* bench timer, 1 V/us from the first REG rise
* seen latches at the first REG rise and never clears; elapsed counts time from then
* The 1 GOhm resistors give both nodes a DC path, so the operating point converges without
* ngspice's transient fallback. Their leak (10 nA at 10 V) is 1e-5 of the timer's current.
bseen 0 seen i=100m*(v(REG) > {vdd/2})*(v(seen) < 1)
cseen seen 0 1n
rseen seen 0 1g
belapsed 0 elapsed i=1m*(v(seen) > 0.5)
celapsed elapsed 0 1n
relapsed elapsed 0 1g

* load on for t5 after the first REG rise
bloadon loadon 0 v=min(max(({t5}*1e6 + 1e-3 - v(elapsed))*1e3, 0), 1)

* load: switch gates, tester pin, current step
* The sink fades out below 0.1 V, as a switch's gate leakage does: a plain current source would
* drag VOUT below ground while the pump waits for its ready count (0.6 V below, and no operating
* point at ss_cold). A tanh step rather than a clipped one, so its slope has no kink at 0 V, where
* VOUT sits during the ready count.
cload VOUT 0 20p
bload VOUT 0 i={iload}*0.5*(1 + tanh((v(VOUT) - 0.1)/0.03))*v(loadon)
ratest ATEST 0 1g
catest ATEST 0 20p
