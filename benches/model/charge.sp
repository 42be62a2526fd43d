* NICOP model bench: capacitance on VOUT and on the pump nodes, pump core stopped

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

* VOUT held, ramped in 0.2 us, held again; the charge that the ramp takes, less the held
* current's share, is the capacitance
vhold VOUT 0 pwl(0 {vlow} 0.6u {vlow} 0.8u {vhigh} 2.4u {vhigh})

* Pump nodes held at VDD, then ramped together by 1 V with the plates low, which is the swing of a
* node in regulation. Ramped together, the nodes leave out the capacitance between them and see
* their stage capacitor, wells, junctions and wires: C + Cp.
vn1 n1 0 pwl(0 0 20n {vdd} 1.8u {vdd} 2.0u {vdd+1})
vn2 n2 0 pwl(0 0 20n {vdd} 1.8u {vdd} 2.0u {vdd+1})
vn3 n3 0 pwl(0 0 20n {vdd} 1.8u {vdd} 2.0u {vdd+1})
vn4 n4 0 pwl(0 0 20n {vdd} 1.8u {vdd} 2.0u {vdd+1})

* one stage capacitor alone, as drawn, ramped the same: C
vstage stage 0 pwl(0 0 20n {vdd} 1.8u {vdd} 2.0u {vdd+1})
xstage stage 0 cap_cmim w=36.5u l=36.5u

.save i(vhold) i(vn1) i(vn2) i(vn3) i(vn4) i(vstage)
.tran 1n 2.4u 0 2n

.control
set num_threads=1
run
let isource = -i(vhold)
meas tran ilow avg isource from=0.4u to=0.6u
meas tran ihigh avg isource from=1.4u to=1.6u
meas tran charge integ isource from=0.6u to=1.4u

* charge over the ramp and 0.2 us after it; the nodes leak under 10 nA, about 2 fC here
let inode = -(i(vn1) + i(vn2) + i(vn3) + i(vn4))
let istage = -i(vstage)
meas tran qnodes integ inode from=1.8u to=2.2u
meas tran qstage integ istage from=1.8u to=2.2u
.endc
