v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=in}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -100 0 0 {name=Ninp model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {eight fins: four times the first cut, which halves the sigma of threshold mismatch; on the ring, ten times the first cut, this is 0.4 of the first cut's share of the node load} 60 -110 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=Ninn model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {three times the pull-up: the starved ring swings between rails near 0.07 and 0.52 V at tt, so the input switches near their middle, not mid-supply} 60 90 0 0 0.15 0.15 {}
C {pfet.sym} 500 -100 0 0 {name=Noutp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 520 -130 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -100 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 -70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {sixteen fins: four times the first cut for mismatch, as the input; fan-out of 1.5 into the spine's first driver, under one into a flop clock pin} 560 -110 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=Noutn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 520 70 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 100 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches the pull-up} 560 90 0 0 0.15 0.15 {}
C {code_shown.sym} -200 300 0 0 {name=wire_loads only_toplevel=false value="cw_mid mid vss \{cwire\}
cw_out out vss \{cwire\}"}
