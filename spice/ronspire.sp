.include pll_core.sp
.include spine.sp

.subckt ronspire vdd vss en pfd_en dac_en cal_force force_up force_dn ref
+ level5 level4 level3 level2 level1 level0
+ band5 band4 band3 band2 band1 band0
+ icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ mod4 mod3 mod2 mod1 mod0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ div vctrl track_hold track_high track_low
+ lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb
xcore vdd vss en pfd_en dac_en cal_force force_up force_dn ref
+ level5 level4 level3 level2 level1 level0
+ band5 band4 band3 band2 band1 band0
+ icp7 icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ mod4 mod3 mod2 mod1 mod0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ div vctrl i q ib qb track_hold track_high track_low pll_core
xspine vdd vss i ib q qb
+ lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb spine
.ends ronspire
