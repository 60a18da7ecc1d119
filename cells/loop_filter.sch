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
C {ipin.sym} -300 160 0 0 {name=p5 lab=sample}
C {ipin.sym} -300 200 0 0 {name=p6 lab=cal_force}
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
C {lab_pin.sym} 880 230 0 1 {name=l14 sig_type=std_logic lab=integral}
C {capa.sym} 1100 200 0 0 {name=C1 value="\{330p*cscale\}" m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l15 sig_type=std_logic lab=integral}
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
C {pfet.sym} 880 600 0 0 {name=Nforcep model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 900 570 0 1 {name=l53 sig_type=std_logic lab=force_high}
C {lab_pin.sym} 860 600 0 0 {name=l54 sig_type=std_logic lab=force_b}
C {lab_pin.sym} 900 630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {divider switches, wide so the resistors set R1/8} 860 645 0 0 0.15 0.15 {}
C {res.sym} 1100 600 0 0 {name=Rforce_high value="\{0.8k*rscale\}" m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l57 sig_type=std_logic lab=force_high}
C {lab_pin.sym} 1100 630 0 1 {name=l58 sig_type=std_logic lab=filter}
T {each branch with its switch is about 1k, two in parallel give R1/8 at mid-supply} 1080 645 0 0 0.15 0.15 {}
C {res.sym} 0 800 0 0 {name=Rforce_low value="\{0.8k*rscale\}" m=1}
C {lab_pin.sym} 0 770 0 0 {name=l59 sig_type=std_logic lab=filter}
C {lab_pin.sym} 0 830 0 1 {name=l60 sig_type=std_logic lab=force_low}
C {nfet.sym} 220 800 0 0 {name=Nforcen model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 240 770 0 1 {name=l61 sig_type=std_logic lab=force_low}
C {lab_pin.sym} 200 800 0 0 {name=l62 sig_type=std_logic lab=cal_force}
C {lab_pin.sym} 240 830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l64 sig_type=std_logic lab=vss}
C {code_shown.sym} -300 320 0 0 {name=wire_load only_toplevel=false value="cw_filter filter vss \{cwire\}
cw_integral integral vss \{cwire\}
cw_vctrl vctrl vss \{cwire\}
cw_close_x close_x vss \{cwire\}
cw_close_b close_b vss \{cwire\}
cw_close close vss \{cwire\}
cw_force_b force_b vss \{cwire\}
cw_force_high force_high vss \{cwire\}
cw_force_low force_low vss \{cwire\}"}
