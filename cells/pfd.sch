v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 120 0 0 {name=p4 lab=div}
C {ipin.sym} -300 160 0 0 {name=p5 lab=en}
C {ipin.sym} -300 200 0 0 {name=p6 lab=force_up}
C {ipin.sym} -300 240 0 0 {name=p7 lab=force_dn}
C {opin.sym} -300 280 0 0 {name=p8 lab=up}
C {opin.sym} -300 320 0 0 {name=p9 lab=upb}
C {opin.sym} -300 360 0 0 {name=p10 lab=dn}
C {opin.sym} -300 400 0 0 {name=p11 lab=dnb}
T {up flop: single-phase, data tied high; up_arm precharges while ref is low, up_n (UP active low) falls on the ref edge, reset raises it} 0 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Nup_armps model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=up_arm_s}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {reset cuts the precharge, one fin: it has the low half period} -20 245 0 0 0.15 0.15 {}
C {pfet.sym} 220 200 0 0 {name=Nup_armpc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 170 0 1 {name=l5 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 200 200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 240 230 0 1 {name=l7 sig_type=std_logic lab=up_arm_s}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {arms while ref is low, one fin: it has the low half period} 200 245 0 0 0.15 0.15 {}
C {nfet.sym} 440 200 0 0 {name=Nup_armnr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 170 0 1 {name=l9 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 420 200 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 460 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reset disarms, two fins to overcome the 40 nm keeper at once} 420 245 0 0 0.15 0.15 {}
C {pfet.sym} 660 200 0 0 {name=Nup_armpk model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 680 170 0 1 {name=l13 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 640 200 0 0 {name=l14 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 680 230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {holds up_arm high while UP is on, 40 nm so reset wins} 640 245 0 0 0.15 0.15 {}
C {nfet.sym} 880 200 0 0 {name=Nup_armnk model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 170 0 1 {name=l17 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 860 200 0 0 {name=l18 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 900 230 0 1 {name=l19 sig_type=std_logic lab=up_arm_k}
C {lab_pin.sym} 900 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {holds up_arm low after reset while ref stays high, 40 nm for a hold} 860 245 0 0 0.15 0.15 {}
C {nfet.sym} 1100 200 0 0 {name=Nup_armnc model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1120 170 0 1 {name=l21 sig_type=std_logic lab=up_arm_k}
C {lab_pin.sym} 1080 200 0 0 {name=l22 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1120 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {off while ref is low, so the hold never fights the precharge; 40 nm as Nup_armnk} 1080 245 0 0 0.15 0.15 {}
C {pfet.sym} 1320 200 0 0 {name=Nup_np model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 170 0 1 {name=l25 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 1300 200 0 0 {name=l26 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 1340 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {ends UP on reset, two fins: this edge sets the reset width} 1300 245 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=Nup_nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=up_n}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=up_n_x}
C {lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {starts UP on the ref edge, ref on top for the shortest path; two fins for the two-high stack} -20 445 0 0 0.15 0.15 {}
C {nfet.sym} 220 400 0 0 {name=Nup_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 370 0 1 {name=l33 sig_type=std_logic lab=up_n_x}
C {lab_pin.sym} 200 400 0 0 {name=l34 sig_type=std_logic lab=up_arm}
C {lab_pin.sym} 240 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {armed foot, two fins for the two-high stack} 200 445 0 0 0.15 0.15 {}
C {pfet.sym} 440 400 0 0 {name=Nup_nkp model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 460 370 0 1 {name=l37 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 420 400 0 0 {name=l38 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 460 430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {keeps up_n high while armed and ref is low, 40 nm so the clocked stack wins} 420 445 0 0 0.15 0.15 {}
C {nfet.sym} 660 400 0 0 {name=Nup_nkn model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 680 370 0 1 {name=l41 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 640 400 0 0 {name=l42 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 680 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {keeps up_n low after ref falls, 40 nm so reset wins} 640 445 0 0 0.15 0.15 {}
C {pfet.sym} 880 400 0 0 {name=Nup_qp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 370 0 1 {name=l45 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 860 400 0 0 {name=l46 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 900 430 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {up_q drives the keeper pair only, one fin} 860 445 0 0 0.15 0.15 {}
C {nfet.sym} 1100 400 0 0 {name=Nup_qn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 370 0 1 {name=l49 sig_type=std_logic lab=up_q}
C {lab_pin.sym} 1080 400 0 0 {name=l50 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 1120 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {as Nup_qp} 1080 445 0 0 0.15 0.15 {}
T {dn flop: the up flop with div in place of ref} 0 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Ndn_armps model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l53 sig_type=std_logic lab=dn_arm_s}
C {lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {as Nup_armps} -20 645 0 0 0.15 0.15 {}
C {pfet.sym} 220 600 0 0 {name=Ndn_armpc model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 570 0 1 {name=l57 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 200 600 0 0 {name=l58 sig_type=std_logic lab=div}
C {lab_pin.sym} 240 630 0 1 {name=l59 sig_type=std_logic lab=dn_arm_s}
C {lab_pin.sym} 240 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as Nup_armpc} 200 645 0 0 0.15 0.15 {}
C {nfet.sym} 440 600 0 0 {name=Ndn_armnr model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 570 0 1 {name=l61 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 420 600 0 0 {name=l62 sig_type=std_logic lab=reset}
C {lab_pin.sym} 460 630 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as Nup_armnr} 420 645 0 0 0.15 0.15 {}
C {pfet.sym} 660 600 0 0 {name=Ndn_armpk model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 680 570 0 1 {name=l65 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 640 600 0 0 {name=l66 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 680 630 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as Nup_armpk} 640 645 0 0 0.15 0.15 {}
C {nfet.sym} 880 600 0 0 {name=Ndn_armnk model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 570 0 1 {name=l69 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 860 600 0 0 {name=l70 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 900 630 0 1 {name=l71 sig_type=std_logic lab=dn_arm_k}
C {lab_pin.sym} 900 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as Nup_armnk} 860 645 0 0 0.15 0.15 {}
C {nfet.sym} 1100 600 0 0 {name=Ndn_armnc model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1120 570 0 1 {name=l73 sig_type=std_logic lab=dn_arm_k}
C {lab_pin.sym} 1080 600 0 0 {name=l74 sig_type=std_logic lab=div}
C {lab_pin.sym} 1120 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {as Nup_armnc} 1080 645 0 0 0.15 0.15 {}
C {pfet.sym} 1320 600 0 0 {name=Ndn_np model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 570 0 1 {name=l77 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1300 600 0 0 {name=l78 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 1340 630 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {as Nup_np} 1300 645 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Ndn_nc model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l81 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} -20 800 0 0 {name=l82 sig_type=std_logic lab=div}
C {lab_pin.sym} 20 830 0 1 {name=l83 sig_type=std_logic lab=dn_n_x}
C {lab_pin.sym} 20 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {as Nup_nc} -20 845 0 0 0.15 0.15 {}
C {nfet.sym} 220 800 0 0 {name=Ndn_na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 770 0 1 {name=l85 sig_type=std_logic lab=dn_n_x}
C {lab_pin.sym} 200 800 0 0 {name=l86 sig_type=std_logic lab=dn_arm}
C {lab_pin.sym} 240 830 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l88 sig_type=std_logic lab=vss}
T {as Nup_na} 200 845 0 0 0.15 0.15 {}
C {pfet.sym} 440 800 0 0 {name=Ndn_nkp model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 460 770 0 1 {name=l89 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 420 800 0 0 {name=l90 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 460 830 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {as Nup_nkp} 420 845 0 0 0.15 0.15 {}
C {nfet.sym} 660 800 0 0 {name=Ndn_nkn model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 680 770 0 1 {name=l93 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 640 800 0 0 {name=l94 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 680 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l96 sig_type=std_logic lab=vss}
T {as Nup_nkn} 640 845 0 0 0.15 0.15 {}
C {pfet.sym} 880 800 0 0 {name=Ndn_qp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 770 0 1 {name=l97 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 860 800 0 0 {name=l98 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 900 830 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {as Nup_qp} 860 845 0 0 0.15 0.15 {}
C {nfet.sym} 1100 800 0 0 {name=Ndn_qn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 770 0 1 {name=l101 sig_type=std_logic lab=dn_q}
C {lab_pin.sym} 1080 800 0 0 {name=l102 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1120 830 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l104 sig_type=std_logic lab=vss}
T {as Nup_qn} 1080 845 0 0 0.15 0.15 {}
T {reset: both = NOR(up_n, dn_n), one slow inverter, reset = NAND(delay, en)} 0 920 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=Nbothpa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l105 sig_type=std_logic lab=both_p}
C {lab_pin.sym} -20 1000 0 0 {name=l106 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 20 1030 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {both rises once both flops are set, two fins for the two-high stack} -20 1045 0 0 0.15 0.15 {}
C {pfet.sym} 220 1000 0 0 {name=Nbothpb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 970 0 1 {name=l109 sig_type=std_logic lab=both}
C {lab_pin.sym} 200 1000 0 0 {name=l110 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 240 1030 0 1 {name=l111 sig_type=std_logic lab=both_p}
C {lab_pin.sym} 240 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {two fins for the two-high stack} 200 1045 0 0 0.15 0.15 {}
C {nfet.sym} 440 1000 0 0 {name=Nbothna model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 970 0 1 {name=l113 sig_type=std_logic lab=both}
C {lab_pin.sym} 420 1000 0 0 {name=l114 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 460 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {ends the reset, one fin, parallel pull-down} 420 1045 0 0 0.15 0.15 {}
C {nfet.sym} 660 1000 0 0 {name=Nbothnb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 970 0 1 {name=l117 sig_type=std_logic lab=both}
C {lab_pin.sym} 640 1000 0 0 {name=l118 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 680 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as Nbothna} 640 1045 0 0 0.15 0.15 {}
C {pfet.sym} 880 1000 0 0 {name=Ndelayp model=pmos_lvt l=150n nfin=1}
C {lab_pin.sym} 900 970 0 1 {name=l121 sig_type=std_logic lab=delay}
C {lab_pin.sym} 860 1000 0 0 {name=l122 sig_type=std_logic lab=both}
C {lab_pin.sym} 900 1030 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {the reset delay, 150 nm so one stage gives the overlap pulse width that six 65 nm stages gave at tt} 860 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1100 1000 0 0 {name=Ndelayn model=nmos_lvt l=150n nfin=1}
C {lab_pin.sym} 1120 970 0 1 {name=l125 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1080 1000 0 0 {name=l126 sig_type=std_logic lab=both}
C {lab_pin.sym} 1120 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
T {as Ndelayp; delay falls once both flops have been set long enough} 1080 1045 0 0 0.15 0.15 {}
C {pfet.sym} 1320 1000 0 0 {name=Nresetpa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 970 0 1 {name=l129 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1300 1000 0 0 {name=l130 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1340 1030 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1000 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {raises reset, two fins for six fins of reset gate} 1300 1045 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=Nresetpb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l133 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 1200 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1230 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {en low holds both flops reset, as Nresetpa} -20 1245 0 0 0.15 0.15 {}
C {nfet.sym} 220 1200 0 0 {name=Nresetna model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1170 0 1 {name=l137 sig_type=std_logic lab=reset}
C {lab_pin.sym} 200 1200 0 0 {name=l138 sig_type=std_logic lab=delay}
C {lab_pin.sym} 240 1230 0 1 {name=l139 sig_type=std_logic lab=reset_x}
C {lab_pin.sym} 240 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 200 1245 0 0 0.15 0.15 {}
C {nfet.sym} 440 1200 0 0 {name=Nresetnb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1170 0 1 {name=l141 sig_type=std_logic lab=reset_x}
C {lab_pin.sym} 420 1200 0 0 {name=l142 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 1230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 420 1245 0 0 0.15 0.15 {}
C {pfet.sym} 660 1200 0 0 {name=Nenbp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 1170 0 1 {name=l145 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 1200 0 0 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 1230 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {enb for the force gates, static, one fin} 640 1245 0 0 0.15 0.15 {}
C {nfet.sym} 880 1200 0 0 {name=Nenbn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1170 0 1 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 1200 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {static, one fin} 860 1245 0 0 0.15 0.15 {}
T {up output: up_t = NOT up_n OR (force_up AND NOT en), true and complement aligned} 0 1320 0 0 0.2 0.2 {}
C {pfet.sym} 0 1400 0 0 {name=Nup_gatepa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l153 sig_type=std_logic lab=up_keep}
C {lab_pin.sym} -20 1400 0 0 {name=l154 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 20 1430 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {force acts only while disabled, static, one fin} -20 1445 0 0 0.15 0.15 {}
C {pfet.sym} 220 1400 0 0 {name=Nup_gatepb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 1370 0 1 {name=l157 sig_type=std_logic lab=up_keep}
C {lab_pin.sym} 200 1400 0 0 {name=l158 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 1430 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1400 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {static, one fin} 200 1445 0 0 0.15 0.15 {}
C {nfet.sym} 440 1400 0 0 {name=Nup_gatena model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1370 0 1 {name=l161 sig_type=std_logic lab=up_keep}
C {lab_pin.sym} 420 1400 0 0 {name=l162 sig_type=std_logic lab=force_up}
C {lab_pin.sym} 460 1430 0 1 {name=l163 sig_type=std_logic lab=up_gate_x}
C {lab_pin.sym} 460 1400 0 1 {name=l164 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 420 1445 0 0 0.15 0.15 {}
C {nfet.sym} 660 1400 0 0 {name=Nup_gatenb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1370 0 1 {name=l165 sig_type=std_logic lab=up_gate_x}
C {lab_pin.sym} 640 1400 0 0 {name=l166 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 1430 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1400 0 1 {name=l168 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} 640 1445 0 0 0.15 0.15 {}
C {pfet.sym} 880 1400 0 0 {name=Nup_mergepa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1370 0 1 {name=l169 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 860 1400 0 0 {name=l170 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 900 1430 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {up_t rises as up_n falls, two fins for the first inverter and the pass gate} 860 1445 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1400 0 0 {name=Nup_mergepb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1370 0 1 {name=l173 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 1080 1400 0 0 {name=l174 sig_type=std_logic lab=up_keep}
C {lab_pin.sym} 1120 1430 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1400 0 1 {name=l176 sig_type=std_logic lab=vdd}
T {forced path, two fins as Nup_mergepa} 1080 1445 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1400 0 0 {name=Nup_mergena model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1370 0 1 {name=l177 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 1300 1400 0 0 {name=l178 sig_type=std_logic lab=up_n}
C {lab_pin.sym} 1340 1430 0 1 {name=l179 sig_type=std_logic lab=up_merge_x}
C {lab_pin.sym} 1340 1400 0 1 {name=l180 sig_type=std_logic lab=vss}
T {ends up_t on reset, two fins for the two-high stack} 1300 1445 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=Nup_mergenb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l181 sig_type=std_logic lab=up_merge_x}
C {lab_pin.sym} -20 1600 0 0 {name=l182 sig_type=std_logic lab=up_keep}
C {lab_pin.sym} 20 1630 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l184 sig_type=std_logic lab=vss}
T {two fins for the two-high stack} -20 1645 0 0 0.15 0.15 {}
C {pfet.sym} 220 1600 0 0 {name=Nup_ap model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 1570 0 1 {name=l185 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 200 1600 0 0 {name=l186 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 240 1630 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1600 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {true path, first inversion, two fins for the 4-fin driver} 200 1645 0 0 0.15 0.15 {}
C {nfet.sym} 440 1600 0 0 {name=Nup_an model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1570 0 1 {name=l189 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 420 1600 0 0 {name=l190 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 460 1630 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1600 0 1 {name=l192 sig_type=std_logic lab=vss}
T {as Nup_ap} 420 1645 0 0 0.15 0.15 {}
C {nfet.sym} 660 1600 0 0 {name=Nup_passn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1570 0 1 {name=l193 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 640 1600 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1630 0 1 {name=l195 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 680 1600 0 1 {name=l196 sig_type=std_logic lab=vss}
T {always-on pass gate matches one inversion, two fins as Nup_ap} 640 1645 0 0 0.15 0.15 {}
C {pfet.sym} 880 1600 0 0 {name=Nup_passp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1570 0 1 {name=l197 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 860 1600 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1630 0 1 {name=l199 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 900 1600 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {as Nup_passn} 860 1645 0 0 0.15 0.15 {}
C {pfet.sym} 1100 1600 0 0 {name=Nup_outp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 1570 0 1 {name=l201 sig_type=std_logic lab=up}
C {lab_pin.sym} 1080 1600 0 0 {name=l202 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 1120 1630 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1600 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {drives the steering switches, four fins for 64 fins of gate} 1080 1645 0 0 0.15 0.15 {}
C {nfet.sym} 1320 1600 0 0 {name=Nup_outn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1340 1570 0 1 {name=l205 sig_type=std_logic lab=up}
C {lab_pin.sym} 1300 1600 0 0 {name=l206 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 1340 1630 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1600 0 1 {name=l208 sig_type=std_logic lab=vss}
T {as Nup_outp} 1300 1645 0 0 0.15 0.15 {}
C {pfet.sym} 0 1800 0 0 {name=Nupb_outp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1770 0 1 {name=l209 sig_type=std_logic lab=upb}
C {lab_pin.sym} -20 1800 0 0 {name=l210 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 20 1830 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {as Nup_outp} -20 1845 0 0 0.15 0.15 {}
C {nfet.sym} 220 1800 0 0 {name=Nupb_outn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 240 1770 0 1 {name=l213 sig_type=std_logic lab=upb}
C {lab_pin.sym} 200 1800 0 0 {name=l214 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 240 1830 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1800 0 1 {name=l216 sig_type=std_logic lab=vss}
T {as Nup_outp} 200 1845 0 0 0.15 0.15 {}
T {dn output: the up output with force_dn and dn_ nodes} 0 1920 0 0 0.2 0.2 {}
C {pfet.sym} 0 2000 0 0 {name=Ndn_gatepa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 1 {name=l217 sig_type=std_logic lab=dn_keep}
C {lab_pin.sym} -20 2000 0 0 {name=l218 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 20 2030 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {as Nup_gatepa} -20 2045 0 0 0.15 0.15 {}
C {pfet.sym} 220 2000 0 0 {name=Ndn_gatepb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 1970 0 1 {name=l221 sig_type=std_logic lab=dn_keep}
C {lab_pin.sym} 200 2000 0 0 {name=l222 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 2030 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2000 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {as Nup_gatepb} 200 2045 0 0 0.15 0.15 {}
C {nfet.sym} 440 2000 0 0 {name=Ndn_gatena model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1970 0 1 {name=l225 sig_type=std_logic lab=dn_keep}
C {lab_pin.sym} 420 2000 0 0 {name=l226 sig_type=std_logic lab=force_dn}
C {lab_pin.sym} 460 2030 0 1 {name=l227 sig_type=std_logic lab=dn_gate_x}
C {lab_pin.sym} 460 2000 0 1 {name=l228 sig_type=std_logic lab=vss}
T {as Nup_gatena} 420 2045 0 0 0.15 0.15 {}
C {nfet.sym} 660 2000 0 0 {name=Ndn_gatenb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 1970 0 1 {name=l229 sig_type=std_logic lab=dn_gate_x}
C {lab_pin.sym} 640 2000 0 0 {name=l230 sig_type=std_logic lab=enb}
C {lab_pin.sym} 680 2030 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2000 0 1 {name=l232 sig_type=std_logic lab=vss}
T {as Nup_gatenb} 640 2045 0 0 0.15 0.15 {}
C {pfet.sym} 880 2000 0 0 {name=Ndn_mergepa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 1970 0 1 {name=l233 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 860 2000 0 0 {name=l234 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 900 2030 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2000 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {as Nup_mergepa} 860 2045 0 0 0.15 0.15 {}
C {pfet.sym} 1100 2000 0 0 {name=Ndn_mergepb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1970 0 1 {name=l237 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 1080 2000 0 0 {name=l238 sig_type=std_logic lab=dn_keep}
C {lab_pin.sym} 1120 2030 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2000 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {as Nup_mergepb} 1080 2045 0 0 0.15 0.15 {}
C {nfet.sym} 1320 2000 0 0 {name=Ndn_mergena model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 1970 0 1 {name=l241 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 1300 2000 0 0 {name=l242 sig_type=std_logic lab=dn_n}
C {lab_pin.sym} 1340 2030 0 1 {name=l243 sig_type=std_logic lab=dn_merge_x}
C {lab_pin.sym} 1340 2000 0 1 {name=l244 sig_type=std_logic lab=vss}
T {as Nup_mergena} 1300 2045 0 0 0.15 0.15 {}
C {nfet.sym} 0 2200 0 0 {name=Ndn_mergenb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2170 0 1 {name=l245 sig_type=std_logic lab=dn_merge_x}
C {lab_pin.sym} -20 2200 0 0 {name=l246 sig_type=std_logic lab=dn_keep}
C {lab_pin.sym} 20 2230 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l248 sig_type=std_logic lab=vss}
T {as Nup_mergenb} -20 2245 0 0 0.15 0.15 {}
C {pfet.sym} 220 2200 0 0 {name=Ndn_ap model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 2170 0 1 {name=l249 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 200 2200 0 0 {name=l250 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 240 2230 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 2200 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {as Nup_ap} 200 2245 0 0 0.15 0.15 {}
C {nfet.sym} 440 2200 0 0 {name=Ndn_an model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 2170 0 1 {name=l253 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 420 2200 0 0 {name=l254 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 460 2230 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2200 0 1 {name=l256 sig_type=std_logic lab=vss}
T {as Nup_ap} 420 2245 0 0 0.15 0.15 {}
C {nfet.sym} 660 2200 0 0 {name=Ndn_passn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 2170 0 1 {name=l257 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 640 2200 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 2230 0 1 {name=l259 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 680 2200 0 1 {name=l260 sig_type=std_logic lab=vss}
T {as Nup_passn} 640 2245 0 0 0.15 0.15 {}
C {pfet.sym} 880 2200 0 0 {name=Ndn_passp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 2170 0 1 {name=l261 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 860 2200 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2230 0 1 {name=l263 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 900 2200 0 1 {name=l264 sig_type=std_logic lab=vdd}
T {as Nup_passn} 860 2245 0 0 0.15 0.15 {}
C {pfet.sym} 1100 2200 0 0 {name=Ndn_outp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1120 2170 0 1 {name=l265 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1080 2200 0 0 {name=l266 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 1120 2230 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2200 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {as Nup_outp} 1080 2245 0 0 0.15 0.15 {}
C {nfet.sym} 1320 2200 0 0 {name=Ndn_outn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1340 2170 0 1 {name=l269 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 2200 0 0 {name=l270 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 1340 2230 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2200 0 1 {name=l272 sig_type=std_logic lab=vss}
T {as Nup_outp} 1300 2245 0 0 0.15 0.15 {}
C {pfet.sym} 0 2400 0 0 {name=Ndnb_outp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2370 0 1 {name=l273 sig_type=std_logic lab=dnb}
C {lab_pin.sym} -20 2400 0 0 {name=l274 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 20 2430 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {as Nup_outp} -20 2445 0 0 0.15 0.15 {}
C {nfet.sym} 220 2400 0 0 {name=Ndnb_outn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 240 2370 0 1 {name=l277 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 200 2400 0 0 {name=l278 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 240 2430 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 2400 0 1 {name=l280 sig_type=std_logic lab=vss}
T {as Nup_outp} 200 2445 0 0 0.15 0.15 {}
C {code_shown.sym} -700 0 0 0 {name=wire_load only_toplevel=false value="cw_up_arm_s up_arm_s vss \{cwire\}
cw_up_arm up_arm vss \{cwire\}
cw_up_arm_k up_arm_k vss \{cwire\}
cw_up_n up_n vss \{cwire\}
cw_up_n_x up_n_x vss \{cwire\}
cw_up_q up_q vss \{cwire\}
cw_dn_arm_s dn_arm_s vss \{cwire\}
cw_dn_arm dn_arm vss \{cwire\}
cw_dn_arm_k dn_arm_k vss \{cwire\}
cw_dn_n dn_n vss \{cwire\}
cw_dn_n_x dn_n_x vss \{cwire\}
cw_dn_q dn_q vss \{cwire\}
cw_both_p both_p vss \{cwire\}
cw_both both vss \{cwire\}
cw_delay delay vss \{cwire\}
cw_reset reset vss \{cwire\}
cw_reset_x reset_x vss \{cwire\}
cw_enb enb vss \{cwire\}
cw_up_keep up_keep vss \{cwire\}
cw_up_gate_x up_gate_x vss \{cwire\}
cw_up_t up_t vss \{cwire\}
cw_up_merge_x up_merge_x vss \{cwire\}
cw_up_a up_a vss \{cwire\}
cw_up_b up_b vss \{cwire\}
cw_dn_keep dn_keep vss \{cwire\}
cw_dn_gate_x dn_gate_x vss \{cwire\}
cw_dn_t dn_t vss \{cwire\}
cw_dn_merge_x dn_merge_x vss \{cwire\}
cw_dn_a dn_a vss \{cwire\}
cw_dn_b dn_b vss \{cwire\}"}
