v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -300 120 0 0 {name=p4 lab=p}
C {ipin.sym} -300 160 0 0 {name=p5 lab=hold}
C {ipin.sym} -300 200 0 0 {name=p6 lab=modin}
C {opin.sym} -300 240 0 0 {name=p7 lab=out}
C {opin.sym} -300 280 0 0 {name=p8 lab=modout}
C {pfet.sym} 0 0 0 0 {name=Nqp1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=qa1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {hold blocks the pull-up, two fins for the four-high stack} -20 45 0 0 0.15 0.15 {}
C {pfet.sym} 260 0 0 0 {name=Nqp2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=qa1}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {feedback term, two fins for the four-high stack} 240 45 0 0 0.15 0.15 {}
C {pfet.sym} 520 0 0 0 {name=Nqp3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=qa3}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {swallow term m, two fins for the four-high stack} 500 45 0 0 0.15 0.15 {}
C {pfet.sym} 780 0 0 0 {name=Nqp4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=qa3}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=p}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=qa2}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {swallow term p, two fins for the four-high stack} 760 45 0 0 0.15 0.15 {}
C {pfet.sym} 1040 0 0 0 {name=Nqp5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=qa3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {clocked pull-up next to qx, so it shields qx while ck is high} 1020 45 0 0 0.15 0.15 {}
C {nfet.sym} 1300 0 0 0 {name=Nqn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {feedback pull-down, one fin suffices alone} 1280 45 0 0 0.15 0.15 {}
C {nfet.sym} 1560 0 0 0 {name=Nqn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1540 0 0 0 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 1580 30 0 1 {name=l27 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1580 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {swallow term m} 1540 45 0 0 0.15 0.15 {}
C {nfet.sym} 1820 0 0 0 {name=Nqn3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=p}
C {lab_pin.sym} 1840 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {swallow term p} 1800 45 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=Nqn4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=qx}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 190 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l36 sig_type=std_logic lab=vss}
T {hold forces qx low} -20 205 0 0 0.15 0.15 {}
C {pfet.sym} 260 160 0 0 {name=Nqp6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 130 0 1 {name=l37 sig_type=std_logic lab=qy}
C {lab_pin.sym} 240 160 0 0 {name=l38 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 190 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {precharge of qy, one fin for a gate load only} 240 205 0 0 0.15 0.15 {}
C {pfet.sym} 520 160 0 0 {name=Nqp8 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 130 0 1 {name=l41 sig_type=std_logic lab=qy}
C {lab_pin.sym} 500 160 0 0 {name=l42 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 190 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {keeper of qy against coupling from q, 60 nm so evaluation wins} 500 205 0 0 0.15 0.15 {}
C {nfet.sym} 780 160 0 0 {name=Nqn5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 130 0 1 {name=l45 sig_type=std_logic lab=qy}
C {lab_pin.sym} 760 160 0 0 {name=l46 sig_type=std_logic lab=qx}
C {lab_pin.sym} 800 190 0 1 {name=l47 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 800 160 0 1 {name=l48 sig_type=std_logic lab=vss}
T {evaluate, two fins to discharge qy in a tenth of a period at ss} 760 205 0 0 0.15 0.15 {}
C {nfet.sym} 1040 160 0 0 {name=Nqn6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 130 0 1 {name=l49 sig_type=std_logic lab=qc1}
C {lab_pin.sym} 1020 160 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 190 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l52 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1020 205 0 0 0.15 0.15 {}
C {pfet.sym} 1300 160 0 0 {name=Nqp7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 130 0 1 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 160 0 0 {name=l54 sig_type=std_logic lab=qy}
C {lab_pin.sym} 1320 190 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 160 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {drives q into six gates and the output inverter} 1280 205 0 0 0.15 0.15 {}
C {nfet.sym} 1560 160 0 0 {name=Nqn7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 130 0 1 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 160 0 0 {name=l58 sig_type=std_logic lab=qy}
C {lab_pin.sym} 1580 190 0 1 {name=l59 sig_type=std_logic lab=qd1}
C {lab_pin.sym} 1580 160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output pull-down, two fins as the pull-up} 1540 205 0 0 0.15 0.15 {}
C {nfet.sym} 1820 160 0 0 {name=Nqn8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 130 0 1 {name=l61 sig_type=std_logic lab=qd1}
C {lab_pin.sym} 1800 160 0 0 {name=l62 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1840 190 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 160 0 1 {name=l64 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} 1800 205 0 0 0.15 0.15 {}
C {nfet.sym} 0 320 0 0 {name=Nqn9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 290 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 350 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l68 sig_type=std_logic lab=vss}
T {hold forces q low} -20 365 0 0 0.15 0.15 {}
C {pfet.sym} 260 320 0 0 {name=Nqp9 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 280 290 0 1 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 320 0 0 {name=l70 sig_type=std_logic lab=qn}
C {lab_pin.sym} 280 350 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 320 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {keeper of q while ck is low, 60 nm so stage three overrides it} 240 365 0 0 0.15 0.15 {}
C {nfet.sym} 520 320 0 0 {name=Nqn10 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 290 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 320 0 0 {name=l74 sig_type=std_logic lab=qn}
C {lab_pin.sym} 540 350 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l76 sig_type=std_logic lab=vss}
T {keeper of q while ck is low, 60 nm so stage three overrides it} 500 365 0 0 0.15 0.15 {}
C {pfet.sym} 780 320 0 0 {name=Nmp1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 290 0 1 {name=l77 sig_type=std_logic lab=ma1}
C {lab_pin.sym} 760 320 0 0 {name=l78 sig_type=std_logic lab=hold}
C {lab_pin.sym} 800 350 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 320 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {hold blocks the pull-up, two fins for the three-high stack} 760 365 0 0 0.15 0.15 {}
C {pfet.sym} 1040 320 0 0 {name=Nmp2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 290 0 1 {name=l81 sig_type=std_logic lab=ma2}
C {lab_pin.sym} 1020 320 0 0 {name=l82 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1060 350 0 1 {name=l83 sig_type=std_logic lab=ma1}
C {lab_pin.sym} 1060 320 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {end-of-cycle term modin} 1020 365 0 0 0.15 0.15 {}
C {pfet.sym} 1300 320 0 0 {name=Nmp3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 290 0 1 {name=l85 sig_type=std_logic lab=ma2}
C {lab_pin.sym} 1280 320 0 0 {name=l86 sig_type=std_logic lab=q}
C {lab_pin.sym} 1320 350 0 1 {name=l87 sig_type=std_logic lab=ma1}
C {lab_pin.sym} 1320 320 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {end-of-cycle term q} 1280 365 0 0 0.15 0.15 {}
C {pfet.sym} 1560 320 0 0 {name=Nmp4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 290 0 1 {name=l89 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1540 320 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1580 350 0 1 {name=l91 sig_type=std_logic lab=ma2}
C {lab_pin.sym} 1580 320 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {clocked pull-up next to mx, so it shields mx while ck is high} 1540 365 0 0 0.15 0.15 {}
C {nfet.sym} 1820 320 0 0 {name=Nmn1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1840 290 0 1 {name=l93 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1800 320 0 0 {name=l94 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1840 350 0 1 {name=l95 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1840 320 0 1 {name=l96 sig_type=std_logic lab=vss}
T {end-of-cycle term modin} 1800 365 0 0 0.15 0.15 {}
C {nfet.sym} 0 480 0 0 {name=Nmn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 450 0 1 {name=l97 sig_type=std_logic lab=mb1}
C {lab_pin.sym} -20 480 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 510 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l100 sig_type=std_logic lab=vss}
T {end-of-cycle term q} -20 525 0 0 0.15 0.15 {}
C {nfet.sym} 260 480 0 0 {name=Nmn3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 450 0 1 {name=l101 sig_type=std_logic lab=mx}
C {lab_pin.sym} 240 480 0 0 {name=l102 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 510 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 480 0 1 {name=l104 sig_type=std_logic lab=vss}
T {hold forces mx low} 240 525 0 0 0.15 0.15 {}
C {pfet.sym} 520 480 0 0 {name=Nmp6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 450 0 1 {name=l105 sig_type=std_logic lab=my}
C {lab_pin.sym} 500 480 0 0 {name=l106 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 510 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 480 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {precharge of my, one fin for a gate load only} 500 525 0 0 0.15 0.15 {}
C {pfet.sym} 780 480 0 0 {name=Nmp8 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 450 0 1 {name=l109 sig_type=std_logic lab=my}
C {lab_pin.sym} 760 480 0 0 {name=l110 sig_type=std_logic lab=mb}
C {lab_pin.sym} 800 510 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 480 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {keeper of my against coupling from mb, 60 nm so evaluation wins} 760 525 0 0 0.15 0.15 {}
C {nfet.sym} 1040 480 0 0 {name=Nmn5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 450 0 1 {name=l113 sig_type=std_logic lab=my}
C {lab_pin.sym} 1020 480 0 0 {name=l114 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1060 510 0 1 {name=l115 sig_type=std_logic lab=mc1}
C {lab_pin.sym} 1060 480 0 1 {name=l116 sig_type=std_logic lab=vss}
T {evaluate, two fins as in the swallow flop} 1020 525 0 0 0.15 0.15 {}
C {nfet.sym} 1300 480 0 0 {name=Nmn6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 450 0 1 {name=l117 sig_type=std_logic lab=mc1}
C {lab_pin.sym} 1280 480 0 0 {name=l118 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1320 510 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 480 0 1 {name=l120 sig_type=std_logic lab=vss}
T {clocked foot of the evaluate stack} 1280 525 0 0 0.15 0.15 {}
C {pfet.sym} 1560 480 0 0 {name=Nmp7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 450 0 1 {name=l121 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1540 480 0 0 {name=l122 sig_type=std_logic lab=my}
C {lab_pin.sym} 1580 510 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 480 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives mb into the two output inverters} 1540 525 0 0 0.15 0.15 {}
C {nfet.sym} 1820 480 0 0 {name=Nmn7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 450 0 1 {name=l125 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1800 480 0 0 {name=l126 sig_type=std_logic lab=my}
C {lab_pin.sym} 1840 510 0 1 {name=l127 sig_type=std_logic lab=md1}
C {lab_pin.sym} 1840 480 0 1 {name=l128 sig_type=std_logic lab=vss}
T {output pull-down, two fins as the pull-up} 1800 525 0 0 0.15 0.15 {}
C {nfet.sym} 0 640 0 0 {name=Nmn8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 610 0 1 {name=l129 sig_type=std_logic lab=md1}
C {lab_pin.sym} -20 640 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 670 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l132 sig_type=std_logic lab=vss}
T {clocked foot of the output stack} -20 685 0 0 0.15 0.15 {}
C {nfet.sym} 260 640 0 0 {name=Nmn9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 610 0 1 {name=l133 sig_type=std_logic lab=mb}
C {lab_pin.sym} 240 640 0 0 {name=l134 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 670 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l136 sig_type=std_logic lab=vss}
T {hold forces mb low, so m and modout go high} 240 685 0 0 0.15 0.15 {}
C {pfet.sym} 520 640 0 0 {name=Nmp9 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 540 610 0 1 {name=l137 sig_type=std_logic lab=mb}
C {lab_pin.sym} 500 640 0 0 {name=l138 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 670 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 640 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {keeper of mb while ck is low, 60 nm so stage three overrides it} 500 685 0 0 0.15 0.15 {}
C {nfet.sym} 780 640 0 0 {name=Nmn10 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 800 610 0 1 {name=l141 sig_type=std_logic lab=mb}
C {lab_pin.sym} 760 640 0 0 {name=l142 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 670 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 640 0 1 {name=l144 sig_type=std_logic lab=vss}
T {keeper of mb while ck is low, 60 nm so stage three overrides it} 760 685 0 0 0.15 0.15 {}
C {pfet.sym} 1040 640 0 0 {name=Nip1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 610 0 1 {name=l145 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 640 0 0 {name=l146 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 670 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 640 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {m for the own swallow term, light load} 1020 685 0 0 0.15 0.15 {}
C {nfet.sym} 1300 640 0 0 {name=Nin1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 610 0 1 {name=l149 sig_type=std_logic lab=m}
C {lab_pin.sym} 1280 640 0 0 {name=l150 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1320 670 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 640 0 1 {name=l152 sig_type=std_logic lab=vss}
T {m for the own swallow term, light load} 1280 685 0 0 0.15 0.15 {}
C {pfet.sym} 1560 640 0 0 {name=Nip2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 610 0 1 {name=l153 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1540 640 0 0 {name=l154 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1580 670 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 640 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {modout into the neighbouring cell and the output stage} 1540 685 0 0 0.15 0.15 {}
C {nfet.sym} 1820 640 0 0 {name=Nin2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 610 0 1 {name=l157 sig_type=std_logic lab=modout}
C {lab_pin.sym} 1800 640 0 0 {name=l158 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1840 670 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 640 0 1 {name=l160 sig_type=std_logic lab=vss}
T {modout into the neighbouring cell and the output stage} 1800 685 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=Nip3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l161 sig_type=std_logic lab=qn}
C {lab_pin.sym} -20 800 0 0 {name=l162 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 830 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {q inverter, also gates the output keeper} -20 845 0 0 0.15 0.15 {}
C {nfet.sym} 260 800 0 0 {name=Nin3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 770 0 1 {name=l165 sig_type=std_logic lab=qn}
C {lab_pin.sym} 240 800 0 0 {name=l166 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 830 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l168 sig_type=std_logic lab=vss}
T {q inverter, also gates the output keeper} 240 845 0 0 0.15 0.15 {}
C {pfet.sym} 520 800 0 0 {name=Nip4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 770 0 1 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 800 0 0 {name=l170 sig_type=std_logic lab=qn}
C {lab_pin.sym} 540 830 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 800 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {out clocks the next cell, eight gates} 500 845 0 0 0.15 0.15 {}
C {nfet.sym} 780 800 0 0 {name=Nin4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 770 0 1 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 800 0 0 {name=l174 sig_type=std_logic lab=qn}
C {lab_pin.sym} 800 830 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 800 0 1 {name=l176 sig_type=std_logic lab=vss}
T {out clocks the next cell, eight gates} 760 845 0 0 0.15 0.15 {}
C {code_shown.sym} 0 1020 0 0 {name=wires only_toplevel=false value="cwqa1 qa1 vss \{cwire\}
cwqa2 qa2 vss \{cwire\}
cwqa3 qa3 vss \{cwire\}
cwqx qx vss \{cwire\}
cwqb1 qb1 vss \{cwire\}
cwqy qy vss \{cwire\}
cwqc1 qc1 vss \{cwire\}
cwq q vss \{cwire\}
cwqd1 qd1 vss \{cwire\}
cwma1 ma1 vss \{cwire\}
cwma2 ma2 vss \{cwire\}
cwmx mx vss \{cwire\}
cwmb1 mb1 vss \{cwire\}
cwmy my vss \{cwire\}
cwmc1 mc1 vss \{cwire\}
cwmb mb vss \{cwire\}
cwmd1 md1 vss \{cwire\}
cwm m vss \{cwire\}
cwqn qn vss \{cwire\}"}
