* NICOP open-reference bench: VREF left floating, the pump must stay stopped
*
* EN rises at 0.2 us with VOUT discharged, no load current and VREF open (only the macro's own pull-down on it).
* vout_max is the highest VOUT over 4 us; vref_v is VREF at the end.

.include ../spice/nicop.spice

* supplies rise from 0 in 20 ns: from full supplies the operating point failed at ss_cold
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

* bond pad and wire on the open VREF pin
cpad VREF 0 0.2p

xdut vdd 0 EN CLK TCLK TM VREF VOUT ATEST REG nicop

cload VOUT 0 20p
ratest ATEST 0 1g
catest ATEST 0 20p

.save v(VOUT) v(VREF)
.tran 1n 4u 0 2n

.control
run
meas tran vout_max max v(VOUT) from=0.2u to=4u
meas tran vref_v find v(VREF) at=4u
.endc

.end
