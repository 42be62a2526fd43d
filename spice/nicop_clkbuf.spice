* nicop_clkbuf: ready counter, RUN gate, non-overlap phases, throttled plate drivers
.include nicop_dffr.spice

.subckt nicop_clkbuf CK CMP EN REG F1 F2 F3 F4 G1L K1 K2 K3 ENB VDD VSS
* MOS junction areas are left at the kit's defaults (computed by the wrappers)

* enable buffers
xenn en_n EN VDD VSS sg13g2_inv_1
xenbuf en_int en_n VDD VSS sg13g2_inv_1
xenb ENB EN VDD VSS sg13g2_inv_2
xccgate ccg EN VDD VSS sg13g2_inv_1

* clock buffers
xckn ck_n CK VDD VSS sg13g2_inv_1
xckp ck_i ck_n VDD VSS sg13g2_inv_1
xckd ck_d ck_i VDD VSS sg13g2_inv_1

* ready counter, 16 cycles of CK after EN
* A ripple counter: each stage clocks on the fall of the bit before it, with that bit's QN and Q
* as its C and CN. The ready stage takes VDD as D and stops the count by resetting the counter.
xcntrst cnt_rb en_n ready VDD VSS sg13g2_nor2_1
xcntr cnt_r cnt_rb VDD VSS sg13g2_inv_1
xb0 b0_n ck_i ck_n cnt_r cnt_rb b0 b0_n VDD VSS nicop_dffr
xb1 b1_n b0_n b0 cnt_r cnt_rb b1 b1_n VDD VSS nicop_dffr
xb2 b2_n b1_n b1 cnt_r cnt_rb b2 b2_n VDD VSS nicop_dffr
xb3 b3_n b2_n b2 cnt_r cnt_rb b3 b3_n VDD VSS nicop_dffr
xrdy VDD b3_n b3 en_n en_int ready ready_n VDD VSS nicop_dffr

* regulation flag, CMP and ready as a NOR of run_d and ready_n
* The comparator's slow output edge then reaches only xrund, and this gate switches on a logic
* edge, so it draws no crowbar current on top of a plate's rising edge (clock-edge spikes note)
xreg REG run_d ready_n VDD VSS sg13g2_nor2_1

* RUN gate
* CMP is retimed on the falling CK edge, so it has half a period to settle before the rising
* edge. The flop's slave is the gate's latch: it is open only while CK is low, and it is clocked
* from ck_d, one inverter after ck_i, so it opens after the AND has closed and a change of RUN
* never cuts a clock pulse.
xrund run_d CMP ready_n VDD VSS sg13g2_nor2_1
xrunq run_d ck_d ck_i en_n en_int run run_n VDD VSS nicop_dffr
xgate g ck_n run_n VDD VSS sg13g2_nor2_1
xgn g_n g VDD VSS sg13g2_inv_1

* non-overlap, sensed at the plates
xp1low p1_low F1 F3 VDD VSS sg13g2_nor2_1
xp2low p2_low F2 F4 VDD VSS sg13g2_nor2_1

* non-overlap delay, the same RC as the stagger
* The gap must exceed the rising-edge stagger by 1 ns at every corner; with the same rhigh
* and MIM as the stagger the two track, and the gates alone give the 1 ns and more
xp1buf p1_lb p1_low VDD VSS sg13g2_buf_1
xp1r p1_lb p1_ld VSS rhigh w=0.5u l=10u
xp1c p1_ld VSS cap_cmim w=7u l=7u
xp2buf p2_lb p2_low VDD VSS sg13g2_buf_1
xp2r p2_lb p2_ld VSS rhigh w=0.5u l=10u
xp2c p2_ld VSS cap_cmim w=7u l=7u

xa1n a1_n g p2_ld ready VDD VSS sg13g2_nand3_1
xa2n a2_n g_n p1_ld ready VDD VSS sg13g2_nand3_1
xa1 a1 a1_n VDD VSS sg13g2_inv_1
xa2 a2 a2_n VDD VSS sg13g2_inv_1

