v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 80 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -400 120 0 0 {name=p_fire lab=fire}
C {ipin.sym} -400 160 0 0 {name=p_en lab=en}
C {ipin.sym} -400 200 0 0 {name=p_code7 lab=code7}
C {ipin.sym} -400 240 0 0 {name=p_code6 lab=code6}
C {ipin.sym} -400 280 0 0 {name=p_code5 lab=code5}
C {ipin.sym} -400 320 0 0 {name=p_code4 lab=code4}
C {ipin.sym} -400 360 0 0 {name=p_code3 lab=code3}
C {ipin.sym} -400 400 0 0 {name=p_code2 lab=code2}
C {ipin.sym} -400 440 0 0 {name=p_code1 lab=code1}
C {ipin.sym} -400 480 0 0 {name=p_code0 lab=code0}
C {ipin.sym} -400 520 0 0 {name=p_load lab=load}
C {iopin.sym} -400 560 0 0 {name=p_out lab=out}
C {iopin.sym} -400 600 0 0 {name=p_dump lab=dump}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 0 0 0 {name=xregister0}
C {lab_pin.sym} 0 60 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -60 -20 0 1 {name=l19 lab=load}
C {lab_pin.sym} -60 0 0 1 {name=l20 lab=code0}
C {lab_pin.sym} 60 -20 0 0 {name=l21 lab=notheld0}
T {bit 0 register, loads on the rising edge of load} 80 -40 0 0 0.2 0.2 {}
C {NOR2xp33_ASAP7_75t_L.sym} 300 0 0 0 {name=xselect0}
C {lab_pin.sym} 300 60 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 300 -60 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 -20 0 1 {name=l26 lab=notheld0}
C {lab_pin.sym} 240 0 0 1 {name=l27 lab=disable}
C {lab_pin.sym} 360 -20 0 0 {name=l28 lab=select0}
T {select is the held bit and en, from QN} 380 -40 0 0 0.2 0.2 {}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 160 0 0 {name=xregister1}
C {lab_pin.sym} 0 220 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 0 100 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} -60 140 0 1 {name=l33 lab=load}
C {lab_pin.sym} -60 160 0 1 {name=l34 lab=code1}
C {lab_pin.sym} 60 140 0 0 {name=l35 lab=notheld1}
C {NOR2xp33_ASAP7_75t_L.sym} 300 160 0 0 {name=xselect1}
C {lab_pin.sym} 300 220 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 300 100 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 240 140 0 1 {name=l39 lab=notheld1}
C {lab_pin.sym} 240 160 0 1 {name=l40 lab=disable}
C {lab_pin.sym} 360 140 0 0 {name=l41 lab=select1}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 320 0 0 {name=xregister2}
C {lab_pin.sym} 0 380 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 0 260 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -60 300 0 1 {name=l45 lab=load}
C {lab_pin.sym} -60 320 0 1 {name=l46 lab=code2}
C {lab_pin.sym} 60 300 0 0 {name=l47 lab=notheld2}
C {NOR2xp33_ASAP7_75t_L.sym} 300 320 0 0 {name=xselect2}
C {lab_pin.sym} 300 380 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 300 260 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 240 300 0 1 {name=l51 lab=notheld2}
C {lab_pin.sym} 240 320 0 1 {name=l52 lab=disable}
C {lab_pin.sym} 360 300 0 0 {name=l53 lab=select2}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 480 0 0 {name=xregister3}
C {lab_pin.sym} 0 540 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 0 420 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -60 460 0 1 {name=l57 lab=load}
C {lab_pin.sym} -60 480 0 1 {name=l58 lab=code3}
C {lab_pin.sym} 60 460 0 0 {name=l59 lab=notheld3}
C {NOR2xp33_ASAP7_75t_L.sym} 300 480 0 0 {name=xselect3}
C {lab_pin.sym} 300 540 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 300 420 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 240 460 0 1 {name=l63 lab=notheld3}
C {lab_pin.sym} 240 480 0 1 {name=l64 lab=disable}
C {lab_pin.sym} 360 460 0 0 {name=l65 lab=select3}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 640 0 0 {name=xregister4}
C {lab_pin.sym} 0 700 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 0 580 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} -60 620 0 1 {name=l69 lab=load}
C {lab_pin.sym} -60 640 0 1 {name=l70 lab=code4}
C {lab_pin.sym} 60 620 0 0 {name=l71 lab=notheld4}
C {NOR2xp33_ASAP7_75t_L.sym} 300 640 0 0 {name=xselect4}
C {lab_pin.sym} 300 700 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 300 580 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 240 620 0 1 {name=l75 lab=notheld4}
C {lab_pin.sym} 240 640 0 1 {name=l76 lab=disable}
C {lab_pin.sym} 360 620 0 0 {name=l77 lab=select4}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 800 0 0 {name=xregister5}
C {lab_pin.sym} 0 860 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 0 740 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} -60 780 0 1 {name=l81 lab=load}
C {lab_pin.sym} -60 800 0 1 {name=l82 lab=code5}
C {lab_pin.sym} 60 780 0 0 {name=l83 lab=notheld5}
C {NOR2xp33_ASAP7_75t_L.sym} 300 800 0 0 {name=xselect5}
C {lab_pin.sym} 300 860 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 300 740 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 240 780 0 1 {name=l87 lab=notheld5}
C {lab_pin.sym} 240 800 0 1 {name=l88 lab=disable}
C {lab_pin.sym} 360 780 0 0 {name=l89 lab=select5}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 960 0 0 {name=xregister6}
C {lab_pin.sym} 0 1020 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 0 900 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} -60 940 0 1 {name=l93 lab=load}
C {lab_pin.sym} -60 960 0 1 {name=l94 lab=code6}
C {lab_pin.sym} 60 940 0 0 {name=l95 lab=notheld6}
C {NOR2xp33_ASAP7_75t_L.sym} 300 960 0 0 {name=xselect6}
C {lab_pin.sym} 300 1020 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 300 900 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 240 940 0 1 {name=l99 lab=notheld6}
C {lab_pin.sym} 240 960 0 1 {name=l100 lab=disable}
C {lab_pin.sym} 360 940 0 0 {name=l101 lab=select6}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 1120 0 0 {name=xregister7}
C {lab_pin.sym} 0 1180 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 0 1060 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} -60 1100 0 1 {name=l105 lab=load}
C {lab_pin.sym} -60 1120 0 1 {name=l106 lab=code7}
C {lab_pin.sym} 60 1100 0 0 {name=l107 lab=notheld7}
C {NOR2xp33_ASAP7_75t_L.sym} 300 1120 0 0 {name=xselect7}
C {lab_pin.sym} 300 1180 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 300 1060 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 240 1100 0 1 {name=l111 lab=notheld7}
C {lab_pin.sym} 240 1120 0 1 {name=l112 lab=disable}
C {lab_pin.sym} 360 1100 0 0 {name=l113 lab=select7}
C {INVx1_ASAP7_75t_L.sym} 300 1280 0 0 {name=xdisable}
C {lab_pin.sym} 300 1340 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 300 1220 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 240 1260 0 1 {name=l117 lab=en}
C {lab_pin.sym} 360 1260 0 0 {name=l118 lab=disable}
C {NAND2xp5_ASAP7_75t_L.sym} 600 0 0 0 {name=xgate}
C {lab_pin.sym} 600 60 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 600 -60 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 540 -20 0 1 {name=l122 lab=fire}
C {lab_pin.sym} 540 0 0 1 {name=l123 lab=en}
C {lab_pin.sym} 660 -20 0 0 {name=l124 lab=idle}
T {fire only while en is high} 680 -40 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} 600 160 0 0 {name=xfireout}
C {lab_pin.sym} 600 220 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 600 100 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 540 140 0 1 {name=l129 lab=idle}
C {lab_pin.sym} 660 140 0 0 {name=l130 lab=steerout}
T {drives the out switch} 680 120 0 0 0.2 0.2 {}
C {INVx2_ASAP7_75t_L.sym} 600 320 0 0 {name=xfiredump}
C {lab_pin.sym} 600 380 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 540 300 0 1 {name=l135 lab=steerout}
C {lab_pin.sym} 660 300 0 0 {name=l136 lab=steerdump}
T {drives the dump switch} 680 280 0 0 0.2 0.2 {}
C {nfet.sym} 1000 0 0 0 {name=Nout model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1020 -30 0 0 {name=l139 lab=out}
C {lab_pin.sym} 980 0 0 1 {name=l140 lab=steerout}
C {lab_pin.sym} 1020 30 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l142 lab=vss}
T {up to 4 Icp at the density of the DN switch, so the sources keep their drain voltage} 1060 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1000 140 0 0 {name=Ndump model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1020 110 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 980 140 0 1 {name=l146 lab=steerdump}
C {lab_pin.sym} 1020 170 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 1020 140 0 0 {name=l148 lab=vss}
T {same as the out switch} 1060 130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=Nselect0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l152 lab=select0}
C {lab_pin.sym} 1620 30 0 0 {name=l153 lab=source0}
C {lab_pin.sym} 1620 0 0 0 {name=l154 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2200 0 0 0 {name=Nsource0 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2220 -30 0 0 {name=l157 lab=source0}
C {lab_pin.sym} 2180 0 0 1 {name=l158 lab=vbn}
C {lab_pin.sym} 2220 30 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l160 lab=vss}
T {1 unit of Icp/64, 2 fins per unit against 128 in the master} 2260 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 140 0 0 {name=Nselect1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 110 0 0 {name=l163 lab=tail}
C {lab_pin.sym} 1580 140 0 1 {name=l164 lab=select1}
C {lab_pin.sym} 1620 170 0 0 {name=l165 lab=source1}
C {lab_pin.sym} 1620 140 0 0 {name=l166 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 130 0 0 0.2 0.2 {}
C {nfet.sym} 2200 140 0 0 {name=Nsource1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2220 110 0 0 {name=l169 lab=source1}
C {lab_pin.sym} 2180 140 0 1 {name=l170 lab=vbn}
C {lab_pin.sym} 2220 170 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2220 140 0 0 {name=l172 lab=vss}
T {2 units of Icp/64, 2 fins per unit against 128 in the master} 2260 130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 280 0 0 {name=Nselect2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 250 0 0 {name=l175 lab=tail}
C {lab_pin.sym} 1580 280 0 1 {name=l176 lab=select2}
C {lab_pin.sym} 1620 310 0 0 {name=l177 lab=source2}
C {lab_pin.sym} 1620 280 0 0 {name=l178 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 270 0 0 0.2 0.2 {}
C {nfet.sym} 2200 280 0 0 {name=Nsource2 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2220 250 0 0 {name=l181 lab=source2}
C {lab_pin.sym} 2180 280 0 1 {name=l182 lab=vbn}
C {lab_pin.sym} 2220 310 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2220 280 0 0 {name=l184 lab=vss}
T {4 units of Icp/64, 2 fins per unit against 128 in the master} 2260 270 0 0 0.2 0.2 {}
C {nfet.sym} 1600 420 0 0 {name=Nselect3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 390 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 1580 420 0 1 {name=l188 lab=select3}
C {lab_pin.sym} 1620 450 0 0 {name=l189 lab=source3}
C {lab_pin.sym} 1620 420 0 0 {name=l190 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 410 0 0 0.2 0.2 {}
C {nfet.sym} 2200 420 0 0 {name=Nsource3 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2220 390 0 0 {name=l193 lab=source3}
C {lab_pin.sym} 2180 420 0 1 {name=l194 lab=vbn}
C {lab_pin.sym} 2220 450 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2220 420 0 0 {name=l196 lab=vss}
T {8 units of Icp/64, 2 fins per unit against 128 in the master} 2260 410 0 0 0.2 0.2 {}
C {nfet.sym} 1600 560 0 0 {name=Nselect4 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1620 530 0 0 {name=l199 lab=tail}
C {lab_pin.sym} 1580 560 0 1 {name=l200 lab=select4}
C {lab_pin.sym} 1620 590 0 0 {name=l201 lab=source4}
C {lab_pin.sym} 1620 560 0 0 {name=l202 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 550 0 0 0.2 0.2 {}
C {nfet.sym} 2200 560 0 0 {name=Nsource4 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 2220 530 0 0 {name=l205 lab=source4}
C {lab_pin.sym} 2180 560 0 1 {name=l206 lab=vbn}
C {lab_pin.sym} 2220 590 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2220 560 0 0 {name=l208 lab=vss}
T {16 units of Icp/64, 2 fins per unit against 128 in the master} 2260 550 0 0 0.2 0.2 {}
C {nfet.sym} 1600 700 0 0 {name=Nselect5 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1620 670 0 0 {name=l211 lab=tail}
C {lab_pin.sym} 1580 700 0 1 {name=l212 lab=select5}
C {lab_pin.sym} 1620 730 0 0 {name=l213 lab=source5}
C {lab_pin.sym} 1620 700 0 0 {name=l214 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 690 0 0 0.2 0.2 {}
C {nfet.sym} 2200 700 0 0 {name=Nsource5 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2220 670 0 0 {name=l217 lab=source5}
C {lab_pin.sym} 2180 700 0 1 {name=l218 lab=vbn}
C {lab_pin.sym} 2220 730 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l220 lab=vss}
T {32 units of Icp/64, 2 fins per unit against 128 in the master} 2260 690 0 0 0.2 0.2 {}
C {nfet.sym} 1600 840 0 0 {name=Nselect6 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1620 810 0 0 {name=l223 lab=tail}
C {lab_pin.sym} 1580 840 0 1 {name=l224 lab=select6}
C {lab_pin.sym} 1620 870 0 0 {name=l225 lab=source6}
C {lab_pin.sym} 1620 840 0 0 {name=l226 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 830 0 0 0.2 0.2 {}
C {nfet.sym} 2200 840 0 0 {name=Nsource6 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 2220 810 0 0 {name=l229 lab=source6}
C {lab_pin.sym} 2180 840 0 1 {name=l230 lab=vbn}
C {lab_pin.sym} 2220 870 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2220 840 0 0 {name=l232 lab=vss}
T {64 units of Icp/64, 2 fins per unit against 128 in the master} 2260 830 0 0 0.2 0.2 {}
C {nfet.sym} 1600 980 0 0 {name=Nselect7 model=nmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1620 950 0 0 {name=l235 lab=tail}
C {lab_pin.sym} 1580 980 0 1 {name=l236 lab=select7}
C {lab_pin.sym} 1620 1010 0 0 {name=l237 lab=source7}
C {lab_pin.sym} 1620 980 0 0 {name=l238 lab=vss}
T {code switch, one fin per source fin for a drop of a few mV} 1660 970 0 0 0.2 0.2 {}
C {nfet.sym} 2200 980 0 0 {name=Nsource7 model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 2220 950 0 0 {name=l241 lab=source7}
C {lab_pin.sym} 2180 980 0 1 {name=l242 lab=vbn}
C {lab_pin.sym} 2220 1010 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2220 980 0 0 {name=l244 lab=vss}
T {128 units of Icp/64, 2 fins per unit against 128 in the master} 2260 970 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=Nfeedsense model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2820 -30 0 0 {name=l247 lab=feedmirror}
C {lab_pin.sym} 2780 0 0 1 {name=l248 lab=vbn}
C {lab_pin.sym} 2820 30 0 0 {name=l249 lab=feedenable}
C {lab_pin.sym} 2820 0 0 0 {name=l250 lab=vss}
T {Icp/32 from the master} 2860 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2800 140 0 0 {name=Nfeedenable model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2820 110 0 0 {name=l253 lab=feedenable}
C {lab_pin.sym} 2780 140 0 1 {name=l254 lab=en}
C {lab_pin.sym} 2820 170 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2820 140 0 0 {name=l256 lab=vss}
T {en low stops the feed} 2860 130 0 0 0.2 0.2 {}
C {pfet.sym} 2800 280 0 0 {name=Nfeeddiode model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2820 250 0 0 {name=l259 lab=feedmirror}
C {lab_pin.sym} 2780 280 0 1 {name=l260 lab=feedmirror}
C {lab_pin.sym} 2820 310 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2820 280 0 0 {name=l262 lab=vdd}
C {pfet.sym} 2800 420 0 0 {name=Nfeed model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 2820 390 0 0 {name=l264 lab=dump}
C {lab_pin.sym} 2780 420 0 1 {name=l265 lab=feedmirror}
C {lab_pin.sym} 2820 450 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2820 420 0 0 {name=l267 lab=vdd}
T {feeds 2 Icp, the idle current at code 128, so the dump buffer only takes the difference} 2860 410 0 0 0.2 0.2 {}
C {code_shown.sym} -400 740 0 0 {name=wire_loads only_toplevel=false value="cw_disable disable vss \{cwire\}
cw_feedenable feedenable vss \{cwire\}
cw_feedmirror feedmirror vss \{cwire\}
cw_idle idle vss \{cwire\}
cw_notheld0 notheld0 vss \{cwire\}
cw_notheld1 notheld1 vss \{cwire\}
cw_notheld2 notheld2 vss \{cwire\}
cw_notheld3 notheld3 vss \{cwire\}
cw_notheld4 notheld4 vss \{cwire\}
cw_notheld5 notheld5 vss \{cwire\}
cw_notheld6 notheld6 vss \{cwire\}
cw_notheld7 notheld7 vss \{cwire\}
cw_select0 select0 vss \{cwire\}
cw_select1 select1 vss \{cwire\}
cw_select2 select2 vss \{cwire\}
cw_select3 select3 vss \{cwire\}
cw_select4 select4 vss \{cwire\}
cw_select5 select5 vss \{cwire\}
cw_select6 select6 vss \{cwire\}
cw_select7 select7 vss \{cwire\}
cw_source0 source0 vss \{cwire\}
cw_source1 source1 vss \{cwire\}
cw_source2 source2 vss \{cwire\}
cw_source3 source3 vss \{cwire\}
cw_source4 source4 vss \{cwire\}
cw_source5 source5 vss \{cwire\}
cw_source6 source6 vss \{cwire\}
cw_source7 source7 vss \{cwire\}
cw_steerdump steerdump vss \{cwire\}
cw_steerout steerout vss \{cwire\}
cw_tail tail vss \{cwire\}"}
