v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -190 0 0 {name=p4 lab=inb}
C {opin.sym} -300 -220 0 0 {name=p5 lab=out}
C {opin.sym} -300 -190 0 0 {name=p6 lab=outb}
C {pfet.sym} 0 -100 0 0 {name=N2 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 200 -100 0 0 {name=N4 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 220 -130 0 0 {name=l9 sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 220 -70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {nfet.sym} 200 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 220 -30 0 0 {name=l13 sig_type=std_logic lab=outb}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=inb}
C {lab_pin.sym} 220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 400 -100 0 0 {name=N6 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 420 -130 0 0 {name=l17 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 -100 0 0 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=outb}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {pfet.sym} 600 -100 0 0 {name=N8 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 -130 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l26 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 -70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {nfet.sym} 600 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {main inverters: one unit of a spine stage, the first driver; spine_repeater_double and spine_repeater_quad are two and four units in one device. 24 fins keep the first stage a fanout of 1.5 on the 16-fin ckbuf} 0 60 0 0 0.2 0.2 {}
T {cross-coupled pair at half the main size: pulls out and outb to a common crossing, so duty cycle follows the rising edges without trim} 400 60 0 0 0.2 0.2 {}
C {code_shown.sym} 0 150 0 0 {name=s1 only_toplevel=false value="cwout out vss \{cwire\}
cwoutb outb vss \{cwire\}"}
