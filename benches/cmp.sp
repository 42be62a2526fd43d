* nicop_cmp: offset, hysteresis, delay, bias start, supply current, common-mode range
*
* INP is the tap of a nicop_div whose top is driven, INN is VREF through 20 kOhm, OUT drives a
* standard-cell inverter and 20 fF of wire. EN comes through a kit buffer from 1 kOhm.
* Steps of INP - VREF (mV) and figures:
*   0-0.5 us      EN = 0: idd_off_na (0.2-0.45 us), out_off (highest OUT)
*   0.5 us        EN rises: t_bias_us, EN at VDD/2 to the tail current last within 10 % of its
*                 value at 2.0-2.4 us; tail_peak, highest tail current over that value
*   2.5-5.5 us    -6 to +6 at 4 mV/us: offset_mv = INP at OUT's rise - VREF
*   5.6-8.85 us   -3 to -16 at 4 mV/us: hyst_mv = rising trip - falling trip
*   8.95-10.58 us -7 to +6 at 8 mV/us: ramp_err_mv = this trip - the 4 mV/us one, the reading
*                 error of offset_mv from the ramp (about linear in slope; hyst_mv carries twice it)
*   11.5 us       -20 to +5: delay_ns, INP crossing VREF to OUT at VDD/2
*   12.5 us       +5 to -20: delay_fall_ns
*   12-13.45 us   idd_ua, the larger of the supply currents with OUT high and with OUT low
*   13.5-13.7 us  VREF and the divider top to 0 V: out_zero, lowest OUT over 14.2-14.5 us, must
*                 stay at VDD (pump stopped)
*   vds_pair_v    lowest drain-source voltage of the input pair at the rising trip
*   pull_na       current drawn from VREF by the pull-down on INN
* Two more comparators see the same steps at a common mode of 0.75 V (lo) and 0.9 V (hi):
* offset, hysteresis, delay and pair headroom at the edges of the input range.
.include ../spice/nicop.spice

.param vref=0.833
.param vcmlo=0.75
.param vcmhi=0.9

* supplies: comparator alone on vsupply, the copies on vcopies, bench cells on vdrv
vsupply vdd 0 {vdd}
vcopies vddc 0 {vdd}
vdrv vdrv 0 {vdd}
vhalf half 0 {vdd/2}

* enable through a kit buffer
venable ens 0 pwl(0 0 0.5u 0 0.501u {vdd})
renable ens enr 1k
xben en enr vdrv 0 sg13g2_buf_1

* reference through its source impedance
vreference ref 0 pwl(0 {vref} 13.5u {vref} 13.7u 0)
rreference ref inn 20k

* INP from a divider on a driven top
vtop top 0 pwl(0 {3*(vref-0.02)} 2.4u {3*(vref-0.02)} 2.5u {3*(vref-0.006)}
+ 5.5u {3*(vref+0.006)} 5.6u {3*(vref-0.003)} 8.85u {3*(vref-0.016)}
+ 8.95u {3*(vref-0.007)} 10.575u {3*(vref+0.006)} 10.7u {3*(vref-0.02)}
+ 11.5u {3*(vref-0.02)} 11.501u {3*(vref+0.005)} 12.5u {3*(vref+0.005)}
+ 12.501u {3*(vref-0.02)} 13.5u {3*(vref-0.02)} 13.7u 0)
xdivider top inp 0 nicop_div

* comparator and its load
xcmp inp inn en out vdd 0 nicop_cmp
xload outb out vdrv 0 sg13g2_inv_1
xwire out 0 cparasitic c=20f

* copies at the edges of the common-mode range
vreflo reflo 0 {vcmlo}
rreflo reflo innlo 20k
btoplo toplo 0 v=max(v(top)+{3*(vcmlo-vref)}, 0)
xdivlo toplo inplo 0 nicop_div
xlo inplo innlo en outlo vddc 0 nicop_cmp
xloadlo outblo outlo vdrv 0 sg13g2_inv_1
vrefhi refhi 0 {vcmhi}
rrefhi refhi innhi 20k
btophi tophi 0 v=max(v(top)+{3*(vcmhi-vref)}, 0)
xdivhi tophi inphi 0 nicop_div
xhi inphi innhi en outhi vddc 0 nicop_cmp
xloadhi outbhi outhi vdrv 0 sg13g2_inv_1

