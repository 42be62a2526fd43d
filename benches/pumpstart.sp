* NICOP pump start-up bench: core from VOUT = 0, 10 uA, CMP held low
*
* Every node starts at 0 and EN rises at 20 ns, so the ready counter lets the pump start 16 clock
* periods later (the ready point). VOUT carries 10 uA, 20 pF and both dividers.
* Figures:
*   t_drive_max_us  ready point to the latest of the four times at which a switch's gate first sits
*                   more than 0.72 V (hv PMOS |Vt| at ss_cold) below its source (VDD for switch 0)
*   t_drive0_us .. t_drive3_us  the same for each switch; a switch whose gate never gets there reads
*                   as the whole run after the ready point (about 4.2 us)
*   drive_missing   how many switches never got that drive within the run
*   fwd_bias_max    largest source-to-well forward bias of any pump PMOS, EN to the end (5 us)
*   vout_end        VOUT at the end

.include ../spice/nicop.spice

.param iload=10u

vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock: 20 MHz, 0.5 ns edges, 1 kOhm source into a kit buffer
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 24.5n 50n)
rclk clks clkr 1k
xbclk CK clkr vdrv 0 sg13g2_buf_2

* enable, comparator output held low
ven ens 0 pwl(0 0 20n 0 21n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbcmp CMP 0 vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

* both dividers, taps loaded as in the macro
xdivreg VOUT TAP 0 nicop_div
xdivtest VOUT TAPT 0 nicop_div
xwtap TAP 0 cparasitic c=30f
xwtapt TAPT 0 cparasitic c=30f

* load
* The sink fades out below 0.1 V: a plain current source would drag VOUT below ground
* before the pump starts.
xwvout VOUT 0 cparasitic c=150f
cload VOUT 0 20p
bload VOUT 0 i={iload}*tanh(max(v(VOUT), 0)/0.05)

.ic v(VOUT)=0 v(TAP)=0 v(TAPT)=0
.ic v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0

.save v(vdd) v(VOUT) v(EN) v(xcore.xclkbuf.ready)
.save v(n1) v(n2) v(n3) v(n4)
.save v(xcore.xpump.g0) v(xcore.xpump.g1) v(xcore.xpump.g2) v(xcore.xpump.g3)
* 10 aF on every node: without it the kit's pnpMPA stalls the step at a clock edge
.option cshunt=1e-17
.tran 1n 5u 0 2n

.control
run
let n1 = v(n1)
let n2 = v(n2)
let n3 = v(n3)
let n4 = v(n4)

* gate drive of each switch
let vsg0 = v(vdd) - v(xcore.xpump.g0)
let vsg1 = n1 - v(xcore.xpump.g1)
let vsg2 = n2 - v(xcore.xpump.g2)
let vsg3 = n3 - v(xcore.xpump.g3)
meas tran tready when v(xcore.xclkbuf.ready)=0.5 rise=1
* first time each gate drive passes 0.72 V: time where it has, time + 1 s where it has not, so the
* minimum over the run is the first crossing, or more than 1 s for a switch that never got its drive
let tx0 = time + (vsg0 le 0.72)
let tx1 = time + (vsg1 le 0.72)
let tx2 = time + (vsg2 le 0.72)
let tx3 = time + (vsg3 le 0.72)
meas tran td0 min tx0 from=$&tready to=5u
meas tran td1 min tx1 from=$&tready to=5u
meas tran td2 min tx2 from=$&tready to=5u
meas tran td3 min tx3 from=$&tready to=5u
* a switch that never got its drive reads as the whole run after the ready point, and is counted
let tend = 5u
let drive_missing = (td0 gt tend) + (td1 gt tend) + (td2 gt tend) + (td3 gt tend)
let t_drive0_us = (td0 - tready) * 1e6
let t_drive1_us = (td1 - tready) * 1e6
let t_drive2_us = (td2 - tready) * 1e6
let t_drive3_us = (td3 - tready) * 1e6
if td0 gt tend
  let t_drive0_us = (tend - tready) * 1e6
end
if td1 gt tend
  let t_drive1_us = (tend - tready) * 1e6
end
if td2 gt tend
  let t_drive2_us = (tend - tready) * 1e6
end
if td3 gt tend
  let t_drive3_us = (tend - tready) * 1e6
end
let t_drive_max_us = t_drive0_us
if t_drive1_us gt t_drive_max_us
  let t_drive_max_us = t_drive1_us
end
if t_drive2_us gt t_drive_max_us
  let t_drive_max_us = t_drive2_us
end
if t_drive3_us gt t_drive_max_us
  let t_drive_max_us = t_drive3_us
end
print drive_missing
print t_drive0_us t_drive1_us t_drive2_us t_drive3_us t_drive_max_us

* source-to-well forward bias: switch sources and start-up diodes on the node before,
* inverter PMOS drains on the gate, output diode on n4, each against its well
let fb = v(vdd) - n1
let b = n1 - n2
let fb = fb + (b gt fb) * (b - fb)
let b = n2 - n3
let fb = fb + (b gt fb) * (b - fb)
let b = n3 - n4
let fb = fb + (b gt fb) * (b - fb)
let b = n4 - v(VOUT)
let fb = fb + (b gt fb) * (b - fb)
let b = v(xcore.xpump.g0) - n1
let fb = fb + (b gt fb) * (b - fb)
let b = v(xcore.xpump.g1) - n2
let fb = fb + (b gt fb) * (b - fb)
let b = v(xcore.xpump.g2) - n3
let fb = fb + (b gt fb) * (b - fb)
let b = v(xcore.xpump.g3) - n4
let fb = fb + (b gt fb) * (b - fb)
meas tran fwd_bias_max max fb from=20n to=5u
meas tran vout_end find v(VOUT) at=4.99u
.endc

.end
