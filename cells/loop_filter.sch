v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=in}
C {opin.sym} -300 120 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -300 140 0 0 {name=p13 lab=c1}
C {ipin.sym} -300 160 0 0 {name=p5 lab=sample}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cal_force}
C {ipin.sym} -300 240 0 0 {name=p7 lab=level5}
C {ipin.sym} -300 280 0 0 {name=p8 lab=level4}
C {ipin.sym} -300 320 0 0 {name=p9 lab=level3}
C {ipin.sym} -300 360 0 0 {name=p10 lab=level2}
C {ipin.sym} -300 400 0 0 {name=p11 lab=level1}
C {ipin.sym} -300 440 0 0 {name=p12 lab=level0}
C {capa.sym} 0 200 0 0 {name=Csample value="\{3p*cscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 230 0 1 {name=l2 sig_type=std_logic lab=vss}
T {sampling capacitor, pump and DAC charge it} -20 245 0 0 0.15 0.15 {}
C {nfet.sym} 220 200 0 0 {name=Nswitchn model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 240 170 0 1 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 200 200 0 0 {name=l4 sig_type=std_logic lab=close}
C {lab_pin.sym} 240 230 0 1 {name=l5 sig_type=std_logic lab=filter}
C {lab_pin.sym} 240 200 0 1 {name=l6 sig_type=std_logic lab=vss}
T {transmission gate, 50 to 110 Ohm over corners, settles to about 1% in 0.8 ns} 200 245 0 0 0.15 0.15 {}
C {pfet.sym} 440 200 0 0 {name=Nswitchp model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 460 170 0 1 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 200 0 0 {name=l8 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 460 230 0 1 {name=l9 sig_type=std_logic lab=filter}
C {lab_pin.sym} 460 200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {capa.sym} 660 200 0 0 {name=C2 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 660 170 0 0 {name=l11 sig_type=std_logic lab=filter}
C {lab_pin.sym} 660 230 0 1 {name=l12 sig_type=std_logic lab=vss}
C {res.sym} 880 200 0 0 {name=R1 value="\{4k*rscale\}" m=1}
C {lab_pin.sym} 880 170 0 0 {name=l13 sig_type=std_logic lab=filter}
C {lab_pin.sym} 880 230 0 1 {name=l14 sig_type=std_logic lab=c1}
C {capa.sym} 1100 200 0 0 {name=C1 value="\{330p*cscale\}" m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1100 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {res.sym} 0 400 0 0 {name=R3 value="\{1k*rscale\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 sig_type=std_logic lab=filter}
C {lab_pin.sym} 0 430 0 1 {name=l18 sig_type=std_logic lab=vctrl}
C {capa.sym} 220 400 0 0 {name=C3 value="\{0.5p*cscale\}" m=1}
C {lab_pin.sym} 220 370 0 0 {name=l19 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 220 430 0 1 {name=l20 sig_type=std_logic lab=vss}
C {pfet.sym} 440 400 0 0 {name=Nclose1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 460 370 0 1 {name=l21 sig_type=std_logic lab=close_x}
C {lab_pin.sym} 420 400 0 0 {name=l22 sig_type=std_logic lab=sample}
C {lab_pin.sym} 460 430 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {switch closed on sample or cal_force, so trim current never crosses R3} 420 445 0 0 0.15 0.15 {}
C {pfet.sym} 660 400 0 0 {name=Nclose2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 680 370 0 1 {name=l25 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 640 400 0 0 {name=l26 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 680 430 0 1 {name=l27 sig_type=std_logic lab=close_x}
C {lab_pin.sym} 680 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {nfet.sym} 880 400 0 0 {name=Nclose3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 900 370 0 1 {name=l29 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 860 400 0 0 {name=l30 sig_type=std_logic lab=sample}
C {lab_pin.sym} 900 430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {nfet.sym} 1100 400 0 0 {name=Nclose4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1120 370 0 1 {name=l33 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1080 400 0 0 {name=l34 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 1120 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {pfet.sym} 0 600 0 0 {name=Nclose5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=close}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {nfet.sym} 220 600 0 0 {name=Nclose6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 240 570 0 1 {name=l41 sig_type=std_logic lab=close}
C {lab_pin.sym} 200 600 0 0 {name=l42 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 240 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {pfet.sym} 440 600 0 0 {name=Nforceb1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 570 0 1 {name=l45 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 420 600 0 0 {name=l46 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 630 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {nfet.sym} 660 600 0 0 {name=Nforceb2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 570 0 1 {name=l49 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 640 600 0 0 {name=l50 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 680 630 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {nfet.sym} 880 600 0 0 {name=Nunit model=nmos_rvt l=20n nfin=18}
C {lab_pin.sym} 900 570 0 1 {name=l65 sig_type=std_logic lab=unit}
C {lab_pin.sym} 860 600 0 0 {name=l66 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 900 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {fixed unit switch, 1% of its leg like bit 0; rvt for the reason at the bit drivers} 860 645 0 0 0.15 0.15 {}
C {res.sym} 1100 600 0 0 {name=Runit value="\{31.68k*rscale\}" m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l69 sig_type=std_logic lab=in}
C {lab_pin.sym} 1100 630 0 1 {name=l70 sig_type=std_logic lab=unit}
T {fixed unit, so 64 units in all: level vdd code / 64 behind R1/8 at every code} 1080 645 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=Nnand5p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l71 sig_type=std_logic lab=pull_up_b5}
C {lab_pin.sym} -20 800 0 0 {name=l72 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 830 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {gate logic at 2 fins: a level holds for the 7.5 us wait, so the slow driver gates cost nothing} -20 845 0 0 0.15 0.15 {}
C {pfet.sym} 220 800 0 0 {name=Nnand5p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 770 0 1 {name=l75 sig_type=std_logic lab=pull_up_b5}
C {lab_pin.sym} 200 800 0 0 {name=l76 sig_type=std_logic lab=level5}
C {lab_pin.sym} 240 830 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 800 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 800 0 0 {name=Nnand5n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 770 0 1 {name=l79 sig_type=std_logic lab=pull_up_b5}
C {lab_pin.sym} 420 800 0 0 {name=l80 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 830 0 1 {name=l81 sig_type=std_logic lab=pull_up_stack5}
C {lab_pin.sym} 460 800 0 1 {name=l82 sig_type=std_logic lab=vss}
C {nfet.sym} 660 800 0 0 {name=Nnand5n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 770 0 1 {name=l83 sig_type=std_logic lab=pull_up_stack5}
C {lab_pin.sym} 640 800 0 0 {name=l84 sig_type=std_logic lab=level5}
C {lab_pin.sym} 680 830 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l86 sig_type=std_logic lab=vss}
C {pfet.sym} 880 800 0 0 {name=Nnor5p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 770 0 1 {name=l87 sig_type=std_logic lab=pull_down_stack5}
C {lab_pin.sym} 860 800 0 0 {name=l88 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 830 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 800 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 800 0 0 {name=Nnor5p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 770 0 1 {name=l91 sig_type=std_logic lab=pull_down5}
C {lab_pin.sym} 1080 800 0 0 {name=l92 sig_type=std_logic lab=level5}
C {lab_pin.sym} 1120 830 0 1 {name=l93 sig_type=std_logic lab=pull_down_stack5}
C {lab_pin.sym} 1120 800 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 800 0 0 {name=Nnor5n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 770 0 1 {name=l95 sig_type=std_logic lab=pull_down5}
C {lab_pin.sym} 1300 800 0 0 {name=l96 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 800 0 1 {name=l98 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 800 0 0 {name=Nnor5n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 770 0 1 {name=l99 sig_type=std_logic lab=pull_down5}
C {lab_pin.sym} 1520 800 0 0 {name=l100 sig_type=std_logic lab=level5}
C {lab_pin.sym} 1560 830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 800 0 0 {name=Npullup5 model=pmos_sram l=20n nfin=896}
C {lab_pin.sym} 1780 770 0 1 {name=l103 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1740 800 0 0 {name=l104 sig_type=std_logic lab=pull_up_b5}
C {lab_pin.sym} 1780 830 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {bit drivers 1% of the bit leg at tt, 0.8 to 1.4% over corners; both off while cal_force is low. sram PMOS, the lowest-leakage flavour, and rvt NMOS, whose leakage offsets part of it: 215 nA net into the filter at ss, 125 C, where lvt at these widths would leak about 5 uA (from one-fin devices)} 1740 845 0 0 0.15 0.15 {}
C {nfet.sym} 1980 800 0 0 {name=Npulldown5 model=nmos_rvt l=20n nfin=576}
C {lab_pin.sym} 2000 770 0 1 {name=l107 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1960 800 0 0 {name=l108 sig_type=std_logic lab=pull_down5}
C {lab_pin.sym} 2000 830 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 800 0 1 {name=l110 sig_type=std_logic lab=vss}
C {res.sym} 2200 800 0 0 {name=Rlevel5 value="\{0.99k*rscale\}" m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l111 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 2200 830 0 1 {name=l112 sig_type=std_logic lab=in}
T {32k / 2^bit less the driver's 1%, so each leg is 32k / 2^bit at tt} 2180 845 0 0 0.15 0.15 {}
T {legs end on Cs, not on the R1/C2 node: sample is held closed while cal_force is high, and in lock what the off drivers leak is sampled with the pump charge instead of ramping C2 between samples} 2180 865 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=Nnand4p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l113 sig_type=std_logic lab=pull_up_b4}
C {lab_pin.sym} -20 1000 0 0 {name=l114 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 1030 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {pfet.sym} 220 1000 0 0 {name=Nnand4p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 970 0 1 {name=l117 sig_type=std_logic lab=pull_up_b4}
C {lab_pin.sym} 200 1000 0 0 {name=l118 sig_type=std_logic lab=level4}
C {lab_pin.sym} 240 1030 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1000 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 1000 0 0 {name=Nnand4n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 970 0 1 {name=l121 sig_type=std_logic lab=pull_up_b4}
C {lab_pin.sym} 420 1000 0 0 {name=l122 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 1030 0 1 {name=l123 sig_type=std_logic lab=pull_up_stack4}
C {lab_pin.sym} 460 1000 0 1 {name=l124 sig_type=std_logic lab=vss}
C {nfet.sym} 660 1000 0 0 {name=Nnand4n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 970 0 1 {name=l125 sig_type=std_logic lab=pull_up_stack4}
C {lab_pin.sym} 640 1000 0 0 {name=l126 sig_type=std_logic lab=level4}
C {lab_pin.sym} 680 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {pfet.sym} 880 1000 0 0 {name=Nnor4p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 970 0 1 {name=l129 sig_type=std_logic lab=pull_down_stack4}
C {lab_pin.sym} 860 1000 0 0 {name=l130 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 1030 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 1000 0 0 {name=Nnor4p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 970 0 1 {name=l133 sig_type=std_logic lab=pull_down4}
C {lab_pin.sym} 1080 1000 0 0 {name=l134 sig_type=std_logic lab=level4}
C {lab_pin.sym} 1120 1030 0 1 {name=l135 sig_type=std_logic lab=pull_down_stack4}
C {lab_pin.sym} 1120 1000 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 1000 0 0 {name=Nnor4n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 970 0 1 {name=l137 sig_type=std_logic lab=pull_down4}
C {lab_pin.sym} 1300 1000 0 0 {name=l138 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 1030 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 1000 0 0 {name=Nnor4n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 970 0 1 {name=l141 sig_type=std_logic lab=pull_down4}
C {lab_pin.sym} 1520 1000 0 0 {name=l142 sig_type=std_logic lab=level4}
C {lab_pin.sym} 1560 1030 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1000 0 1 {name=l144 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 1000 0 0 {name=Npullup4 model=pmos_sram l=20n nfin=448}
C {lab_pin.sym} 1780 970 0 1 {name=l145 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1740 1000 0 0 {name=l146 sig_type=std_logic lab=pull_up_b4}
C {lab_pin.sym} 1780 1030 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1000 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {nfet.sym} 1980 1000 0 0 {name=Npulldown4 model=nmos_rvt l=20n nfin=288}
C {lab_pin.sym} 2000 970 0 1 {name=l149 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1960 1000 0 0 {name=l150 sig_type=std_logic lab=pull_down4}
C {lab_pin.sym} 2000 1030 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1000 0 1 {name=l152 sig_type=std_logic lab=vss}
C {res.sym} 2200 1000 0 0 {name=Rlevel4 value="\{1.98k*rscale\}" m=1}
C {lab_pin.sym} 2200 970 0 0 {name=l153 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 2200 1030 0 1 {name=l154 sig_type=std_logic lab=in}
C {pfet.sym} 0 1200 0 0 {name=Nnand3p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l155 sig_type=std_logic lab=pull_up_b3}
C {lab_pin.sym} -20 1200 0 0 {name=l156 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 1230 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {pfet.sym} 220 1200 0 0 {name=Nnand3p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1170 0 1 {name=l159 sig_type=std_logic lab=pull_up_b3}
C {lab_pin.sym} 200 1200 0 0 {name=l160 sig_type=std_logic lab=level3}
C {lab_pin.sym} 240 1230 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1200 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 1200 0 0 {name=Nnand3n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1170 0 1 {name=l163 sig_type=std_logic lab=pull_up_b3}
C {lab_pin.sym} 420 1200 0 0 {name=l164 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 1230 0 1 {name=l165 sig_type=std_logic lab=pull_up_stack3}
C {lab_pin.sym} 460 1200 0 1 {name=l166 sig_type=std_logic lab=vss}
C {nfet.sym} 660 1200 0 0 {name=Nnand3n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1170 0 1 {name=l167 sig_type=std_logic lab=pull_up_stack3}
C {lab_pin.sym} 640 1200 0 0 {name=l168 sig_type=std_logic lab=level3}
C {lab_pin.sym} 680 1230 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1200 0 1 {name=l170 sig_type=std_logic lab=vss}
C {pfet.sym} 880 1200 0 0 {name=Nnor3p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1170 0 1 {name=l171 sig_type=std_logic lab=pull_down_stack3}
C {lab_pin.sym} 860 1200 0 0 {name=l172 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 1230 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1200 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 1200 0 0 {name=Nnor3p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1170 0 1 {name=l175 sig_type=std_logic lab=pull_down3}
C {lab_pin.sym} 1080 1200 0 0 {name=l176 sig_type=std_logic lab=level3}
C {lab_pin.sym} 1120 1230 0 1 {name=l177 sig_type=std_logic lab=pull_down_stack3}
C {lab_pin.sym} 1120 1200 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 1200 0 0 {name=Nnor3n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1170 0 1 {name=l179 sig_type=std_logic lab=pull_down3}
C {lab_pin.sym} 1300 1200 0 0 {name=l180 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 1230 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1200 0 1 {name=l182 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 1200 0 0 {name=Nnor3n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 1170 0 1 {name=l183 sig_type=std_logic lab=pull_down3}
C {lab_pin.sym} 1520 1200 0 0 {name=l184 sig_type=std_logic lab=level3}
C {lab_pin.sym} 1560 1230 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1200 0 1 {name=l186 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 1200 0 0 {name=Npullup3 model=pmos_sram l=20n nfin=224}
C {lab_pin.sym} 1780 1170 0 1 {name=l187 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1740 1200 0 0 {name=l188 sig_type=std_logic lab=pull_up_b3}
C {lab_pin.sym} 1780 1230 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {nfet.sym} 1980 1200 0 0 {name=Npulldown3 model=nmos_rvt l=20n nfin=144}
C {lab_pin.sym} 2000 1170 0 1 {name=l191 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1960 1200 0 0 {name=l192 sig_type=std_logic lab=pull_down3}
C {lab_pin.sym} 2000 1230 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1200 0 1 {name=l194 sig_type=std_logic lab=vss}
C {res.sym} 2200 1200 0 0 {name=Rlevel3 value="\{3.96k*rscale\}" m=1}
C {lab_pin.sym} 2200 1170 0 0 {name=l195 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 2200 1230 0 1 {name=l196 sig_type=std_logic lab=in}
C {pfet.sym} 0 1400 0 0 {name=Nnand2p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l197 sig_type=std_logic lab=pull_up_b2}
C {lab_pin.sym} -20 1400 0 0 {name=l198 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 1430 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {pfet.sym} 220 1400 0 0 {name=Nnand2p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1370 0 1 {name=l201 sig_type=std_logic lab=pull_up_b2}
C {lab_pin.sym} 200 1400 0 0 {name=l202 sig_type=std_logic lab=level2}
C {lab_pin.sym} 240 1430 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1400 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 1400 0 0 {name=Nnand2n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1370 0 1 {name=l205 sig_type=std_logic lab=pull_up_b2}
C {lab_pin.sym} 420 1400 0 0 {name=l206 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 1430 0 1 {name=l207 sig_type=std_logic lab=pull_up_stack2}
C {lab_pin.sym} 460 1400 0 1 {name=l208 sig_type=std_logic lab=vss}
C {nfet.sym} 660 1400 0 0 {name=Nnand2n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1370 0 1 {name=l209 sig_type=std_logic lab=pull_up_stack2}
C {lab_pin.sym} 640 1400 0 0 {name=l210 sig_type=std_logic lab=level2}
C {lab_pin.sym} 680 1430 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1400 0 1 {name=l212 sig_type=std_logic lab=vss}
C {pfet.sym} 880 1400 0 0 {name=Nnor2p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1370 0 1 {name=l213 sig_type=std_logic lab=pull_down_stack2}
C {lab_pin.sym} 860 1400 0 0 {name=l214 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 1430 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1400 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 1400 0 0 {name=Nnor2p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1370 0 1 {name=l217 sig_type=std_logic lab=pull_down2}
C {lab_pin.sym} 1080 1400 0 0 {name=l218 sig_type=std_logic lab=level2}
C {lab_pin.sym} 1120 1430 0 1 {name=l219 sig_type=std_logic lab=pull_down_stack2}
C {lab_pin.sym} 1120 1400 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 1400 0 0 {name=Nnor2n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1370 0 1 {name=l221 sig_type=std_logic lab=pull_down2}
C {lab_pin.sym} 1300 1400 0 0 {name=l222 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 1430 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1400 0 1 {name=l224 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 1400 0 0 {name=Nnor2n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 1370 0 1 {name=l225 sig_type=std_logic lab=pull_down2}
C {lab_pin.sym} 1520 1400 0 0 {name=l226 sig_type=std_logic lab=level2}
C {lab_pin.sym} 1560 1430 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1400 0 1 {name=l228 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 1400 0 0 {name=Npullup2 model=pmos_sram l=20n nfin=112}
C {lab_pin.sym} 1780 1370 0 1 {name=l229 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1740 1400 0 0 {name=l230 sig_type=std_logic lab=pull_up_b2}
C {lab_pin.sym} 1780 1430 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1400 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {nfet.sym} 1980 1400 0 0 {name=Npulldown2 model=nmos_rvt l=20n nfin=72}
C {lab_pin.sym} 2000 1370 0 1 {name=l233 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1960 1400 0 0 {name=l234 sig_type=std_logic lab=pull_down2}
C {lab_pin.sym} 2000 1430 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1400 0 1 {name=l236 sig_type=std_logic lab=vss}
C {res.sym} 2200 1400 0 0 {name=Rlevel2 value="\{7.92k*rscale\}" m=1}
C {lab_pin.sym} 2200 1370 0 0 {name=l237 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2200 1430 0 1 {name=l238 sig_type=std_logic lab=in}
C {pfet.sym} 0 1600 0 0 {name=Nnand1p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l239 sig_type=std_logic lab=pull_up_b1}
C {lab_pin.sym} -20 1600 0 0 {name=l240 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 1630 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {pfet.sym} 220 1600 0 0 {name=Nnand1p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1570 0 1 {name=l243 sig_type=std_logic lab=pull_up_b1}
C {lab_pin.sym} 200 1600 0 0 {name=l244 sig_type=std_logic lab=level1}
C {lab_pin.sym} 240 1630 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1600 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 1600 0 0 {name=Nnand1n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1570 0 1 {name=l247 sig_type=std_logic lab=pull_up_b1}
C {lab_pin.sym} 420 1600 0 0 {name=l248 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 1630 0 1 {name=l249 sig_type=std_logic lab=pull_up_stack1}
C {lab_pin.sym} 460 1600 0 1 {name=l250 sig_type=std_logic lab=vss}
C {nfet.sym} 660 1600 0 0 {name=Nnand1n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1570 0 1 {name=l251 sig_type=std_logic lab=pull_up_stack1}
C {lab_pin.sym} 640 1600 0 0 {name=l252 sig_type=std_logic lab=level1}
C {lab_pin.sym} 680 1630 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1600 0 1 {name=l254 sig_type=std_logic lab=vss}
C {pfet.sym} 880 1600 0 0 {name=Nnor1p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1570 0 1 {name=l255 sig_type=std_logic lab=pull_down_stack1}
C {lab_pin.sym} 860 1600 0 0 {name=l256 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 1630 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1600 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 1600 0 0 {name=Nnor1p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1570 0 1 {name=l259 sig_type=std_logic lab=pull_down1}
C {lab_pin.sym} 1080 1600 0 0 {name=l260 sig_type=std_logic lab=level1}
C {lab_pin.sym} 1120 1630 0 1 {name=l261 sig_type=std_logic lab=pull_down_stack1}
C {lab_pin.sym} 1120 1600 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 1600 0 0 {name=Nnor1n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1570 0 1 {name=l263 sig_type=std_logic lab=pull_down1}
C {lab_pin.sym} 1300 1600 0 0 {name=l264 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 1630 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1600 0 1 {name=l266 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 1600 0 0 {name=Nnor1n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 1570 0 1 {name=l267 sig_type=std_logic lab=pull_down1}
C {lab_pin.sym} 1520 1600 0 0 {name=l268 sig_type=std_logic lab=level1}
C {lab_pin.sym} 1560 1630 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1600 0 1 {name=l270 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 1600 0 0 {name=Npullup1 model=pmos_sram l=20n nfin=56}
C {lab_pin.sym} 1780 1570 0 1 {name=l271 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1740 1600 0 0 {name=l272 sig_type=std_logic lab=pull_up_b1}
C {lab_pin.sym} 1780 1630 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1600 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {nfet.sym} 1980 1600 0 0 {name=Npulldown1 model=nmos_rvt l=20n nfin=36}
C {lab_pin.sym} 2000 1570 0 1 {name=l275 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1960 1600 0 0 {name=l276 sig_type=std_logic lab=pull_down1}
C {lab_pin.sym} 2000 1630 0 1 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1600 0 1 {name=l278 sig_type=std_logic lab=vss}
C {res.sym} 2200 1600 0 0 {name=Rlevel1 value="\{15.84k*rscale\}" m=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l279 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2200 1630 0 1 {name=l280 sig_type=std_logic lab=in}
C {pfet.sym} 0 1800 0 0 {name=Nnand0p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 1 {name=l281 sig_type=std_logic lab=pull_up_b0}
C {lab_pin.sym} -20 1800 0 0 {name=l282 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 20 1830 0 1 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {pfet.sym} 220 1800 0 0 {name=Nnand0p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1770 0 1 {name=l285 sig_type=std_logic lab=pull_up_b0}
C {lab_pin.sym} 200 1800 0 0 {name=l286 sig_type=std_logic lab=level0}
C {lab_pin.sym} 240 1830 0 1 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1800 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {nfet.sym} 440 1800 0 0 {name=Nnand0n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1770 0 1 {name=l289 sig_type=std_logic lab=pull_up_b0}
C {lab_pin.sym} 420 1800 0 0 {name=l290 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 460 1830 0 1 {name=l291 sig_type=std_logic lab=pull_up_stack0}
C {lab_pin.sym} 460 1800 0 1 {name=l292 sig_type=std_logic lab=vss}
C {nfet.sym} 660 1800 0 0 {name=Nnand0n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1770 0 1 {name=l293 sig_type=std_logic lab=pull_up_stack0}
C {lab_pin.sym} 640 1800 0 0 {name=l294 sig_type=std_logic lab=level0}
C {lab_pin.sym} 680 1830 0 1 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1800 0 1 {name=l296 sig_type=std_logic lab=vss}
C {pfet.sym} 880 1800 0 0 {name=Nnor0p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1770 0 1 {name=l297 sig_type=std_logic lab=pull_down_stack0}
C {lab_pin.sym} 860 1800 0 0 {name=l298 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 1830 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1800 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {pfet.sym} 1100 1800 0 0 {name=Nnor0p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1770 0 1 {name=l301 sig_type=std_logic lab=pull_down0}
C {lab_pin.sym} 1080 1800 0 0 {name=l302 sig_type=std_logic lab=level0}
C {lab_pin.sym} 1120 1830 0 1 {name=l303 sig_type=std_logic lab=pull_down_stack0}
C {lab_pin.sym} 1120 1800 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {nfet.sym} 1320 1800 0 0 {name=Nnor0n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1770 0 1 {name=l305 sig_type=std_logic lab=pull_down0}
C {lab_pin.sym} 1300 1800 0 0 {name=l306 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 1340 1830 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1800 0 1 {name=l308 sig_type=std_logic lab=vss}
C {nfet.sym} 1540 1800 0 0 {name=Nnor0n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1560 1770 0 1 {name=l309 sig_type=std_logic lab=pull_down0}
C {lab_pin.sym} 1520 1800 0 0 {name=l310 sig_type=std_logic lab=level0}
C {lab_pin.sym} 1560 1830 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 1800 0 1 {name=l312 sig_type=std_logic lab=vss}
C {pfet.sym} 1760 1800 0 0 {name=Npullup0 model=pmos_sram l=20n nfin=28}
C {lab_pin.sym} 1780 1770 0 1 {name=l313 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1740 1800 0 0 {name=l314 sig_type=std_logic lab=pull_up_b0}
C {lab_pin.sym} 1780 1830 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1800 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {nfet.sym} 1980 1800 0 0 {name=Npulldown0 model=nmos_rvt l=20n nfin=18}
C {lab_pin.sym} 2000 1770 0 1 {name=l317 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1960 1800 0 0 {name=l318 sig_type=std_logic lab=pull_down0}
C {lab_pin.sym} 2000 1830 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1800 0 1 {name=l320 sig_type=std_logic lab=vss}
C {res.sym} 2200 1800 0 0 {name=Rlevel0 value="\{31.68k*rscale\}" m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l321 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 2200 1830 0 1 {name=l322 sig_type=std_logic lab=in}
C {code_shown.sym} -300 520 0 0 {name=wire_load only_toplevel=false value="cw_filter filter vss \{cwire\}
cw_c1 c1 vss \{cwire\}
cw_vctrl vctrl vss \{cwire\}
cw_close_x close_x vss \{cwire\}
cw_close_b close_b vss \{cwire\}
cw_close close vss \{cwire\}
cw_force_b force_b vss \{cwire\}
cw_unit unit vss \{cwire\}
cw_pull_up_b5 pull_up_b5 vss \{cwire\}
cw_pull_down5 pull_down5 vss \{cwire\}
cw_tap5 tap5 vss \{cwire\}
cw_pull_up_stack5 pull_up_stack5 vss \{cwire\}
cw_pull_down_stack5 pull_down_stack5 vss \{cwire\}
cw_pull_up_b4 pull_up_b4 vss \{cwire\}
cw_pull_down4 pull_down4 vss \{cwire\}
cw_tap4 tap4 vss \{cwire\}
cw_pull_up_stack4 pull_up_stack4 vss \{cwire\}
cw_pull_down_stack4 pull_down_stack4 vss \{cwire\}
cw_pull_up_b3 pull_up_b3 vss \{cwire\}
cw_pull_down3 pull_down3 vss \{cwire\}
cw_tap3 tap3 vss \{cwire\}
cw_pull_up_stack3 pull_up_stack3 vss \{cwire\}
cw_pull_down_stack3 pull_down_stack3 vss \{cwire\}
cw_pull_up_b2 pull_up_b2 vss \{cwire\}
cw_pull_down2 pull_down2 vss \{cwire\}
cw_tap2 tap2 vss \{cwire\}
cw_pull_up_stack2 pull_up_stack2 vss \{cwire\}
cw_pull_down_stack2 pull_down_stack2 vss \{cwire\}
cw_pull_up_b1 pull_up_b1 vss \{cwire\}
cw_pull_down1 pull_down1 vss \{cwire\}
cw_tap1 tap1 vss \{cwire\}
cw_pull_up_stack1 pull_up_stack1 vss \{cwire\}
cw_pull_down_stack1 pull_down_stack1 vss \{cwire\}
cw_pull_up_b0 pull_up_b0 vss \{cwire\}
cw_pull_down0 pull_down0 vss \{cwire\}
cw_tap0 tap0 vss \{cwire\}
cw_pull_up_stack0 pull_up_stack0 vss \{cwire\}
cw_pull_down_stack0 pull_down_stack0 vss \{cwire\}"}
