v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {opin.sym} -300 120 0 0 {name=p4 lab=iref_cp}
C {opin.sym} -300 160 0 0 {name=p5 lab=iref_ring}
C {nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=100n nfin=8}
C {lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit device, 1.25 uA per fin, near weak inversion} -20 245 0 0 0.15 0.15 {}
C {nfet.sym} 220 200 0 0 {name=N2 model=nmos_lvt l=100n nfin=64}
C {lab_pin.sym} 240 170 0 1 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} 200 200 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 240 230 0 1 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 240 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {8 times N1, so R1 sets the current} 200 245 0 0 0.15 0.15 {}
C {res.sym} 440 200 0 0 {name=R1 value="\{8.4k*rscale\}" m=1}
C {lab_pin.sym} 440 170 0 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 440 230 0 1 {name=l10 sig_type=std_logic lab=vss}
T {10 uA at tt, scales with rscale} 420 245 0 0 0.15 0.15 {}
C {pfet.sym} 660 200 0 0 {name=N3 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 680 170 0 1 {name=l11 sig_type=std_logic lab=vn}
C {lab_pin.sym} 640 200 0 0 {name=l12 sig_type=std_logic lab=vp}
C {lab_pin.sym} 680 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {mirror, low current density keeps two gate drops under 0.665 V, 100 nm for output resistance} 640 245 0 0 0.15 0.15 {}
C {pfet.sym} 880 200 0 0 {name=N4 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 900 170 0 1 {name=l15 sig_type=std_logic lab=vp}
C {lab_pin.sym} 860 200 0 0 {name=l16 sig_type=std_logic lab=vp}
C {lab_pin.sym} 900 230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {diode of the mirror} 860 245 0 0 0.15 0.15 {}
C {pfet.sym} 1100 200 0 0 {name=N5 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 1120 170 0 1 {name=l19 sig_type=std_logic lab=iref_cp}
C {lab_pin.sym} 1080 200 0 0 {name=l20 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1120 230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {1:1 output to the pump} 1080 245 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=N6 model=pmos_lvt l=100n nfin=8}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=iref_ring}
C {lab_pin.sym} -20 400 0 0 {name=l24 sig_type=std_logic lab=vp}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {1:1 output to the ring} -20 445 0 0 0.15 0.15 {}
C {pfet.sym} 220 400 0 0 {name=N7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 370 0 1 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 200 400 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 240 430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 400 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {enable inverter} 200 445 0 0 0.15 0.15 {}
C {nfet.sym} 440 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 370 0 1 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 400 0 1 {name=l34 sig_type=std_logic lab=vss}
C {pfet.sym} 660 400 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 370 0 1 {name=l35 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 400 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 680 430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 400 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {off: mirror gates to vdd} 640 445 0 0 0.15 0.15 {}
C {nfet.sym} 880 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 370 0 1 {name=l39 sig_type=std_logic lab=vn}
C {lab_pin.sym} 860 400 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 430 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 400 0 1 {name=l42 sig_type=std_logic lab=vss}
T {off: core gate to vss} 860 445 0 0 0.15 0.15 {}
C {pfet.sym} 1100 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1120 370 0 1 {name=l43 sig_type=std_logic lab=su}
C {lab_pin.sym} 1080 400 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {start-up disabled when en is low} 1080 445 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=N12 model=pmos_lvt l=200n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l47 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 630 0 1 {name=l49 sig_type=std_logic lab=su}
C {lab_pin.sym} 20 600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {weak pull-up, so st falls once vn nears 0.2 V} -20 645 0 0 0.15 0.15 {}
C {nfet.sym} 220 600 0 0 {name=N13 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 240 570 0 1 {name=l51 sig_type=std_logic lab=st}
C {lab_pin.sym} 200 600 0 0 {name=l52 sig_type=std_logic lab=vn}
C {lab_pin.sym} 240 630 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {strong sense of vn} 200 645 0 0 0.15 0.15 {}
C {nfet.sym} 440 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 460 570 0 1 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=enb}
C {lab_pin.sym} 460 630 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l58 sig_type=std_logic lab=vss}
C {nfet.sym} 660 600 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 680 570 0 1 {name=l59 sig_type=std_logic lab=vp}
C {lab_pin.sym} 640 600 0 0 {name=l60 sig_type=std_logic lab=st}
C {lab_pin.sym} 680 630 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l62 sig_type=std_logic lab=vss}
T {start-up kick into the mirror} 640 645 0 0 0.15 0.15 {}
C {code_shown.sym} -300 280 0 0 {name=wire_load only_toplevel=false value="cw_vn vn vss \{cwire\}
cw_vp vp vss \{cwire\}
cw_rs rs vss \{cwire\}
cw_enb enb vss \{cwire\}
cw_su su vss \{cwire\}
cw_st st vss \{cwire\}
cw_iref_cp iref_cp vss \{cwire\}
cw_iref_ring iref_ring vss \{cwire\}"}
