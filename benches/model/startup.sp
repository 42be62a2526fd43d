* NICOP model bench: whole macro from enable to VOUT at 2.40 V, 20 pF and 5 uA

* stimulus of the regulation bench up to its first 2.40 V crossing
.param iload=5u

vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CLK clkr vdrv 0 sg13g2_buf_2

ven ens 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbtm TM 0 vdrv 0 sg13g2_buf_1
xbtclk TCLK 0 vdrv 0 sg13g2_buf_1

* reference rising with the supplies, so the operating point has every node at 0 V (solver note)
vvref vrefs 0 pwl(0 0 20n {vref})
rvref vrefs VREF 5k

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

* load: switch gates, tester pin, the regulation bench's current sink that fades below 0.1 V
cload VOUT 0 20p
bload VOUT 0 i={iload}*0.5*(1 + tanh((v(VOUT) - 0.1)/0.03))
ratest ATEST 0 1g
catest ATEST 0 20p

.save v(VOUT) v(EN)
* regmc's setting, since only the time to 2.40 V is read: reltol 3e-4, truncation factor 20 and
* 1 fF on every node; none of 24 ff_cold copies with the clock's first edge moved by 0 to 2.3 ns
* stopped (under reltol 3e-4 without the 1 fF one of eighteen had; solver note)
.option trtol=20 reltol=3e-4 cshunt=1e-15
.tran 0.1n 22u 0 0.5n

.control
set num_threads=1
stop when v(VOUT) > 2.40
run
meas tran ten when v(EN)=0.6 rise=1
meas tran tup when v(VOUT)=2.40 rise=1
let t_start_us = (tup - ten) * 1e6
print t_start_us
.endc
