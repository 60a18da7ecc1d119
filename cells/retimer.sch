v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 120 0 0 {name=p4 lab=div}
C {ipin.sym} -300 160 0 0 {name=p5 lab=en}
C {opin.sym} -300 200 0 0 {name=p6 lab=fire}
C {opin.sym} -300 240 0 0 {name=p7 lab=sample}
T {capture: div sampled half a period after its edge, captured_n = not div} -20 -80 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=Ncapture1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=capture_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=div}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {input pull-up, one fin: div settles half a period ahead} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 220 0 0 0 {name=Ncapture2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=capture_first}
C {lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=ck}
C {lab_pin.sym} 240 30 0 1 {name=l7 sig_type=std_logic lab=capture_stack}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clocked pull-up next to the node, shields it while ck is high} 200 45 0 0 0.15 0.15 {}
C {nfet.sym} 440 0 0 0 {name=Ncapture3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=capture_first}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=div}
C {lab_pin.sym} 460 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pull-down, one fin as the pull-up} 420 45 0 0 0.15 0.15 {}
C {pfet.sym} 660 0 0 0 {name=Ncapture4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=capture_second}
C {lab_pin.sym} 640 0 0 0 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 680 30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {precharge, one fin for a half period} 640 45 0 0 0.15 0.15 {}
C {nfet.sym} 880 0 0 0 {name=Ncapture5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=capture_second}
C {lab_pin.sym} 860 0 0 0 {name=l18 sig_type=std_logic lab=capture_first}
C {lab_pin.sym} 900 30 0 1 {name=l19 sig_type=std_logic lab=capture_second_foot}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {evaluate, two fins so it falls before the output dips far} 860 45 0 0 0.15 0.15 {}
C {nfet.sym} 1100 0 0 0 {name=Ncapture6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=capture_second_foot}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1080 45 0 0 0.15 0.15 {}
C {pfet.sym} 1320 0 0 0 {name=Ncapture7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 1300 0 0 0 {name=l26 sig_type=std_logic lab=capture_second}
C {lab_pin.sym} 1340 30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {output pull-up, two fins into four gates} 1300 45 0 0 0.15 0.15 {}
C {nfet.sym} 1540 0 0 0 {name=Ncapture8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 1520 0 0 0 {name=l30 sig_type=std_logic lab=capture_second}
C {lab_pin.sym} 1560 30 0 1 {name=l31 sig_type=std_logic lab=capture_third_foot}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {output pull-down, one fin keeps the dip small while the second node falls} 1520 45 0 0 0.15 0.15 {}
C {nfet.sym} 1760 0 0 0 {name=Ncapture9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=capture_third_foot}
C {lab_pin.sym} 1740 0 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 1740 45 0 0 0.15 0.15 {}
T {previous: captured_n one period later, previous = div of the last period} -20 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nprevious1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l37 sig_type=std_logic lab=previous_stack}
C {lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 20 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {input pull-up, one fin: a period of setup} -20 245 0 0 0.15 0.15 {}
C {pfet.sym} 220 200 0 0 {name=Nprevious2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 170 0 1 {name=l41 sig_type=std_logic lab=previous_first}
C {lab_pin.sym} 200 200 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 240 230 0 1 {name=l43 sig_type=std_logic lab=previous_stack}
C {lab_pin.sym} 240 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {clocked pull-up next to the node, shields it while ck is high} 200 245 0 0 0.15 0.15 {}
C {nfet.sym} 440 200 0 0 {name=Nprevious3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 170 0 1 {name=l45 sig_type=std_logic lab=previous_first}
C {lab_pin.sym} 420 200 0 0 {name=l46 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 460 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {input pull-down, one fin as the pull-up} 420 245 0 0 0.15 0.15 {}
C {pfet.sym} 660 200 0 0 {name=Nprevious4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 170 0 1 {name=l49 sig_type=std_logic lab=previous_second}
C {lab_pin.sym} 640 200 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 680 230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {precharge, one fin for a half period} 640 245 0 0 0.15 0.15 {}
C {nfet.sym} 880 200 0 0 {name=Nprevious5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 170 0 1 {name=l53 sig_type=std_logic lab=previous_second}
C {lab_pin.sym} 860 200 0 0 {name=l54 sig_type=std_logic lab=previous_first}
C {lab_pin.sym} 900 230 0 1 {name=l55 sig_type=std_logic lab=previous_second_foot}
C {lab_pin.sym} 900 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {evaluate, two fins so it falls before the output dips far} 860 245 0 0 0.15 0.15 {}
C {nfet.sym} 1100 200 0 0 {name=Nprevious6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 170 0 1 {name=l57 sig_type=std_logic lab=previous_second_foot}
C {lab_pin.sym} 1080 200 0 0 {name=l58 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1080 245 0 0 0.15 0.15 {}
C {pfet.sym} 1320 200 0 0 {name=Nprevious7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 170 0 1 {name=l61 sig_type=std_logic lab=previous}
C {lab_pin.sym} 1300 200 0 0 {name=l62 sig_type=std_logic lab=previous_second}
C {lab_pin.sym} 1340 230 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {output pull-up, two fins into the edge detect} 1300 245 0 0 0.15 0.15 {}
C {nfet.sym} 1540 200 0 0 {name=Nprevious8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 170 0 1 {name=l65 sig_type=std_logic lab=previous}
C {lab_pin.sym} 1520 200 0 0 {name=l66 sig_type=std_logic lab=previous_second}
C {lab_pin.sym} 1560 230 0 1 {name=l67 sig_type=std_logic lab=previous_third_foot}
C {lab_pin.sym} 1560 200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {output pull-down, one fin keeps the dip small while the second node falls} 1520 245 0 0 0.15 0.15 {}
C {nfet.sym} 1760 200 0 0 {name=Nprevious9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 170 0 1 {name=l69 sig_type=std_logic lab=previous_third_foot}
C {lab_pin.sym} 1740 200 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 1740 245 0 0 0.15 0.15 {}
T {fire flop: stage one is the rising-edge detect, firing = div new in the last period; both fire edges come from this flop} -20 320 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=Nfire1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l73 sig_type=std_logic lab=fire_stack_upper}
C {lab_pin.sym} -20 400 0 0 {name=l74 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 20 430 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {edge detect pull-up, two fins for the three-high stack} -20 445 0 0 0.15 0.15 {}
C {pfet.sym} 220 400 0 0 {name=Nfire2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 370 0 1 {name=l77 sig_type=std_logic lab=fire_stack_lower}
C {lab_pin.sym} 200 400 0 0 {name=l78 sig_type=std_logic lab=previous}
C {lab_pin.sym} 240 430 0 1 {name=l79 sig_type=std_logic lab=fire_stack_upper}
C {lab_pin.sym} 240 400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {edge detect pull-up, two fins for the three-high stack} 200 445 0 0 0.15 0.15 {}
C {pfet.sym} 440 400 0 0 {name=Nfire3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 370 0 1 {name=l81 sig_type=std_logic lab=fire_first}
C {lab_pin.sym} 420 400 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 430 0 1 {name=l83 sig_type=std_logic lab=fire_stack_lower}
C {lab_pin.sym} 460 400 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {clocked pull-up next to the node, shields it while ck is high} 420 445 0 0 0.15 0.15 {}
C {nfet.sym} 660 400 0 0 {name=Nfire4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 370 0 1 {name=l85 sig_type=std_logic lab=fire_first}
C {lab_pin.sym} 640 400 0 0 {name=l86 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 680 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {edge detect pull-down, one fin alone} 640 445 0 0 0.15 0.15 {}
C {nfet.sym} 880 400 0 0 {name=Nfire5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 370 0 1 {name=l89 sig_type=std_logic lab=fire_first}
C {lab_pin.sym} 860 400 0 0 {name=l90 sig_type=std_logic lab=previous}
C {lab_pin.sym} 900 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {edge detect pull-down, one fin alone} 860 445 0 0 0.15 0.15 {}
C {pfet.sym} 1100 400 0 0 {name=Nfire6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 370 0 1 {name=l93 sig_type=std_logic lab=fire_second}
C {lab_pin.sym} 1080 400 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 430 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {precharge, one fin for a half period} 1080 445 0 0 0.15 0.15 {}
C {nfet.sym} 1320 400 0 0 {name=Nfire7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 370 0 1 {name=l97 sig_type=std_logic lab=fire_second}
C {lab_pin.sym} 1300 400 0 0 {name=l98 sig_type=std_logic lab=fire_first}
C {lab_pin.sym} 1340 430 0 1 {name=l99 sig_type=std_logic lab=fire_second_foot}
C {lab_pin.sym} 1340 400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {evaluate, two fins so it falls before previous rises} 1300 445 0 0 0.15 0.15 {}
C {nfet.sym} 1540 400 0 0 {name=Nfire8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 370 0 1 {name=l101 sig_type=std_logic lab=fire_second_foot}
C {lab_pin.sym} 1520 400 0 0 {name=l102 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1560 430 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1520 445 0 0 0.15 0.15 {}
C {pfet.sym} 1760 400 0 0 {name=Nfire9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 370 0 1 {name=l105 sig_type=std_logic lab=firing}
C {lab_pin.sym} 1740 400 0 0 {name=l106 sig_type=std_logic lab=fire_second}
C {lab_pin.sym} 1780 430 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {output pull-up, two fins: this rise starts fire one stage later than its fall ends it} 1740 445 0 0 0.15 0.15 {}
C {nfet.sym} 1980 400 0 0 {name=Nfire10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2000 370 0 1 {name=l109 sig_type=std_logic lab=firing}
C {lab_pin.sym} 1960 400 0 0 {name=l110 sig_type=std_logic lab=fire_second}
C {lab_pin.sym} 2000 430 0 1 {name=l111 sig_type=std_logic lab=fire_third_foot}
C {lab_pin.sym} 2000 400 0 1 {name=l112 sig_type=std_logic lab=vss}
T {output pull-down, one fin: the slow fall offsets the extra stage of the rise} 1960 445 0 0 0.15 0.15 {}
C {nfet.sym} 2200 400 0 0 {name=Nfire11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2220 370 0 1 {name=l113 sig_type=std_logic lab=fire_third_foot}
C {lab_pin.sym} 2180 400 0 0 {name=l114 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2220 430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 2180 445 0 0 0.15 0.15 {}
T {wait: firing one period later, waited_n = not firing} -20 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nwait1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l117 sig_type=std_logic lab=wait_stack}
C {lab_pin.sym} -20 600 0 0 {name=l118 sig_type=std_logic lab=firing}
C {lab_pin.sym} 20 630 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {input pull-up, one fin: a period of setup} -20 645 0 0 0.15 0.15 {}
C {pfet.sym} 220 600 0 0 {name=Nwait2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 570 0 1 {name=l121 sig_type=std_logic lab=wait_first}
C {lab_pin.sym} 200 600 0 0 {name=l122 sig_type=std_logic lab=ck}
C {lab_pin.sym} 240 630 0 1 {name=l123 sig_type=std_logic lab=wait_stack}
C {lab_pin.sym} 240 600 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {clocked pull-up next to the node, shields it while ck is high} 200 645 0 0 0.15 0.15 {}
C {nfet.sym} 440 600 0 0 {name=Nwait3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 570 0 1 {name=l125 sig_type=std_logic lab=wait_first}
C {lab_pin.sym} 420 600 0 0 {name=l126 sig_type=std_logic lab=firing}
C {lab_pin.sym} 460 630 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l128 sig_type=std_logic lab=vss}
T {input pull-down, one fin as the pull-up} 420 645 0 0 0.15 0.15 {}
C {pfet.sym} 660 600 0 0 {name=Nwait4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 570 0 1 {name=l129 sig_type=std_logic lab=wait_second}
C {lab_pin.sym} 640 600 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 680 630 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 600 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {precharge, one fin for a half period} 640 645 0 0 0.15 0.15 {}
C {nfet.sym} 880 600 0 0 {name=Nwait5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 570 0 1 {name=l133 sig_type=std_logic lab=wait_second}
C {lab_pin.sym} 860 600 0 0 {name=l134 sig_type=std_logic lab=wait_first}
C {lab_pin.sym} 900 630 0 1 {name=l135 sig_type=std_logic lab=wait_second_foot}
C {lab_pin.sym} 900 600 0 1 {name=l136 sig_type=std_logic lab=vss}
T {evaluate, two fins so it falls before the output dips far} 860 645 0 0 0.15 0.15 {}
C {nfet.sym} 1100 600 0 0 {name=Nwait6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 570 0 1 {name=l137 sig_type=std_logic lab=wait_second_foot}
C {lab_pin.sym} 1080 600 0 0 {name=l138 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 630 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l140 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1080 645 0 0 0.15 0.15 {}
C {pfet.sym} 1320 600 0 0 {name=Nwait7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 570 0 1 {name=l141 sig_type=std_logic lab=waited_n}
C {lab_pin.sym} 1300 600 0 0 {name=l142 sig_type=std_logic lab=wait_second}
C {lab_pin.sym} 1340 630 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 600 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {output pull-up, two fins as in the other flops} 1300 645 0 0 0.15 0.15 {}
C {nfet.sym} 1540 600 0 0 {name=Nwait8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 570 0 1 {name=l145 sig_type=std_logic lab=waited_n}
C {lab_pin.sym} 1520 600 0 0 {name=l146 sig_type=std_logic lab=wait_second}
C {lab_pin.sym} 1560 630 0 1 {name=l147 sig_type=std_logic lab=wait_third_foot}
C {lab_pin.sym} 1560 600 0 1 {name=l148 sig_type=std_logic lab=vss}
T {output pull-down, one fin keeps the dip small while the second node falls} 1520 645 0 0 0.15 0.15 {}
C {nfet.sym} 1760 600 0 0 {name=Nwait9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 570 0 1 {name=l149 sig_type=std_logic lab=wait_third_foot}
C {lab_pin.sym} 1740 600 0 0 {name=l150 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 630 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 600 0 1 {name=l152 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 1740 645 0 0 0.15 0.15 {}
T {sample flop: sampling = firing two periods later; both sample edges come from this flop} -20 720 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=Nsample1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l153 sig_type=std_logic lab=sample_stack}
C {lab_pin.sym} -20 800 0 0 {name=l154 sig_type=std_logic lab=waited_n}
C {lab_pin.sym} 20 830 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {input pull-up, one fin: a period of setup} -20 845 0 0 0.15 0.15 {}
C {pfet.sym} 220 800 0 0 {name=Nsample2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 770 0 1 {name=l157 sig_type=std_logic lab=sample_first}
C {lab_pin.sym} 200 800 0 0 {name=l158 sig_type=std_logic lab=ck}
C {lab_pin.sym} 240 830 0 1 {name=l159 sig_type=std_logic lab=sample_stack}
C {lab_pin.sym} 240 800 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {clocked pull-up next to the node, shields it while ck is high} 200 845 0 0 0.15 0.15 {}
C {nfet.sym} 440 800 0 0 {name=Nsample3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 770 0 1 {name=l161 sig_type=std_logic lab=sample_first}
C {lab_pin.sym} 420 800 0 0 {name=l162 sig_type=std_logic lab=waited_n}
C {lab_pin.sym} 460 830 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 800 0 1 {name=l164 sig_type=std_logic lab=vss}
T {input pull-down, one fin as the pull-up} 420 845 0 0 0.15 0.15 {}
C {pfet.sym} 660 800 0 0 {name=Nsample4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 770 0 1 {name=l165 sig_type=std_logic lab=sample_second}
C {lab_pin.sym} 640 800 0 0 {name=l166 sig_type=std_logic lab=ck}
C {lab_pin.sym} 680 830 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 800 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {precharge, one fin for a half period} 640 845 0 0 0.15 0.15 {}
C {nfet.sym} 880 800 0 0 {name=Nsample5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 770 0 1 {name=l169 sig_type=std_logic lab=sample_second}
C {lab_pin.sym} 860 800 0 0 {name=l170 sig_type=std_logic lab=sample_first}
C {lab_pin.sym} 900 830 0 1 {name=l171 sig_type=std_logic lab=sample_second_foot}
C {lab_pin.sym} 900 800 0 1 {name=l172 sig_type=std_logic lab=vss}
T {evaluate, two fins as in the fire flop} 860 845 0 0 0.15 0.15 {}
C {nfet.sym} 1100 800 0 0 {name=Nsample6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 770 0 1 {name=l173 sig_type=std_logic lab=sample_second_foot}
C {lab_pin.sym} 1080 800 0 0 {name=l174 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 830 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l176 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1080 845 0 0 0.15 0.15 {}
C {pfet.sym} 1320 800 0 0 {name=Nsample7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 770 0 1 {name=l177 sig_type=std_logic lab=sampling}
C {lab_pin.sym} 1300 800 0 0 {name=l178 sig_type=std_logic lab=sample_second}
C {lab_pin.sym} 1340 830 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 800 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {output pull-up, two fins as in the fire flop} 1300 845 0 0 0.15 0.15 {}
C {nfet.sym} 1540 800 0 0 {name=Nsample8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 770 0 1 {name=l181 sig_type=std_logic lab=sampling}
C {lab_pin.sym} 1520 800 0 0 {name=l182 sig_type=std_logic lab=sample_second}
C {lab_pin.sym} 1560 830 0 1 {name=l183 sig_type=std_logic lab=sample_third_foot}
C {lab_pin.sym} 1560 800 0 1 {name=l184 sig_type=std_logic lab=vss}
T {output pull-down, one fin: the slow fall offsets the extra stage of the rise} 1520 845 0 0 0.15 0.15 {}
C {nfet.sym} 1760 800 0 0 {name=Nsample9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1780 770 0 1 {name=l185 sig_type=std_logic lab=sample_third_foot}
C {lab_pin.sym} 1740 800 0 0 {name=l186 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1780 830 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 800 0 1 {name=l188 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 1740 845 0 0 0.15 0.15 {}
T {output gates: fire = firing and en, sample = sampling and en; en low holds both low at once} -20 920 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nfire12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=l189 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} -20 1000 0 0 {name=l190 sig_type=std_logic lab=firing}
C {lab_pin.sym} 20 1030 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {one fin: a slow rise here sets fire to one period within a picosecond} -20 1045 0 0 0.15 0.15 {}
C {pfet.sym} 220 1000 0 0 {name=Nfire13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 970 0 1 {name=l193 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 200 1000 0 0 {name=l194 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 1030 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1000 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {en low holds fire_n high, one fin for a static input} 200 1045 0 0 0.15 0.15 {}
C {nfet.sym} 440 1000 0 0 {name=Nfire14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 970 0 1 {name=l197 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 420 1000 0 0 {name=l198 sig_type=std_logic lab=firing}
C {lab_pin.sym} 460 1030 0 1 {name=l199 sig_type=std_logic lab=fire_foot}
C {lab_pin.sym} 460 1000 0 1 {name=l200 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 420 1045 0 0 0.15 0.15 {}
C {nfet.sym} 660 1000 0 0 {name=Nfire15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 970 0 1 {name=l201 sig_type=std_logic lab=fire_foot}
C {lab_pin.sym} 640 1000 0 0 {name=l202 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1030 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1000 0 1 {name=l204 sig_type=std_logic lab=vss}
T {en at the foot, as it is static} 640 1045 0 0 0.15 0.15 {}
C {pfet.sym} 880 1000 0 0 {name=Nfire16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 970 0 1 {name=l205 sig_type=std_logic lab=fire}
C {lab_pin.sym} 860 1000 0 0 {name=l206 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 900 1030 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1000 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {drives the DAC's fire gate, two fins} 860 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1000 0 0 {name=Nfire17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 970 0 1 {name=l209 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1080 1000 0 0 {name=l210 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1120 1030 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1000 0 1 {name=l212 sig_type=std_logic lab=vss}
T {matches the pull-up} 1080 1045 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Nsample10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l213 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} -20 1200 0 0 {name=l214 sig_type=std_logic lab=sampling}
C {lab_pin.sym} 20 1230 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {two fins into the large inverter, with it sets sample to one period} -20 1245 0 0 0.15 0.15 {}
C {pfet.sym} 220 1200 0 0 {name=Nsample11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 1170 0 1 {name=l217 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 200 1200 0 0 {name=l218 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 1230 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {en low holds sample_n high, one fin for a static input} 200 1245 0 0 0.15 0.15 {}
C {nfet.sym} 440 1200 0 0 {name=Nsample12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1170 0 1 {name=l221 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 420 1200 0 0 {name=l222 sig_type=std_logic lab=sampling}
C {lab_pin.sym} 460 1230 0 1 {name=l223 sig_type=std_logic lab=sample_foot}
C {lab_pin.sym} 460 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 420 1245 0 0 0.15 0.15 {}
C {nfet.sym} 660 1200 0 0 {name=Nsample13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1170 0 1 {name=l225 sig_type=std_logic lab=sample_foot}
C {lab_pin.sym} 640 1200 0 0 {name=l226 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1230 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1200 0 1 {name=l228 sig_type=std_logic lab=vss}
T {en at the foot, as it is static} 640 1245 0 0 0.15 0.15 {}
C {pfet.sym} 880 1200 0 0 {name=Nsample14 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 900 1170 0 1 {name=l229 sig_type=std_logic lab=sample}
C {lab_pin.sym} 860 1200 0 0 {name=l230 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 900 1230 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {five fins: eight register clock pins and the switch driver, rise faster than the fall} 860 1245 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1200 0 0 {name=Nsample15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1120 1170 0 1 {name=l233 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1080 1200 0 0 {name=l234 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1120 1230 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1200 0 1 {name=l236 sig_type=std_logic lab=vss}
T {three fins: the slower fall offsets the extra stage of the rise, so sample is one period} 1080 1245 0 0 0.15 0.15 {}
C {code_shown.sym} -300 1400 0 0 {name=wire_load only_toplevel=false value="cw_capture_stack capture_stack vss \{cwire\}
cw_capture_first capture_first vss \{cwire\}
cw_capture_second capture_second vss \{cwire\}
cw_capture_second_foot capture_second_foot vss \{cwire\}
cw_capture_third_foot capture_third_foot vss \{cwire\}
cw_captured_n captured_n vss \{cwire\}
cw_previous_stack previous_stack vss \{cwire\}
cw_previous_first previous_first vss \{cwire\}
cw_previous_second previous_second vss \{cwire\}
cw_previous_second_foot previous_second_foot vss \{cwire\}
cw_previous_third_foot previous_third_foot vss \{cwire\}
cw_previous previous vss \{cwire\}
cw_fire_stack_upper fire_stack_upper vss \{cwire\}
cw_fire_stack_lower fire_stack_lower vss \{cwire\}
cw_fire_first fire_first vss \{cwire\}
cw_fire_second fire_second vss \{cwire\}
cw_fire_second_foot fire_second_foot vss \{cwire\}
cw_fire_third_foot fire_third_foot vss \{cwire\}
cw_firing firing vss \{cwire\}
cw_wait_stack wait_stack vss \{cwire\}
cw_wait_first wait_first vss \{cwire\}
cw_wait_second wait_second vss \{cwire\}
cw_wait_second_foot wait_second_foot vss \{cwire\}
cw_wait_third_foot wait_third_foot vss \{cwire\}
cw_waited_n waited_n vss \{cwire\}
cw_sample_stack sample_stack vss \{cwire\}
cw_sample_first sample_first vss \{cwire\}
cw_sample_second sample_second vss \{cwire\}
cw_sample_second_foot sample_second_foot vss \{cwire\}
cw_sample_third_foot sample_third_foot vss \{cwire\}
cw_sampling sampling vss \{cwire\}
cw_fire_n fire_n vss \{cwire\}
cw_fire_foot fire_foot vss \{cwire\}
cw_fire fire vss \{cwire\}
cw_sample_n sample_n vss \{cwire\}
cw_sample_foot sample_foot vss \{cwire\}
cw_sample sample vss \{cwire\}"}
