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
C {DFFHQNx1_ASAP7_75t_L.sym} 0 200 0 0 {name=xcapture}
C {lab_pin.sym} 0 260 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 140 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 180 0 0 {name=l3 sig_type=std_logic lab=ck}
C {lab_pin.sym} -60 200 0 0 {name=l4 sig_type=std_logic lab=div}
C {lab_pin.sym} 60 180 0 1 {name=l5 sig_type=std_logic lab=captured_n}
T {div sampled half a period after its edge} -40 270 0 0 0.15 0.15 {}
C {DFFHQNx1_ASAP7_75t_L.sym} 220 200 0 0 {name=xprevious}
C {lab_pin.sym} 220 260 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 140 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 180 0 0 {name=l8 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 200 0 0 {name=l9 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 280 180 0 1 {name=l10 sig_type=std_logic lab=previous}
C {pfet.sym} 440 200 0 0 {name=Nedge1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 170 0 1 {name=l11 sig_type=std_logic lab=edge_x}
C {lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 460 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {rising-edge detect} 420 245 0 0 0.15 0.15 {}
C {pfet.sym} 660 200 0 0 {name=Nedge2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 170 0 1 {name=l15 sig_type=std_logic lab=edge}
C {lab_pin.sym} 640 200 0 0 {name=l16 sig_type=std_logic lab=previous}
C {lab_pin.sym} 680 230 0 1 {name=l17 sig_type=std_logic lab=edge_x}
C {lab_pin.sym} 680 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {nfet.sym} 880 200 0 0 {name=Nedge3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 170 0 1 {name=l19 sig_type=std_logic lab=edge}
C {lab_pin.sym} 860 200 0 0 {name=l20 sig_type=std_logic lab=captured_n}
C {lab_pin.sym} 900 230 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {nfet.sym} 1100 200 0 0 {name=Nedge4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 170 0 1 {name=l23 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1080 200 0 0 {name=l24 sig_type=std_logic lab=previous}
C {lab_pin.sym} 1120 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {DFFHQNx1_ASAP7_75t_L.sym} 0 400 0 0 {name=xfire}
C {lab_pin.sym} 0 460 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 340 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 380 0 0 {name=l29 sig_type=std_logic lab=ck}
C {lab_pin.sym} -60 400 0 0 {name=l30 sig_type=std_logic lab=edge}
C {lab_pin.sym} 60 380 0 1 {name=l31 sig_type=std_logic lab=fire_n}
T {both fire edges come from this flop, so the width is one period} -40 470 0 0 0.15 0.15 {}
C {DFFHQNx1_ASAP7_75t_L.sym} 220 400 0 0 {name=xwait}
C {lab_pin.sym} 220 460 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 340 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 380 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 400 0 0 {name=l35 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 280 380 0 1 {name=l36 sig_type=std_logic lab=waited}
C {DFFHQNx1_ASAP7_75t_L.sym} 440 400 0 0 {name=xsample}
C {lab_pin.sym} 440 460 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 340 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 380 0 0 {name=l39 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 400 0 0 {name=l40 sig_type=std_logic lab=waited}
C {lab_pin.sym} 500 380 0 1 {name=l41 sig_type=std_logic lab=sample_n}
C {pfet.sym} 660 400 0 0 {name=Nenb1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 370 0 1 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 640 400 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 430 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 400 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {nfet.sym} 880 400 0 0 {name=Nenb2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 370 0 1 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 400 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 900 430 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l49 sig_type=std_logic lab=vss}
C {pfet.sym} 1100 400 0 0 {name=Nfire1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1120 370 0 1 {name=l50 sig_type=std_logic lab=fire_x}
C {lab_pin.sym} 1080 400 0 0 {name=l51 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 1120 430 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {P/N ratio sets equal rise and fall delay, so the width stays one period} 1080 445 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=Nfire2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 1 {name=l54 sig_type=std_logic lab=fire}
C {lab_pin.sym} -20 600 0 0 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l56 sig_type=std_logic lab=fire_x}
C {lab_pin.sym} 20 600 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {nfet.sym} 220 600 0 0 {name=Nfire3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 570 0 1 {name=l58 sig_type=std_logic lab=fire}
C {lab_pin.sym} 200 600 0 0 {name=l59 sig_type=std_logic lab=fire_n}
C {lab_pin.sym} 240 630 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l61 sig_type=std_logic lab=vss}
C {nfet.sym} 440 600 0 0 {name=Nfire4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 570 0 1 {name=l62 sig_type=std_logic lab=fire}
C {lab_pin.sym} 420 600 0 0 {name=l63 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 630 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l65 sig_type=std_logic lab=vss}
T {en low holds the output low} 420 645 0 0 0.15 0.15 {}
C {pfet.sym} 660 600 0 0 {name=Nsample1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 570 0 1 {name=l66 sig_type=std_logic lab=sample_x}
C {lab_pin.sym} 640 600 0 0 {name=l67 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 680 630 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 600 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {pfet.sym} 880 600 0 0 {name=Nsample2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 570 0 1 {name=l70 sig_type=std_logic lab=sample}
C {lab_pin.sym} 860 600 0 0 {name=l71 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 630 0 1 {name=l72 sig_type=std_logic lab=sample_x}
C {lab_pin.sym} 900 600 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {nfet.sym} 1100 600 0 0 {name=Nsample3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 570 0 1 {name=l74 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1080 600 0 0 {name=l75 sig_type=std_logic lab=sample_n}
C {lab_pin.sym} 1120 630 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l77 sig_type=std_logic lab=vss}
C {nfet.sym} 0 800 0 0 {name=Nsample4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l78 sig_type=std_logic lab=sample}
C {lab_pin.sym} -20 800 0 0 {name=l79 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 830 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l81 sig_type=std_logic lab=vss}
T {en low holds the output low} -20 845 0 0 0.15 0.15 {}
C {code_shown.sym} -300 360 0 0 {name=wire_load only_toplevel=false value="cw_captured_n captured_n vss \{cwire\}
cw_previous previous vss \{cwire\}
cw_edge_x edge_x vss \{cwire\}
cw_edge edge vss \{cwire\}
cw_fire_n fire_n vss \{cwire\}
cw_waited waited vss \{cwire\}
cw_sample_n sample_n vss \{cwire\}
cw_enb enb vss \{cwire\}
cw_fire_x fire_x vss \{cwire\}
cw_sample_x sample_x vss \{cwire\}
cw_fire fire vss \{cwire\}
cw_sample sample vss \{cwire\}"}