* rising-edge stagger, rhigh into MIM
* RC rather than a gate chain: rhigh's negative TC keeps the delay flat
* between ff_cold and ss_hot
xd1drv a1_dr a1_n VDD VSS sg13g2_inv_1
xd1r a1_dr a1_d VSS rhigh w=0.5u l=10u
xd1c a1_d VSS cap_cmim w=7u l=7u
xd2drv a2_dr a2_n VDD VSS sg13g2_inv_1
xd2r a2_dr a2_d VSS rhigh w=0.5u l=10u
xd2c a2_d VSS cap_cmim w=7u l=7u

* final inverter inputs, low drives the plate high
xx1 x1 a1 VDD VSS sg13g2_inv_1
* G1L, the low rail of pump switch 1's gate inverter: a copy of x1, so low while F1 is high
* and back at VDD before F1 starts to fall. inv_1: it sinks switch 1's gate charge, about 0.1 pC
* an edge, well within the plate's rise, and it switches on the same CK fall as x1, x3, K1 and K3,
* so its own spike adds to theirs (clock-edge spikes note)
xg1l G1L a1 VDD VSS sg13g2_inv_1
xx3 x3 a1 a1_d VDD VSS sg13g2_nand2_1
xx2 x2 a2 VDD VSS sg13g2_inv_1
xx4 x4 a2 a2_d VDD VSS sg13g2_nand2_1

* switch turn-off kicks, copies of x1, x2 and x3
* Each rises a plate's fall time before its plate falls and lifts switch k's gate through a small
* MIM in the pump, so the switch is off before the next plate rises even where the node-to-node
* pull-up has no drive left (slow corner, design note on the turn-off kick)
* the smallest cells: each drives only a 5 um MIM into a gate of about 40 fF
xk1 K1 a1 VDD VSS sg13g2_inv_1
xk2 K2 a2 VDD VSS sg13g2_inv_1
xk3 K3 a1 a1_d VDD VSS sg13g2_nand2_1

* Plate drivers
* Each plate PMOS draws from VDD through its own charge-control PMOS, gate low while EN = 1. We
* make the charge-control PMOS the larger part of the on-resistance, about 0.85 of it at every
* corner, and the plate PMOS wide behind it, so the pair sets a 6 to 9 ns edge at tt (design note
* on the charge control). Only while a plate is still below about half of VDD
* does the plate PMOS take more of the drop: its source must sit a threshold above its gate.

* plate F1, also slowed falling, so node 1 refills from VDD through switch 0 slowly
* charge control 7.5/0.3 um: with the 2 pF stage it sets a 6.3 ns rise (5-95 %) at tt
xcc1 s1 ccg VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=2
* plate PMOS 24 um: an eighth of the on-resistance, and four fingers keep s1 and F1 small
xp1 F1 x1 s1 VDD sg13_lv_pmos w=24u l=0.13u ng=4
xn1 F1 x1 d1 VSS sg13_lv_nmos w=3u l=0.13u
* falling charge control, 1.5/0.3 um: F1 falls in about 10 ns, node 1's refill stays under 0.5 mA
xcn1 d1 VDD VSS VSS sg13_lv_nmos w=1.5u l=0.3u

* plate F2
xcc2 s2 ccg VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=2
xp2 F2 x2 s2 VDD sg13_lv_pmos w=24u l=0.13u ng=4
* 1.5 um pull-down: a falling plate only lets its node take charge from the node before
xn2 F2 x2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* plate F3
xcc3 s3 ccg VDD VDD sg13_lv_pmos w=7.5u l=0.3u ng=2
xp3 F3 x3 s3 VDD sg13_lv_pmos w=24u l=0.13u ng=4
xn3 F3 x3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* plate F4, slowed the most: stage 4 drives C into VOUT's 60 pF (C_eff about C), and its transfer
* current sets node 4's peak, VOUT plus the output diode's Vsg
* charge control 5/0.3 um and a 16 um PMOS, two thirds of the others: a 9.3 ns rise at tt, which
* keeps node 4's peak under the 3.3 V node limit (reg's vnode_max)
xcc4 s4 ccg VDD VDD sg13_lv_pmos w=5u l=0.3u ng=2
xp4 F4 x4 s4 VDD sg13_lv_pmos w=16u l=0.13u ng=4
xn4 F4 x4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends nicop_clkbuf