* 1 fF on every node, a solver aid: without it 13 of 24 ff_cold runs with the INP steps moved in
* 0.1 ns steps stopped on 'timestep too small' as the comparators switched at 11.5 us; with 100 aF
* two did, with 1 fF none (solver note)
.option cshunt=1e-15
.tran 2n 14.5u
.save v(inp) v(inn) v(out) v(half) v(ref) v(en) i(vsupply) v(xcmp.d1) v(xcmp.d2) v(xcmp.tail)
+ @n.xcmp.xmtail.nsg13_lv_nmos[ids]
+ v(reflo) v(inplo) v(outlo) v(xlo.d1) v(xlo.d2) v(xlo.tail)
+ v(refhi) v(inphi) v(outhi) v(xhi.d1) v(xhi.d2) v(xhi.tail)
.control
run
let itail = @n.xcmp.xmtail.nsg13_lv_nmos[ids]
meas tran vref_value avg v(ref) from=2u to=2.4u
meas tran vinn_value avg v(inn) from=2u to=2.4u
meas tran t_en when v(en)=v(half) rise=1
meas tran itail_final avg itail from=2u to=2.4u
meas tran itail_max max itail from=0.5u to=2.4u
let ilow = 0.9 * itail_final
let ihigh = 1.1 * itail_final
meas tran t_in_band when itail=ilow cross=last from=0.5u to=2.4u
meas tran vinp_rise find v(inp) when v(out)=v(half) rise=1 td=2.5u
meas tran vinp_fall find v(inp) when v(out)=v(half) fall=1 td=5.6u
meas tran vinp_rise8 find v(inp) when v(out)=v(half) rise=1 td=8.95u
meas tran vd1_rise find v(xcmp.d1) when v(out)=v(half) rise=1 td=2.5u
meas tran vd2_rise find v(xcmp.d2) when v(out)=v(half) rise=1 td=2.5u
meas tran vtail_rise find v(xcmp.tail) when v(out)=v(half) rise=1 td=2.5u
meas tran t_in_rise when v(inp)=v(ref) rise=1 td=11.4u
meas tran t_out_rise when v(out)=v(half) rise=1 td=11.4u
meas tran t_in_fall when v(inp)=v(ref) fall=1 td=12.4u
meas tran t_out_fall when v(out)=v(half) fall=1 td=12.4u
meas tran idd_high avg i(vsupply) from=12u to=12.45u
meas tran idd_low avg i(vsupply) from=13u to=13.45u
meas tran idd_disabled avg i(vsupply) from=0.2u to=0.45u
meas tran out_off max v(out) from=0.05u to=0.45u
meas tran out_zero min v(out) from=14.2u to=14.5u
meas tran vref_lo avg v(reflo) from=2u to=2.4u
meas tran tlo_in when v(inplo)=v(reflo) rise=1 td=11.4u
meas tran vlo_rise find v(inplo) when v(outlo)=v(half) rise=1 td=2.5u
meas tran vlo_fall find v(inplo) when v(outlo)=v(half) fall=1 td=5.6u
meas tran vd1lo find v(xlo.d1) when v(outlo)=v(half) rise=1 td=2.5u
meas tran vd2lo find v(xlo.d2) when v(outlo)=v(half) rise=1 td=2.5u
meas tran vtaillo find v(xlo.tail) when v(outlo)=v(half) rise=1 td=2.5u
meas tran tlo_out when v(outlo)=v(half) rise=1 td=11.4u
meas tran vref_hi avg v(refhi) from=2u to=2.4u
meas tran thi_in when v(inphi)=v(refhi) rise=1 td=11.4u
meas tran vhi_rise find v(inphi) when v(outhi)=v(half) rise=1 td=2.5u
meas tran vhi_fall find v(inphi) when v(outhi)=v(half) fall=1 td=5.6u
meas tran vd1hi find v(xhi.d1) when v(outhi)=v(half) rise=1 td=2.5u
meas tran vd2hi find v(xhi.d2) when v(outhi)=v(half) rise=1 td=2.5u
meas tran vtailhi find v(xhi.tail) when v(outhi)=v(half) rise=1 td=2.5u
meas tran thi_out when v(outhi)=v(half) rise=1 td=11.4u
let offset_mv = (vinp_rise - vref_value) * 1000
let hyst_mv = (vinp_rise - vinp_fall) * 1000
let ramp_err_mv = (vinp_rise8 - vinp_rise) * 1000
let delay_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let idd_ua = max(-idd_low, -idd_high) * 1e6
let idd_off_na = -idd_disabled * 1e9
let vds_pair_v = min(vd1_rise, vd2_rise) - vtail_rise
let pull_na = (vref_value - vinn_value) / 20e3 * 1e9
let t_bias_us = (t_in_band - t_en) * 1e6
let itail_ua = itail_final * 1e6
let tail_peak = itail_max / itail_final
let offset_lo_mv = (vlo_rise - vref_lo) * 1000
let hyst_lo_mv = (vlo_rise - vlo_fall) * 1000
let vds_lo_v = min(vd1lo, vd2lo) - vtaillo
let delay_lo_ns = (tlo_out - tlo_in) * 1e9
let offset_hi_mv = (vhi_rise - vref_hi) * 1000
let hyst_hi_mv = (vhi_rise - vhi_fall) * 1000
let vds_hi_v = min(vd1hi, vd2hi) - vtailhi
let delay_hi_ns = (thi_out - thi_in) * 1e9
print offset_mv hyst_mv ramp_err_mv delay_ns delay_fall_ns idd_ua idd_off_na out_off out_zero
print vds_pair_v pull_na t_bias_us itail_ua tail_peak
print offset_lo_mv hyst_lo_mv vds_lo_v delay_lo_ns offset_hi_mv hyst_hi_mv vds_hi_v delay_hi_ns
.endc
.end
