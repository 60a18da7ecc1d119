.subckt qnc_dac vdd vss vbn fire en code7 code6 code5 code4 code3 code2 code1 code0 load out dump

* register loaded on the rising load edge and started at code 128; vbn is not read, and a full
* code of 256 takes twice the pump current for the fire pulse (pump_code uA)
ainputs [load code7 code6 code5 code4 code3 code2 code1 code0]
+ [loading bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alow low low_level
.model low_level d_pulldown
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model flop_set d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=1)
aregister7 bit7 loading low low held7 heldb7 flop_set
aregister6 bit6 loading low low held6 heldb6 flop
aregister5 bit5 loading low low held5 heldb5 flop
aregister4 bit4 loading low low held4 heldb4 flop
aregister3 bit3 loading low low held3 heldb3 flop
aregister2 bit2 loading low low held2 heldb2 flop
aregister1 bit1 loading low low held1 heldb1 flop
aregister0 bit0 loading low low held0 heldb0 flop
aweights [held7 held6 held5 held4 held3 held2 held1 held0]
+ [weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0] unit
.model unit dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
bdac out vss i={pump_code*1u/64}*(128*v(weight7)+64*v(weight6)+32*v(weight5)+16*v(weight4)+8*v(weight3)
+ +4*v(weight2)+2*v(weight1)+v(weight0))*v(fire)/{vdd}*v(en)/{vdd}
.ends qnc_dac
