* nicop_pump: four-stage Dickson pump with PMOS charge-transfer switches
.subckt nicop_pump F1 F2 F3 F4 G1L K1 K2 K3 ENB VOUT n1 n2 n3 n4 VDD VSS

* Junction areas of the MOS devices are left at 0, so the kit's wrappers compute as/ad/ps/pd.

* stage capacitors, top plate on the pump node
* about 2 pF each (36.5 um square), the plan's C for 20 MHz and 5 uA
xc1 n1 F1 cap_cmim w=36.5u l=36.5u
xc2 n2 F2 cap_cmim w=36.5u l=36.5u
xc3 n3 F3 cap_cmim w=36.5u l=36.5u
xc4 n4 F4 cap_cmim w=36.5u l=36.5u

* stage 0, VDD to n1, well on n1
* switch 0 is driven from F2: its own input, VDD, is static
* switch 16 um: the plates, not the switch, set the output current (weak-pump note)
xsw0 n1 g0 VDD n1 sg13_hv_pmos w=16u l=0.4u ng=2
* start-up diode, small: it only carries the first cycles (R4)
xsd0 n1 n1 VDD n1 sg13_hv_pmos w=2u l=0.4u
* gate-inverter PMOS 4 um (all four stages): it must lift the switch gate to the node after it
* within the non-overlap gap, with only the node-to-node difference (about 0.8 V at ss) as its
* drive (note on switch 1's drive)
xip0 g0 F2 n1 n1 sg13_hv_pmos w=4u l=0.4u
* inverter NMOS 4 um: wider gives no more output current (weak-pump note)
xin0 g0 F2 VSS VSS sg13_hv_nmos w=4u l=0.45u

* stage 1, n1 to n2, well on n2
xsw1 n2 g1 n1 n2 sg13_hv_pmos w=16u l=0.4u ng=2
xsd1 n2 n2 n1 n2 sg13_hv_pmos w=2u l=0.4u
xip1 g1 n1 n2 n2 sg13_hv_pmos w=4u l=0.4u
* its NMOS source on G1L (0 V while F1 is high): from VDD, node 1 at about 2 V would leave it
* 0.8 V of Vgs against a 0.8 V threshold under body bias, so switch 1 gets all of node 1 as Vsg
* (note on switch 1's drive)
xin1 g1 n1 G1L VSS sg13_hv_nmos w=4u l=0.45u

* stage 2, n2 to n3, well on n3
xsw2 n3 g2 n2 n3 sg13_hv_pmos w=16u l=0.4u ng=2
xsd2 n3 n3 n2 n3 sg13_hv_pmos w=2u l=0.4u
xip2 g2 n2 n3 n3 sg13_hv_pmos w=4u l=0.4u
xin2 g2 n2 n1 VSS sg13_hv_nmos w=4u l=0.45u

* stage 3, n3 to n4, well on n4
xsw3 n4 g3 n3 n4 sg13_hv_pmos w=16u l=0.4u ng=2
xsd3 n4 n4 n3 n4 sg13_hv_pmos w=2u l=0.4u
xip3 g3 n3 n4 n4 sg13_hv_pmos w=4u l=0.4u
xin3 g3 n3 n2 VSS sg13_hv_nmos w=4u l=0.45u

* turn-off kick capacitors, top plate on the switch gate
* 5 um (about 40 fF, near the gate node's own): a larger kick moves more charge back down the
* chain each cycle and gives less output (turn-off kick note)
xkc1 g1 K1 cap_cmim w=5u l=5u
xkc2 g2 K2 cap_cmim w=5u l=5u
xkc3 g3 K3 cap_cmim w=5u l=5u

* output diode, well on VOUT
* wide and short: low Vsg at the transfer peak keeps n4 down
xod VOUT VOUT n4 VOUT sg13_hv_pmos w=40u l=0.4u ng=4

* reservoir
* eight of 57.7 um, the same area as four of 81.6 um, since one MIM may not exceed 5625 um2 (MIM.g)
xcr1 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr2 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr3 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr4 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr5 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr6 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr7 VOUT VSS cap_cmim w=57.7u l=57.7u
xcr8 VOUT VSS cap_cmim w=57.7u l=57.7u

* discharge while disabled
* 4/0.45 um: VOUT from 2.5 V to 0.1 V in 1.8 us at ss_hot, inside the 2 us planned
xdis VOUT ENB VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends nicop_pump
