* nicop_dffr: static flip-flop, rising C, asynchronous reset to Q = 0
.subckt nicop_dffr D C CN R RB Q QN VDD VSS
* Junction areas are left at 0, so the kit's wrappers compute as/ad/ps/pd.
* CN is the complement of C from outside, one inverter later or earlier, so the cell needs no
* clock buffer of its own. R and RB are complements too: the master resets through its NAND and
* the slave through its NOR, so both halves hold Q = 0 whichever phase the clock stops in.
* Every device is 0.5/0.13 um: the loads are a few gates at 20 MHz, and one size keeps the
* hand-drawn row regular.

* master input, open while C is low
xmin_n m CN D VSS sg13_lv_nmos w=0.5u l=0.13u
xmin_p m C D VDD sg13_lv_pmos w=0.5u l=0.13u

* master NAND, mq = not m
xmnand_pa mq m VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmnand_pb mq RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xmnand_na mq m mx VSS sg13_lv_nmos w=0.5u l=0.13u
xmnand_nb mx RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* master hold, closed while C is high
xminv_p mb mq VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xminv_n mb mq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmhold_n m C mb VSS sg13_lv_nmos w=0.5u l=0.13u
xmhold_p m CN mb VDD sg13_lv_pmos w=0.5u l=0.13u

* slave input, open while C is high
xsin_n s C mq VSS sg13_lv_nmos w=0.5u l=0.13u
xsin_p s CN mq VDD sg13_lv_pmos w=0.5u l=0.13u

* slave NOR, Q = not s
xsnor_pa sx R VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsnor_pb Q s sx VDD sg13_lv_pmos w=0.5u l=0.13u
xsnor_na Q s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsnor_nb Q R VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* slave hold, closed while C is low
xsinv_p QN Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsinv_n QN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xshold_n s CN QN VSS sg13_lv_nmos w=0.5u l=0.13u
xshold_p s C QN VDD sg13_lv_pmos w=0.5u l=0.13u
.ends nicop_dffr
