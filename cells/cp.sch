v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_iref lab=iref}
C {ipin.sym} -400 120 0 0 {name=p_icp7 lab=icp7}
C {ipin.sym} -400 160 0 0 {name=p_icp6 lab=icp6}
C {ipin.sym} -400 200 0 0 {name=p_icp5 lab=icp5}
C {ipin.sym} -400 240 0 0 {name=p_icp4 lab=icp4}
C {ipin.sym} -400 280 0 0 {name=p_icp3 lab=icp3}
C {ipin.sym} -400 320 0 0 {name=p_icp2 lab=icp2}
C {ipin.sym} -400 360 0 0 {name=p_icp1 lab=icp1}
C {ipin.sym} -400 400 0 0 {name=p_icp0 lab=icp0}
C {ipin.sym} -400 440 0 0 {name=p_up lab=up}
C {ipin.sym} -400 480 0 0 {name=p_upb lab=upb}
C {ipin.sym} -400 520 0 0 {name=p_dn lab=dn}
C {ipin.sym} -400 560 0 0 {name=p_dnb lab=dnb}
C {iopin.sym} -400 600 0 0 {name=p_out lab=out}
C {iopin.sym} -400 640 0 0 {name=p_dump lab=dump}
C {opin.sym} -400 680 0 0 {name=p_vbn lab=vbn}
C {nfet.sym} 0 0 0 0 {name=Nreference model=nmos_lvt l=40n nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l20 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l21 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l23 lab=vss}
T {10 uA reference at 1 uA per fin, 40 nm for mirror accuracy} 60 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 140 0 0 {name=Nleg0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 110 0 0 {name=l26 lab=leg0}
C {lab_pin.sym} -20 140 0 1 {name=l27 lab=iref}
C {lab_pin.sym} 20 170 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l29 lab=vss}
T {code bit 0, 1 uA} 60 130 0 0 0.2 0.2 {}
C {nfet.sym} 0 280 0 0 {name=Nleg1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=leg1}
C {lab_pin.sym} -20 280 0 1 {name=l33 lab=iref}
C {lab_pin.sym} 20 310 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l35 lab=vss}
T {code bit 1, 2 uA} 60 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 420 0 0 {name=Nleg2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 390 0 0 {name=l38 lab=leg2}
C {lab_pin.sym} -20 420 0 1 {name=l39 lab=iref}
C {lab_pin.sym} 20 450 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=l41 lab=vss}
T {code bit 2, 4 uA} 60 410 0 0 0.2 0.2 {}
C {nfet.sym} 0 560 0 0 {name=Nleg3 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 530 0 0 {name=l44 lab=leg3}
C {lab_pin.sym} -20 560 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 20 590 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l47 lab=vss}
T {code bit 3, 8 uA} 60 550 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=Nleg4 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 670 0 0 {name=l50 lab=leg4}
C {lab_pin.sym} -20 700 0 1 {name=l51 lab=iref}
C {lab_pin.sym} 20 730 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l53 lab=vss}
T {code bit 4, 16 uA} 60 690 0 0 0.2 0.2 {}
C {nfet.sym} 0 840 0 0 {name=Nleg5 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 20 810 0 0 {name=l56 lab=leg5}
C {lab_pin.sym} -20 840 0 1 {name=l57 lab=iref}
C {lab_pin.sym} 20 870 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l59 lab=vss}
T {code bit 5, 32 uA} 60 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 980 0 0 {name=Nleg6 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 20 950 0 0 {name=l62 lab=leg6}
C {lab_pin.sym} -20 980 0 1 {name=l63 lab=iref}
C {lab_pin.sym} 20 1010 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 20 980 0 0 {name=l65 lab=vss}
T {code bit 6, 64 uA} 60 970 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=Nleg7 model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 20 1090 0 0 {name=l68 lab=leg7}
C {lab_pin.sym} -20 1120 0 1 {name=l69 lab=iref}
C {lab_pin.sym} 20 1150 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l71 lab=vss}
T {code bit 7, 128 uA} 60 1110 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Ncode0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 -30 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 580 0 0 1 {name=l75 lab=icp0}
C {lab_pin.sym} 620 30 0 0 {name=l76 lab=leg0}
C {lab_pin.sym} 620 0 0 0 {name=l77 lab=vss}
T {code switch, scaled with its leg} 660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 140 0 0 {name=Ncode1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 110 0 0 {name=l80 lab=pgate}
C {lab_pin.sym} 580 140 0 1 {name=l81 lab=icp1}
C {lab_pin.sym} 620 170 0 0 {name=l82 lab=leg1}
C {lab_pin.sym} 620 140 0 0 {name=l83 lab=vss}
T {code switch, scaled with its leg} 660 130 0 0 0.2 0.2 {}
C {nfet.sym} 600 280 0 0 {name=Ncode2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 620 250 0 0 {name=l86 lab=pgate}
C {lab_pin.sym} 580 280 0 1 {name=l87 lab=icp2}
C {lab_pin.sym} 620 310 0 0 {name=l88 lab=leg2}
C {lab_pin.sym} 620 280 0 0 {name=l89 lab=vss}
T {code switch, scaled with its leg} 660 270 0 0 0.2 0.2 {}
C {nfet.sym} 600 420 0 0 {name=Ncode3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 390 0 0 {name=l92 lab=pgate}
C {lab_pin.sym} 580 420 0 1 {name=l93 lab=icp3}
C {lab_pin.sym} 620 450 0 0 {name=l94 lab=leg3}
C {lab_pin.sym} 620 420 0 0 {name=l95 lab=vss}
T {code switch, scaled with its leg} 660 410 0 0 0.2 0.2 {}
C {nfet.sym} 600 560 0 0 {name=Ncode4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 530 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 580 560 0 1 {name=l99 lab=icp4}
C {lab_pin.sym} 620 590 0 0 {name=l100 lab=leg4}
C {lab_pin.sym} 620 560 0 0 {name=l101 lab=vss}
T {code switch, scaled with its leg} 660 550 0 0 0.2 0.2 {}
C {nfet.sym} 600 700 0 0 {name=Ncode5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 670 0 0 {name=l104 lab=pgate}
C {lab_pin.sym} 580 700 0 1 {name=l105 lab=icp5}
C {lab_pin.sym} 620 730 0 0 {name=l106 lab=leg5}
C {lab_pin.sym} 620 700 0 0 {name=l107 lab=vss}
T {code switch, scaled with its leg} 660 690 0 0 0.2 0.2 {}
C {nfet.sym} 600 840 0 0 {name=Ncode6 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 620 810 0 0 {name=l110 lab=pgate}
C {lab_pin.sym} 580 840 0 1 {name=l111 lab=icp6}
C {lab_pin.sym} 620 870 0 0 {name=l112 lab=leg6}
C {lab_pin.sym} 620 840 0 0 {name=l113 lab=vss}
T {code switch, scaled with its leg} 660 830 0 0 0.2 0.2 {}
C {nfet.sym} 600 980 0 0 {name=Ncode7 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 620 950 0 0 {name=l116 lab=pgate}
C {lab_pin.sym} 580 980 0 1 {name=l117 lab=icp7}
C {lab_pin.sym} 620 1010 0 0 {name=l118 lab=leg7}
C {lab_pin.sym} 620 980 0 0 {name=l119 lab=vss}
T {code switch, scaled with its leg} 660 970 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Npmaster model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1220 -30 0 0 {name=l122 lab=pgate}
C {lab_pin.sym} 1180 0 0 1 {name=l123 lab=pgate}
C {lab_pin.sym} 1220 30 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l125 lab=vdd}
T {PMOS master, Icp/128 per fin} 1260 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1200 140 0 0 {name=Npcopy model=pmos_lvt l=40n nfin=128}
C {lab_pin.sym} 1220 110 0 0 {name=l128 lab=master}
C {lab_pin.sym} 1180 140 0 1 {name=l129 lab=pgate}
C {lab_pin.sym} 1220 170 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1220 140 0 0 {name=l131 lab=vdd}
T {copies Icp into the NMOS master} 1260 130 0 0 0.2 0.2 {}
C {nfet.sym} 1200 280 0 0 {name=Nmaster model=nmos_lvt l=2400n nfin=768}
C {lab_pin.sym} 1220 250 0 0 {name=l134 lab=master}
C {lab_pin.sym} 1180 280 0 1 {name=l135 lab=master}
C {lab_pin.sym} 1220 310 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l137 lab=vss}
T {NMOS master, 64 DAC units of 12 fins at 2.4 um: long units leave weak inversion, about 1% current sigma a unit at tt, and keep 0.51 V of gate at 2.5 uA a unit at ss} 1260 270 0 0 0.2 0.2 {}
C {res.sym} 1000 280 0 0 {name=Rvbn value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1000 250 0 0 {name=l408 lab=master}
C {lab_pin.sym} 1000 310 0 0 {name=l409 lab=vbn}
T {with Cvbn a 10 us pole: keeps the master's and bias chain's noise off DN and the DAC above 100 kHz} 700 240 0 0 0.2 0.2 {}
C {capa.sym} 1000 420 0 0 {name=Cvbn m=1 value="\{100p*cscale\}"}
C {lab_pin.sym} 1000 390 0 0 {name=l410 lab=vbn}
C {lab_pin.sym} 1000 450 0 0 {name=l411 lab=vss}
T {large C and small R: the resistor's own noise falls as 1 over sqrt(R) C above the pole} 700 400 0 0 0.2 0.2 {}
C {nfet.sym} 1200 420 0 0 {name=Ndown model=nmos_lvt l=2400n nfin=768}
C {lab_pin.sym} 1220 390 0 0 {name=l140 lab=downsource}
C {lab_pin.sym} 1180 420 0 1 {name=l141 lab=vbn}
C {lab_pin.sym} 1220 450 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=l143 lab=vss}
T {DN source, 1:1 with master, so DN matches the DAC's units} 1260 410 0 0 0.2 0.2 {}
C {nfet.sym} 1200 560 0 0 {name=Ndownout model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1220 530 0 0 {name=l146 lab=out}
C {lab_pin.sym} 1180 560 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 1220 590 0 0 {name=l148 lab=downsource}
C {lab_pin.sym} 1220 560 0 0 {name=l149 lab=vss}
T {DN switch, low drop at 215 uA} 1260 550 0 0 0.2 0.2 {}
C {nfet.sym} 1200 700 0 0 {name=Ndowndump model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1220 670 0 0 {name=l152 lab=dump}
C {lab_pin.sym} 1180 700 0 1 {name=l153 lab=dnb}
C {lab_pin.sym} 1220 730 0 0 {name=l154 lab=downsource}
C {lab_pin.sym} 1220 700 0 0 {name=l155 lab=vss}
T {same as DN switch} 1260 690 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=Npup model=pmos_lvt l=160n nfin=256}
C {lab_pin.sym} 1820 -30 0 0 {name=l158 lab=upsource}
C {lab_pin.sym} 1780 0 0 1 {name=l159 lab=vbpup}
C {lab_pin.sym} 1820 30 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l161 lab=vdd}
T {UP source, gate set by the replica loop through Rvbp; 160 nm so that it matches its replica to about 2% under mismatch, where 40 nm gave 7%, and 256 fins to keep its compliance at 0.5 V at ss} 1860 -10 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=Rvbp value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l412 lab=vbp}
C {lab_pin.sym} 1600 30 0 0 {name=l413 lab=vbpup}
T {outside the replica loop, which holds only the DC match: with Cvbp a 10 us pole on the amplifier's and bias chain's noise} 1300 -60 0 0 0.2 0.2 {}
C {capa.sym} 1600 140 0 0 {name=Cvbp m=1 value="\{100p*cscale\}"}
C {lab_pin.sym} 1600 110 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 1600 170 0 0 {name=l415 lab=vbpup}
T {to vdd, so the UP gate follows the supply as its source does} 1300 100 0 0 0.2 0.2 {}
C {pfet.sym} 1800 140 0 0 {name=Npupout model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 110 0 0 {name=l164 lab=out}
C {lab_pin.sym} 1780 140 0 1 {name=l165 lab=upb}
C {lab_pin.sym} 1820 170 0 0 {name=l166 lab=upsource}
C {lab_pin.sym} 1820 140 0 0 {name=l167 lab=vdd}
T {UP switch, low drop for headroom at 0.5 V} 1860 130 0 0 0.2 0.2 {}
C {pfet.sym} 1800 280 0 0 {name=Npupdump model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1820 250 0 0 {name=l170 lab=dump}
C {lab_pin.sym} 1780 280 0 1 {name=l171 lab=up}
C {lab_pin.sym} 1820 310 0 0 {name=l172 lab=upsource}
C {lab_pin.sym} 1820 280 0 0 {name=l173 lab=vdd}
T {same as UP switch} 1860 270 0 0 0.2 0.2 {}
C {pfet.sym} 1800 420 0 0 {name=Npreplica model=pmos_lvt l=160n nfin=64}
C {lab_pin.sym} 1820 390 0 0 {name=l176 lab=replicaup}
C {lab_pin.sym} 1780 420 0 1 {name=l177 lab=vbp}
C {lab_pin.sym} 1820 450 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1820 420 0 0 {name=l179 lab=vdd}
T {replica of UP at one quarter, sized with it} 1860 410 0 0 0.2 0.2 {}
C {pfet.sym} 1800 560 0 0 {name=Npreplicaswitch model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 530 0 0 {name=l182 lab=replica}
C {lab_pin.sym} 1780 560 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1820 590 0 0 {name=l184 lab=replicaup}
C {lab_pin.sym} 1820 560 0 0 {name=l185 lab=vdd}
T {replica of the UP switch, always on} 1860 550 0 0 0.2 0.2 {}
C {nfet.sym} 1800 700 0 0 {name=Nreplicaswitch model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 670 0 0 {name=l188 lab=replica}
C {lab_pin.sym} 1780 700 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1820 730 0 0 {name=l190 lab=replicadown}
C {lab_pin.sym} 1820 700 0 0 {name=l191 lab=vss}
T {replica of the DN switch, always on} 1860 690 0 0 0.2 0.2 {}
C {nfet.sym} 1800 840 0 0 {name=Nreplica model=nmos_lvt l=2400n nfin=192}
C {lab_pin.sym} 1820 810 0 0 {name=l194 lab=replicadown}
C {lab_pin.sym} 1780 840 0 1 {name=l195 lab=vbn}
C {lab_pin.sym} 1820 870 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1820 840 0 0 {name=l197 lab=vss}
T {replica of DN at one quarter} 1860 830 0 0 0.2 0.2 {}
C {capa.sym} 1800 980 0 0 {name=Creplica m=1 value="\{2p*cscale\}"}
C {lab_pin.sym} 1800 950 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 1800 1010 0 0 {name=l201 lab=vbp}
T {dominant pole of the replica loop} 1840 970 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=Nreplicatailn model=nmos_lvt l=2400n nfin=12}
C {lab_pin.sym} 2420 -30 0 0 {name=l204 lab=replicatailn}
C {lab_pin.sym} 2380 0 0 1 {name=l205 lab=vbn}
C {lab_pin.sym} 2420 30 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l207 lab=vss}
T {replica amplifier tail, one DAC unit, Icp/64} 2460 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 140 0 0 {name=Nreplicaminusn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 110 0 0 {name=l210 lab=replicaloadp1}
C {lab_pin.sym} 2380 140 0 1 {name=l211 lab=out}
C {lab_pin.sym} 2420 170 0 0 {name=l212 lab=replicatailn}
C {lab_pin.sym} 2420 140 0 0 {name=l213 lab=vss}
T {NMOS pair, works above about 0.3 V} 2460 130 0 0 0.2 0.2 {}
C {nfet.sym} 2400 280 0 0 {name=Nreplicaplusn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 250 0 0 {name=l216 lab=replicaloadp2}
C {lab_pin.sym} 2380 280 0 1 {name=l217 lab=replica}
C {lab_pin.sym} 2420 310 0 0 {name=l218 lab=replicatailn}
C {lab_pin.sym} 2420 280 0 0 {name=l219 lab=vss}
C {pfet.sym} 2400 420 0 0 {name=Nreplicaloadp1 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 390 0 0 {name=l221 lab=replicaloadp1}
C {lab_pin.sym} 2380 420 0 1 {name=l222 lab=replicaloadp1}
C {lab_pin.sym} 2420 450 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2420 420 0 0 {name=l224 lab=vdd}
T {diode load, low impedance} 2460 410 0 0 0.2 0.2 {}
C {pfet.sym} 2400 560 0 0 {name=Nreplicaloadp2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 530 0 0 {name=l227 lab=replicaloadp2}
C {lab_pin.sym} 2380 560 0 1 {name=l228 lab=replicaloadp2}
C {lab_pin.sym} 2420 590 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2420 560 0 0 {name=l230 lab=vdd}
C {pfet.sym} 2400 700 0 0 {name=Nreplicasourcen model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 670 0 0 {name=l232 lab=vbp}
C {lab_pin.sym} 2380 700 0 1 {name=l233 lab=replicaloadp2}
C {lab_pin.sym} 2420 730 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 2420 700 0 0 {name=l235 lab=vdd}
T {sources 2 times the plus current} 2460 690 0 0 0.2 0.2 {}
C {pfet.sym} 2400 840 0 0 {name=Nreplicafoldp model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 810 0 0 {name=l238 lab=replicafoldn}
C {lab_pin.sym} 2380 840 0 1 {name=l239 lab=replicaloadp1}
C {lab_pin.sym} 2420 870 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 2420 840 0 0 {name=l241 lab=vdd}
C {nfet.sym} 2400 980 0 0 {name=Nreplicafoldn model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 950 0 0 {name=l243 lab=replicafoldn}
C {lab_pin.sym} 2380 980 0 1 {name=l244 lab=replicafoldn}
C {lab_pin.sym} 2420 1010 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2420 980 0 0 {name=l246 lab=vss}
C {nfet.sym} 2400 1120 0 0 {name=Nreplicasinkn model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 1090 0 0 {name=l248 lab=vbp}
C {lab_pin.sym} 2380 1120 0 1 {name=l249 lab=replicafoldn}
C {lab_pin.sym} 2420 1150 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 2420 1120 0 0 {name=l251 lab=vss}
T {sinks 2 times the minus current} 2460 1110 0 0 0.2 0.2 {}
C {pfet.sym} 3000 0 0 0 {name=Nreplicatailp model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 3020 -30 0 0 {name=l254 lab=replicatailp}
C {lab_pin.sym} 2980 0 0 1 {name=l255 lab=pgate}
C {lab_pin.sym} 3020 30 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l257 lab=vdd}
T {replica amplifier tail, Icp times 2/128} 3060 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3000 140 0 0 {name=Nreplicaminusp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 110 0 0 {name=l260 lab=replicaloadn1}
C {lab_pin.sym} 2980 140 0 1 {name=l261 lab=out}
C {lab_pin.sym} 3020 170 0 0 {name=l262 lab=replicatailp}
C {lab_pin.sym} 3020 140 0 0 {name=l263 lab=vdd}
T {PMOS pair, works below about 0.35 V} 3060 130 0 0 0.2 0.2 {}
C {pfet.sym} 3000 280 0 0 {name=Nreplicaplusp model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3020 250 0 0 {name=l266 lab=replicaloadn2}
C {lab_pin.sym} 2980 280 0 1 {name=l267 lab=replica}
C {lab_pin.sym} 3020 310 0 0 {name=l268 lab=replicatailp}
C {lab_pin.sym} 3020 280 0 0 {name=l269 lab=vdd}
C {nfet.sym} 3000 420 0 0 {name=Nreplicaloadn1 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 3020 390 0 0 {name=l271 lab=replicaloadn1}
C {lab_pin.sym} 2980 420 0 1 {name=l272 lab=replicaloadn1}
C {lab_pin.sym} 3020 450 0 0 {name=l273 lab=vss}
C {lab_pin.sym} 3020 420 0 0 {name=l274 lab=vss}
T {diode load, low impedance} 3060 410 0 0 0.2 0.2 {}
C {nfet.sym} 3000 560 0 0 {name=Nreplicaloadn2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 3020 530 0 0 {name=l277 lab=replicaloadn2}
C {lab_pin.sym} 2980 560 0 1 {name=l278 lab=replicaloadn2}
C {lab_pin.sym} 3020 590 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 3020 560 0 0 {name=l280 lab=vss}
C {nfet.sym} 3000 700 0 0 {name=Nreplicasinkp model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3020 670 0 0 {name=l282 lab=vbp}
C {lab_pin.sym} 2980 700 0 1 {name=l283 lab=replicaloadn2}
C {lab_pin.sym} 3020 730 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=l285 lab=vss}
T {sinks 2 times the plus current} 3060 690 0 0 0.2 0.2 {}
C {nfet.sym} 3000 840 0 0 {name=Nreplicafoldn2 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 3020 810 0 0 {name=l288 lab=replicafoldp}
C {lab_pin.sym} 2980 840 0 1 {name=l289 lab=replicaloadn1}
C {lab_pin.sym} 3020 870 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 3020 840 0 0 {name=l291 lab=vss}
C {pfet.sym} 3000 980 0 0 {name=Nreplicafoldp2 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 3020 950 0 0 {name=l293 lab=replicafoldp}
C {lab_pin.sym} 2980 980 0 1 {name=l294 lab=replicafoldp}
C {lab_pin.sym} 3020 1010 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 3020 980 0 0 {name=l296 lab=vdd}
C {pfet.sym} 3000 1120 0 0 {name=Nreplicasourcep model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3020 1090 0 0 {name=l298 lab=vbp}
C {lab_pin.sym} 2980 1120 0 1 {name=l299 lab=replicafoldp}
C {lab_pin.sym} 3020 1150 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 3020 1120 0 0 {name=l301 lab=vdd}
T {sources 2 times the minus current} 3060 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=Nbuffertailn model=nmos_lvt l=2400n nfin=192}
C {lab_pin.sym} 3620 -30 0 0 {name=l304 lab=buffertailn}
C {lab_pin.sym} 3580 0 0 1 {name=l305 lab=vbn}
C {lab_pin.sym} 3620 30 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l307 lab=vss}
T {dump buffer tail, 16 DAC units, Icp/4} 3660 -10 0 0 0.2 0.2 {}
C {nfet.sym} 3600 140 0 0 {name=Nbufferminusn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3620 110 0 0 {name=l310 lab=bufferloadp1}
C {lab_pin.sym} 3580 140 0 1 {name=l311 lab=dump}
C {lab_pin.sym} 3620 170 0 0 {name=l312 lab=buffertailn}
C {lab_pin.sym} 3620 140 0 0 {name=l313 lab=vss}
T {NMOS pair, works above about 0.3 V} 3660 130 0 0 0.2 0.2 {}
C {nfet.sym} 3600 280 0 0 {name=Nbufferplusn model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3620 250 0 0 {name=l316 lab=bufferloadp2}
C {lab_pin.sym} 3580 280 0 1 {name=l317 lab=out}
C {lab_pin.sym} 3620 310 0 0 {name=l318 lab=buffertailn}
C {lab_pin.sym} 3620 280 0 0 {name=l319 lab=vss}
C {pfet.sym} 3600 420 0 0 {name=Nbufferloadp1 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3620 390 0 0 {name=l321 lab=bufferloadp1}
C {lab_pin.sym} 3580 420 0 1 {name=l322 lab=bufferloadp1}
C {lab_pin.sym} 3620 450 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 3620 420 0 0 {name=l324 lab=vdd}
T {diode load, low impedance} 3660 410 0 0 0.2 0.2 {}
C {pfet.sym} 3600 560 0 0 {name=Nbufferloadp2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3620 530 0 0 {name=l327 lab=bufferloadp2}
C {lab_pin.sym} 3580 560 0 1 {name=l328 lab=bufferloadp2}
C {lab_pin.sym} 3620 590 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 3620 560 0 0 {name=l330 lab=vdd}
C {pfet.sym} 3600 700 0 0 {name=Nbuffersourcen model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 3620 670 0 0 {name=l332 lab=dump}
C {lab_pin.sym} 3580 700 0 1 {name=l333 lab=bufferloadp2}
C {lab_pin.sym} 3620 730 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 3620 700 0 0 {name=l335 lab=vdd}
T {sources 12 times the plus current} 3660 690 0 0 0.2 0.2 {}
C {pfet.sym} 3600 840 0 0 {name=Nbufferfoldp model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3620 810 0 0 {name=l338 lab=bufferfoldn}
C {lab_pin.sym} 3580 840 0 1 {name=l339 lab=bufferloadp1}
C {lab_pin.sym} 3620 870 0 0 {name=l340 lab=vdd}
C {lab_pin.sym} 3620 840 0 0 {name=l341 lab=vdd}
C {nfet.sym} 3600 980 0 0 {name=Nbufferfoldn model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 3620 950 0 0 {name=l343 lab=bufferfoldn}
C {lab_pin.sym} 3580 980 0 1 {name=l344 lab=bufferfoldn}
C {lab_pin.sym} 3620 1010 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 3620 980 0 0 {name=l346 lab=vss}
C {nfet.sym} 3600 1120 0 0 {name=Nbuffersinkn model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 3620 1090 0 0 {name=l348 lab=dump}
C {lab_pin.sym} 3580 1120 0 1 {name=l349 lab=bufferfoldn}
C {lab_pin.sym} 3620 1150 0 0 {name=l350 lab=vss}
C {lab_pin.sym} 3620 1120 0 0 {name=l351 lab=vss}
T {sinks 12 times the minus current} 3660 1110 0 0 0.2 0.2 {}
C {pfet.sym} 4200 0 0 0 {name=Nbuffertailp model=pmos_lvt l=40n nfin=32}
C {lab_pin.sym} 4220 -30 0 0 {name=l354 lab=buffertailp}
C {lab_pin.sym} 4180 0 0 1 {name=l355 lab=pgate}
C {lab_pin.sym} 4220 30 0 0 {name=l356 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=l357 lab=vdd}
T {dump buffer tail, Icp times 32/128} 4260 -10 0 0 0.2 0.2 {}
C {pfet.sym} 4200 140 0 0 {name=Nbufferminusp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4220 110 0 0 {name=l360 lab=bufferloadn1}
C {lab_pin.sym} 4180 140 0 1 {name=l361 lab=dump}
C {lab_pin.sym} 4220 170 0 0 {name=l362 lab=buffertailp}
C {lab_pin.sym} 4220 140 0 0 {name=l363 lab=vdd}
T {PMOS pair, works below about 0.35 V} 4260 130 0 0 0.2 0.2 {}
C {pfet.sym} 4200 280 0 0 {name=Nbufferplusp model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4220 250 0 0 {name=l366 lab=bufferloadn2}
C {lab_pin.sym} 4180 280 0 1 {name=l367 lab=out}
C {lab_pin.sym} 4220 310 0 0 {name=l368 lab=buffertailp}
C {lab_pin.sym} 4220 280 0 0 {name=l369 lab=vdd}
C {nfet.sym} 4200 420 0 0 {name=Nbufferloadn1 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4220 390 0 0 {name=l371 lab=bufferloadn1}
C {lab_pin.sym} 4180 420 0 1 {name=l372 lab=bufferloadn1}
C {lab_pin.sym} 4220 450 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 4220 420 0 0 {name=l374 lab=vss}
T {diode load, low impedance} 4260 410 0 0 0.2 0.2 {}
C {nfet.sym} 4200 560 0 0 {name=Nbufferloadn2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4220 530 0 0 {name=l377 lab=bufferloadn2}
C {lab_pin.sym} 4180 560 0 1 {name=l378 lab=bufferloadn2}
C {lab_pin.sym} 4220 590 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 4220 560 0 0 {name=l380 lab=vss}
C {nfet.sym} 4200 700 0 0 {name=Nbuffersinkp model=nmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4220 670 0 0 {name=l382 lab=dump}
C {lab_pin.sym} 4180 700 0 1 {name=l383 lab=bufferloadn2}
C {lab_pin.sym} 4220 730 0 0 {name=l384 lab=vss}
C {lab_pin.sym} 4220 700 0 0 {name=l385 lab=vss}
T {sinks 12 times the plus current} 4260 690 0 0 0.2 0.2 {}
C {nfet.sym} 4200 840 0 0 {name=Nbufferfoldn2 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4220 810 0 0 {name=l388 lab=bufferfoldp}
C {lab_pin.sym} 4180 840 0 1 {name=l389 lab=bufferloadn1}
C {lab_pin.sym} 4220 870 0 0 {name=l390 lab=vss}
C {lab_pin.sym} 4220 840 0 0 {name=l391 lab=vss}
C {pfet.sym} 4200 980 0 0 {name=Nbufferfoldp2 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 4220 950 0 0 {name=l393 lab=bufferfoldp}
C {lab_pin.sym} 4180 980 0 1 {name=l394 lab=bufferfoldp}
C {lab_pin.sym} 4220 1010 0 0 {name=l395 lab=vdd}
C {lab_pin.sym} 4220 980 0 0 {name=l396 lab=vdd}
C {pfet.sym} 4200 1120 0 0 {name=Nbuffersourcep model=pmos_lvt l=40n nfin=48}
C {lab_pin.sym} 4220 1090 0 0 {name=l398 lab=dump}
C {lab_pin.sym} 4180 1120 0 1 {name=l399 lab=bufferfoldp}
C {lab_pin.sym} 4220 1150 0 0 {name=l400 lab=vdd}
C {lab_pin.sym} 4220 1120 0 0 {name=l401 lab=vdd}
T {sources 12 times the minus current} 4260 1110 0 0 0.2 0.2 {}
C {capa.sym} 4200 1260 0 0 {name=Cdump m=1 value="\{20p*cscale\}"}
C {lab_pin.sym} 4200 1230 0 0 {name=l404 lab=dump}
C {lab_pin.sym} 4200 1290 0 0 {name=l405 lab=vss}
T {a pulse of up to 4 Icp leaves dump for a period: 20 pF holds it within about 6 mV at the tt lock current, so parked units keep their drain voltage} 4240 1250 0 0 0.2 0.2 {}
C {code_shown.sym} -400 820 0 0 {name=wire_loads only_toplevel=false value="cw_bufferfoldn bufferfoldn vss \{cwire\}
cw_bufferfoldp bufferfoldp vss \{cwire\}
cw_bufferloadn1 bufferloadn1 vss \{cwire\}
cw_bufferloadn2 bufferloadn2 vss \{cwire\}
cw_bufferloadp1 bufferloadp1 vss \{cwire\}
cw_bufferloadp2 bufferloadp2 vss \{cwire\}
cw_buffertailn buffertailn vss \{cwire\}
cw_buffertailp buffertailp vss \{cwire\}
cw_downsource downsource vss \{cwire\}
cw_leg0 leg0 vss \{cwire\}
cw_leg1 leg1 vss \{cwire\}
cw_leg2 leg2 vss \{cwire\}
cw_leg3 leg3 vss \{cwire\}
cw_leg4 leg4 vss \{cwire\}
cw_leg5 leg5 vss \{cwire\}
cw_leg6 leg6 vss \{cwire\}
cw_leg7 leg7 vss \{cwire\}
cw_pgate pgate vss \{cwire\}
cw_replica replica vss \{cwire\}
cw_replicadown replicadown vss \{cwire\}
cw_replicafoldn replicafoldn vss \{cwire\}
cw_replicafoldp replicafoldp vss \{cwire\}
cw_replicaloadn1 replicaloadn1 vss \{cwire\}
cw_replicaloadn2 replicaloadn2 vss \{cwire\}
cw_replicaloadp1 replicaloadp1 vss \{cwire\}
cw_replicaloadp2 replicaloadp2 vss \{cwire\}
cw_replicatailn replicatailn vss \{cwire\}
cw_replicatailp replicatailp vss \{cwire\}
cw_replicaup replicaup vss \{cwire\}
cw_master master vss \{cwire\}
cw_upsource upsource vss \{cwire\}
cw_vbpup vbpup vss \{cwire\}
cw_vbp vbp vss \{cwire\}"}
