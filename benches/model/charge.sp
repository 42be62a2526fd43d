* NICOP model bench: capacitance on VOUT, pump core stopped, VOUT ramped from {vlow} to {vhigh}

vvdd vdd 0 pwl(0 0 20n {vdd})
vdrv vdrv 0 pwl(0 0 20n {vdd})

* enabled but never clocked: the ready count never ends, the plates stay low, the discharge is off
ven ens 0 pwl(0 0 21n 0 22n {vdd})
ren ens enr 1k
xben EN enr vdrv 0 sg13g2_buf_1
xbck CK 0 vdrv 0 sg13g2_buf_2
xbcmp CMP 0 vdrv 0 sg13g2_buf_1

xcore CK CMP EN REG VOUT n1 n2 n3 n4 vdd 0 nicop_core
xwells n1 n2 n3 n4 VOUT vdd 0 nicop_wells

xdivreg VOUT TAP 0 nicop_div
xdivtest VOUT TAPT 0 nicop_div
xwtap TAP 0 cparasitic c=10f
xwtapt TAPT 0 cparasitic c=30f
xwvout VOUT 0 cparasitic c=150f

* held, ramped in 0.2 us, held again; the charge that the ramp takes, less the held
* current's share, is the capacitance
vhold VOUT 0 pwl(0 {vlow} 0.6u {vlow} 0.8u {vhigh} 1.6u {vhigh})

.save i(vhold)
.tran 1n 1.6u 0 2n

.control
set num_threads=1
run
let isource = -i(vhold)
meas tran ilow avg isource from=0.4u to=0.6u
meas tran ihigh avg isource from=1.4u to=1.6u
meas tran charge integ isource from=0.6u to=1.4u
.endc
