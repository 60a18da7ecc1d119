v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vsp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vsn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -300 200 0 0 {name=p6 lab=inn}
C {opin.sym} -300 240 0 0 {name=p7 lab=outp}
C {opin.sym} -300 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -300 320 0 0 {name=p9 lab=band5}
C {ipin.sym} -300 360 0 0 {name=p10 lab=band4}
C {ipin.sym} -300 400 0 0 {name=p11 lab=band3}
C {ipin.sym} -300 440 0 0 {name=p12 lab=band2}
C {ipin.sym} -300 480 0 0 {name=p13 lab=band1}
C {ipin.sym} -300 520 0 0 {name=p14 lab=band0}
C {pfet.sym} 0 -100 0 0 {name=Nmainpp model=pmos_lvt l=100n nfin=80}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {80 fins, ten times the first cut for the ring's share of the jitter budget; 100n, five times minimum for flicker, yet fast enough that the starved rails set the frequency} 60 -110 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=Nmainpn model=nmos_lvt l=100n nfin=80}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches the pull-up} 60 90 0 0 0.15 0.15 {}
C {pfet.sym} 400 -100 0 0 {name=Nmainnp model=pmos_lvt l=100n nfin=80}
C {lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {as the true side} 460 -110 0 0 0.15 0.15 {}
C {nfet.sym} 400 100 0 0 {name=Nmainnn model=nmos_lvt l=100n nfin=80}
C {lab_pin.sym} 420 70 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 100 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 130 0 0 {name=l15 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 420 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as the true side} 460 90 0 0 0.15 0.15 {}
C {pfet.sym} 800 -100 0 0 {name=Nkeeppp model=pmos_lvt l=100n nfin=40}
C {lab_pin.sym} 820 -130 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 -100 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 -70 0 0 {name=l19 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 820 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {keeper at half the main drive: locks the pair in antiphase without stalling it} 860 -110 0 0 0.15 0.15 {}
C {nfet.sym} 800 100 0 0 {name=Nkeeppn model=nmos_lvt l=100n nfin=40}
C {lab_pin.sym} 820 70 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 100 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 130 0 0 {name=l23 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 820 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as the keeper pull-up} 860 90 0 0 0.15 0.15 {}
C {pfet.sym} 1200 -100 0 0 {name=Nkeepnp model=pmos_lvt l=100n nfin=40}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 sig_type=std_logic lab=vsp}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {as the true keeper} 1260 -110 0 0 0.15 0.15 {}
C {nfet.sym} 1200 100 0 0 {name=Nkeepnn model=nmos_lvt l=100n nfin=40}
C {lab_pin.sym} 1220 70 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 100 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 130 0 0 {name=l31 sig_type=std_logic lab=vsn}
C {lab_pin.sym} 1220 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as the true keeper} 1260 90 0 0 0.15 0.15 {}
C {capa.sym} 200 400 0 0 {name=Cp5 m=1 value="\{94.40f*cscale\}"}
C {lab_pin.sym} 200 370 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 430 0 0 {name=l34 sig_type=std_logic lab=platep5}
T {bit 5} 230 390 0 0 0.15 0.15 {}
C {nfet.sym} 200 550 0 0 {name=Nswitchp5 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 220 520 0 0 {name=l35 sig_type=std_logic lab=platep5}
C {lab_pin.sym} 180 550 0 0 {name=l36 sig_type=std_logic lab=band5}
C {lab_pin.sym} 220 580 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 550 0 0 {name=l38 sig_type=std_logic lab=vss}
T {320 fins: on resistance times capacitance under 2 ps} 260 540 0 0 0.15 0.15 {}
C {capa.sym} 500 400 0 0 {name=Cp4 m=1 value="\{47.76f*cscale\}"}
C {lab_pin.sym} 500 370 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 430 0 0 {name=l40 sig_type=std_logic lab=platep4}
T {bit 4} 530 390 0 0 0.15 0.15 {}
C {nfet.sym} 500 550 0 0 {name=Nswitchp4 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 520 520 0 0 {name=l41 sig_type=std_logic lab=platep4}
C {lab_pin.sym} 480 550 0 0 {name=l42 sig_type=std_logic lab=band4}
C {lab_pin.sym} 520 580 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 550 0 0 {name=l44 sig_type=std_logic lab=vss}
T {160 fins: on resistance times capacitance under 2 ps} 560 540 0 0 0.15 0.15 {}
C {capa.sym} 800 400 0 0 {name=Cp3 m=1 value="\{24.42f*cscale\}"}
C {lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 430 0 0 {name=l46 sig_type=std_logic lab=platep3}
T {bit 3} 830 390 0 0 0.15 0.15 {}
C {nfet.sym} 800 550 0 0 {name=Nswitchp3 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 820 520 0 0 {name=l47 sig_type=std_logic lab=platep3}
C {lab_pin.sym} 780 550 0 0 {name=l48 sig_type=std_logic lab=band3}
C {lab_pin.sym} 820 580 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {80 fins: on resistance times capacitance under 2 ps} 860 540 0 0 0.15 0.15 {}
C {capa.sym} 1100 400 0 0 {name=Cp2 m=1 value="\{12.72f*cscale\}"}
C {lab_pin.sym} 1100 370 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 430 0 0 {name=l52 sig_type=std_logic lab=platep2}
T {bit 2} 1130 390 0 0 0.15 0.15 {}
C {nfet.sym} 1100 550 0 0 {name=Nswitchp2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1120 520 0 0 {name=l53 sig_type=std_logic lab=platep2}
C {lab_pin.sym} 1080 550 0 0 {name=l54 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1120 580 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 550 0 0 {name=l56 sig_type=std_logic lab=vss}
T {40 fins: on resistance times capacitance under 2 ps} 1160 540 0 0 0.15 0.15 {}
C {capa.sym} 1400 400 0 0 {name=Cp1 m=1 value="\{6.83f*cscale\}"}
C {lab_pin.sym} 1400 370 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 430 0 0 {name=l58 sig_type=std_logic lab=platep1}
T {bit 1} 1430 390 0 0 0.15 0.15 {}
C {nfet.sym} 1400 550 0 0 {name=Nswitchp1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 520 0 0 {name=l59 sig_type=std_logic lab=platep1}
C {lab_pin.sym} 1380 550 0 0 {name=l60 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1420 580 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 550 0 0 {name=l62 sig_type=std_logic lab=vss}
T {20 fins: on resistance times capacitance under 2 ps} 1460 540 0 0 0.15 0.15 {}
C {capa.sym} 1700 400 0 0 {name=Cp0 m=1 value="\{3.82f*cscale\}"}
C {lab_pin.sym} 1700 370 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 430 0 0 {name=l64 sig_type=std_logic lab=platep0}
T {bit 0} 1730 390 0 0 0.15 0.15 {}
C {nfet.sym} 1700 550 0 0 {name=Nswitchp0 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1720 520 0 0 {name=l65 sig_type=std_logic lab=platep0}
C {lab_pin.sym} 1680 550 0 0 {name=l66 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1720 580 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 550 0 0 {name=l68 sig_type=std_logic lab=vss}
T {10 fins: on resistance times capacitance under 2 ps} 1760 540 0 0 0.15 0.15 {}
C {capa.sym} 200 800 0 0 {name=Cn5 m=1 value="\{94.40f*cscale\}"}
C {lab_pin.sym} 200 770 0 0 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 830 0 0 {name=l70 sig_type=std_logic lab=platen5}
C {nfet.sym} 200 950 0 0 {name=Nswitchn5 model=nmos_lvt l=20n nfin=320}
C {lab_pin.sym} 220 920 0 0 {name=l71 sig_type=std_logic lab=platen5}
C {lab_pin.sym} 180 950 0 0 {name=l72 sig_type=std_logic lab=band5}
C {lab_pin.sym} 220 980 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 950 0 0 {name=l74 sig_type=std_logic lab=vss}
T {as the true side} 260 940 0 0 0.15 0.15 {}
C {capa.sym} 500 800 0 0 {name=Cn4 m=1 value="\{47.76f*cscale\}"}
C {lab_pin.sym} 500 770 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 830 0 0 {name=l76 sig_type=std_logic lab=platen4}
C {nfet.sym} 500 950 0 0 {name=Nswitchn4 model=nmos_lvt l=20n nfin=160}
C {lab_pin.sym} 520 920 0 0 {name=l77 sig_type=std_logic lab=platen4}
C {lab_pin.sym} 480 950 0 0 {name=l78 sig_type=std_logic lab=band4}
C {lab_pin.sym} 520 980 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 950 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as the true side} 560 940 0 0 0.15 0.15 {}
C {capa.sym} 800 800 0 0 {name=Cn3 m=1 value="\{24.42f*cscale\}"}
C {lab_pin.sym} 800 770 0 0 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 830 0 0 {name=l82 sig_type=std_logic lab=platen3}
C {nfet.sym} 800 950 0 0 {name=Nswitchn3 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 820 920 0 0 {name=l83 sig_type=std_logic lab=platen3}
C {lab_pin.sym} 780 950 0 0 {name=l84 sig_type=std_logic lab=band3}
C {lab_pin.sym} 820 980 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 950 0 0 {name=l86 sig_type=std_logic lab=vss}
T {as the true side} 860 940 0 0 0.15 0.15 {}
C {capa.sym} 1100 800 0 0 {name=Cn2 m=1 value="\{12.72f*cscale\}"}
C {lab_pin.sym} 1100 770 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1100 830 0 0 {name=l88 sig_type=std_logic lab=platen2}
C {nfet.sym} 1100 950 0 0 {name=Nswitchn2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 1120 920 0 0 {name=l89 sig_type=std_logic lab=platen2}
C {lab_pin.sym} 1080 950 0 0 {name=l90 sig_type=std_logic lab=band2}
C {lab_pin.sym} 1120 980 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 950 0 0 {name=l92 sig_type=std_logic lab=vss}
T {as the true side} 1160 940 0 0 0.15 0.15 {}
C {capa.sym} 1400 800 0 0 {name=Cn1 m=1 value="\{6.83f*cscale\}"}
C {lab_pin.sym} 1400 770 0 0 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 830 0 0 {name=l94 sig_type=std_logic lab=platen1}
C {nfet.sym} 1400 950 0 0 {name=Nswitchn1 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1420 920 0 0 {name=l95 sig_type=std_logic lab=platen1}
C {lab_pin.sym} 1380 950 0 0 {name=l96 sig_type=std_logic lab=band1}
C {lab_pin.sym} 1420 980 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 950 0 0 {name=l98 sig_type=std_logic lab=vss}
T {as the true side} 1460 940 0 0 0.15 0.15 {}
C {capa.sym} 1700 800 0 0 {name=Cn0 m=1 value="\{3.82f*cscale\}"}
C {lab_pin.sym} 1700 770 0 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 830 0 0 {name=l100 sig_type=std_logic lab=platen0}
C {nfet.sym} 1700 950 0 0 {name=Nswitchn0 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1720 920 0 0 {name=l101 sig_type=std_logic lab=platen0}
C {lab_pin.sym} 1680 950 0 0 {name=l102 sig_type=std_logic lab=band0}
C {lab_pin.sym} 1720 980 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 950 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as the true side} 1760 940 0 0 0.15 0.15 {}
T {bit capacitors sit above binary weights so that each switched step stays binary with the plate wire and the switch off capacitance in series} -300 1100 0 0 0.2 0.2 {}
C {code_shown.sym} -300 1150 0 0 {name=wire_loads only_toplevel=false value="cw_outp outp vss \{cwire\}
cw_outn outn vss \{cwire\}
cw_platep5 platep5 vss \{cwire\}
cw_platep4 platep4 vss \{cwire\}
cw_platep3 platep3 vss \{cwire\}
cw_platep2 platep2 vss \{cwire\}
cw_platep1 platep1 vss \{cwire\}
cw_platep0 platep0 vss \{cwire\}
cw_platen5 platen5 vss \{cwire\}
cw_platen4 platen4 vss \{cwire\}
cw_platen3 platen3 vss \{cwire\}
cw_platen2 platen2 vss \{cwire\}
cw_platen1 platen1 vss \{cwire\}
cw_platen0 platen0 vss \{cwire\}"}
