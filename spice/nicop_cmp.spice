* nicop_cmp: continuous-time comparator, folded input stage, hysteresis below INN
.subckt nicop_cmp INP INN EN OUT VDD VSS
* junction areas are left to the kit's MOS wrappers (as/ad/ps/pd computed when 0)

* enable
xenable enb EN VDD VSS sg13g2_inv_1

* reference current, about 1.2 uA at tt
* ten rppd units of 125 um (about 0.64 MOhm in all at tt), for a compact layout
* pc, two units down, biases the cascodes: it leaves the input pair 0.10 V of Vds at ff, 1.08 V
* and 105 C, and the PMOS sources 0.16 V at ss_cold (comparator bias note)
xMref pb pb VDD VDD sg13_lv_pmos w=2.4u l=4u
xRref1 pb ref1 VSS rppd w=0.5u l=125u
xRref2 ref1 pc VSS rppd w=0.5u l=125u
xRref3 pc ref3 VSS rppd w=0.5u l=125u
xRref4 ref3 ref4 VSS rppd w=0.5u l=125u
xRref5 ref4 ref5 VSS rppd w=0.5u l=125u
xRref6 ref5 ref6 VSS rppd w=0.5u l=125u
xRref7 ref6 ref7 VSS rppd w=0.5u l=125u
xRref8 ref7 ref8 VSS rppd w=0.5u l=125u
xRref9 ref8 ref9 VSS rppd w=0.5u l=125u
xRref10 ref9 ren VSS rppd w=0.5u l=125u
xMen ren EN VSS VSS sg13_lv_nmos w=1u l=0.5u
xMpboff pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* tail bias
xMnbsrc nb pb VDD VDD sg13_lv_pmos w=2.4u l=4u
xMnb nb nb VSS VSS sg13_lv_nmos w=2u l=2u
xMnboff nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input pair, weak inversion
* tail about 7.4 uA at tt (six times the reference): the pair and the folded stage share it
xMtail tail nb VSS VSS sg13_lv_nmos w=12u l=2u ng=6
* 40 um x 1 um each: sigma of the offset 1.0 mV over 30 samples at tt, against 3 mV
xMinp d1 INP tail VSS sg13_lv_nmos w=40u l=1u
xMinn d2 INN tail VSS sg13_lv_nmos w=40u l=1u
* takes the tail only when both inputs sit near VSS, so OUT = 1 with VREF lost
xMidle d1 nb tail VSS sg13_lv_nmos w=2u l=2u

* folded stage
* long PMOS sources (4 um) for matching; the fold leaves the pair 0.37 V of Vds at ss_cold and 0.20 V at ss_hot (R10)
xMsrc1 d1 pb VDD VDD sg13_lv_pmos w=12u l=4u ng=5
xMsrc2 d2 pb VDD VDD sg13_lv_pmos w=12u l=4u ng=5
xMcas1 n1 pc d1 VDD sg13_lv_pmos w=4u l=1u
xMcas2 x pc d2 VDD sg13_lv_pmos w=4u l=1u
xMmir1 n1 n1 VSS VSS sg13_lv_nmos w=0.5u l=4u
xMmir2 x n1 VSS VSS sg13_lv_nmos w=0.5u l=4u

* hysteresis
* a small extra current into d1 while OUT is high moves the trip about 9 mV below VREF
xMhys hs nb VSS VSS sg13_lv_nmos w=2u l=2.7u
xMhysswitch d1 OUT hs VSS sg13_lv_nmos w=0.5u l=0.13u

* second stage
xMgain y x VSS VSS sg13_lv_nmos w=0.3u l=1.5u
xMload y pb VDD VDD sg13_lv_pmos w=2.4u l=4u
xMyoff y enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xout OUT y enb VDD VSS sg13g2_nor2_1

* INN pull-down
* three 30 um long devices from the bias: about 9 nA from VREF, so an open VREF falls to 0 and the
* pump stops, but only after the pair's gate charge at EN has drained from an unloaded pin (R10)
xMpull1 INN nb pull1 VSS sg13_lv_nmos w=0.3u l=30u
xMpull2 pull1 nb pull2 VSS sg13_lv_nmos w=0.3u l=30u
xMpull3 pull2 nb VSS VSS sg13_lv_nmos w=0.3u l=30u
.ends
