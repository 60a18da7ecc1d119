v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 160 0 0 {name=p5 lab=c1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=level5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=level4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=level3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=level2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=level1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=level0}
C {opin.sym} -400 440 0 0 {name=p12 lab=vtrack}
C {opin.sym} -400 480 0 0 {name=p13 lab=high}
C {opin.sym} -400 520 0 0 {name=p14 lab=low}
C {pfet.sym} 0 0 0 0 {name=Nenable_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {static control inverters at 1 and 2 fins: they switch only at reset and at the close} -20 45 0 0 0.15 0.15 {}
C {nfet.sym} 220 0 0 0 {name=Nenable_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {pfet.sym} 440 0 0 0 {name=Nhold_nand_p1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=hold_active_b}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
T {hold acts only while en is high, so a powered-down cell draws nothing through the hold divider} 420 45 0 0 0.15 0.15 {}
C {pfet.sym} 660 0 0 0 {name=Nhold_nand_p2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=hold_active_b}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vdd}
C {nfet.sym} 880 0 0 0 {name=Nhold_nand_n1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=hold_active_b}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=hold_nand_stack}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
C {nfet.sym} 1100 0 0 0 {name=Nhold_nand_n2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=hold_nand_stack}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {pfet.sym} 1320 0 0 0 {name=Nhold_inv_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=hold_active}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=hold_active_b}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
C {nfet.sym} 1540 0 0 0 {name=Nhold_inv_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=hold_active}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=hold_active_b}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Nbias_enable model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l41 lab=bias_top}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=en_b}
C {lab_pin.sym} 20 230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l44 lab=vdd}
C {res.sym} 220 200 0 0 {name=Rbias value="\{2Meg*rscale\}" m=1}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=bias_top}
C {lab_pin.sym} 220 230 0 1 {name=l46 lab=bias_n}
T {own bias: about 0.25 uA, (vdd - vgs) / R, so the cell needs no reference current of its own} 200 245 0 0 0.15 0.15 {}
C {nfet.sym} 440 200 0 0 {name=Nbias_diode model=nmos_lvt l=2u nfin=64} 
C {lab_pin.sym} 460 170 0 1 {name=l47 lab=bias_n}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=bias_n}
C {lab_pin.sym} 460 230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 460 200 0 1 {name=l50 lab=vss}
T {64 fins, so one fin at the same length mirrors about 4 nA} 420 245 0 0 0.15 0.15 {}
C {nfet.sym} 660 200 0 0 {name=Nbias_p_feed model=nmos_lvt l=2u nfin=3}
C {lab_pin.sym} 680 170 0 1 {name=l51 lab=bias_p}
C {lab_pin.sym} 640 200 0 0 {name=l52 lab=bias_n}
C {lab_pin.sym} 680 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 680 200 0 1 {name=l54 lab=vss}
C {pfet.sym} 880 200 0 0 {name=Nbias_p_diode model=pmos_rvt l=8u nfin=64}
C {lab_pin.sym} 900 170 0 1 {name=l55 lab=bias_p}
C {lab_pin.sym} 860 200 0 0 {name=l56 lab=bias_p}
C {lab_pin.sym} 900 230 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 900 200 0 1 {name=l58 lab=vdd}
T {12 nA, so a 16-fin bleeder at the same length carries 3 nA} 860 245 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=Nlevel_nand_p1[5:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l401 lab=drive_b[5:0]}
C {lab_pin.sym} -20 400 0 0 {name=l402 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l404 lab=vdd}
T {level gates at 2 fins: en low drives every leg low, so the reference draws nothing; a level holds for the whole wait, so the slow driver gates cost nothing} -20 445 0 0 0.15 0.15 {}
C {pfet.sym} 220 400 0 0 {name=Nlevel_nand_p2[5:0] model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 370 0 1 {name=l405 lab=drive_b[5:0]}
C {lab_pin.sym} 200 400 0 0 {name=l406 lab=level5,level4,level3,level2,level1,level0}
C {lab_pin.sym} 240 430 0 1 {name=l407 lab=vdd}
C {lab_pin.sym} 240 400 0 1 {name=l408 lab=vdd}
C {nfet.sym} 440 400 0 0 {name=Nlevel_nand_n1[5:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 370 0 1 {name=l409 lab=drive_b[5:0]}
C {lab_pin.sym} 420 400 0 0 {name=l410 lab=en}
C {lab_pin.sym} 460 430 0 1 {name=l411 lab=level_stack[5:0]}
C {lab_pin.sym} 460 400 0 1 {name=l412 lab=vss}
C {nfet.sym} 660 400 0 0 {name=Nlevel_nand_n2[5:0] model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 370 0 1 {name=l413 lab=level_stack[5:0]}
C {lab_pin.sym} 640 400 0 0 {name=l414 lab=level5,level4,level3,level2,level1,level0}
C {lab_pin.sym} 680 430 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 680 400 0 1 {name=l416 lab=vss}
C {capa.sym} 880 400 0 0 {name=Cwire_drive_b[5:0] value="\{cwire\}" m=1}
C {lab_pin.sym} 880 370 0 0 {name=l417 lab=drive_b[5:0]}
C {lab_pin.sym} 880 430 0 1 {name=l418 lab=vss}
C {capa.sym} 1100 400 0 0 {name=Cwire_level_stack[5:0] value="\{cwire\}" m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l419 lab=level_stack[5:0]}
C {lab_pin.sym} 1100 430 0 1 {name=l420 lab=vss}
C {pfet.sym} 0 600 0 0 {name=Nleg_up5 model=pmos_rvt l=20n nfin=96}
C {lab_pin.sym} 20 570 0 1 {name=l421 lab=leg[5]}
C {lab_pin.sym} -20 600 0 0 {name=l422 lab=drive_b[5]}
C {lab_pin.sym} 20 630 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l424 lab=vdd}
T {leg drivers: fins scale with each leg's conductance, 3 PMOS and 2 NMOS fins a unit, so every driver is about 0.05% of its leg and an up leg matches a down leg within 0.01% at tt, ss and ff: the reference stays within 15 uV of vdd level / 64 at every level. rvt, so the off half leaks 0.2 uA at most at ss, 125 C, and its leakage through the on half moves the reference 14 uV} -20 645 0 0 0.15 0.15 {}
C {nfet.sym} 220 600 0 0 {name=Nleg_down5 model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 240 570 0 1 {name=l425 lab=leg[5]}
C {lab_pin.sym} 200 600 0 0 {name=l426 lab=drive_b[5]}
C {lab_pin.sym} 240 630 0 1 {name=l427 lab=vss}
C {lab_pin.sym} 240 600 0 1 {name=l428 lab=vss}
C {pfet.sym} 440 600 0 0 {name=Nleg_up4 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 460 570 0 1 {name=l429 lab=leg[4]}
C {lab_pin.sym} 420 600 0 0 {name=l430 lab=drive_b[4]}
C {lab_pin.sym} 460 630 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 460 600 0 1 {name=l432 lab=vdd}
C {nfet.sym} 660 600 0 0 {name=Nleg_down4 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 680 570 0 1 {name=l433 lab=leg[4]}
C {lab_pin.sym} 640 600 0 0 {name=l434 lab=drive_b[4]}
C {lab_pin.sym} 680 630 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 680 600 0 1 {name=l436 lab=vss}
C {pfet.sym} 0 800 0 0 {name=Nleg_up3 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 20 770 0 1 {name=l437 lab=leg[3]}
C {lab_pin.sym} -20 800 0 0 {name=l438 lab=drive_b[3]}
C {lab_pin.sym} 20 830 0 1 {name=l439 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l440 lab=vdd}
C {nfet.sym} 220 800 0 0 {name=Nleg_down3 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 240 770 0 1 {name=l441 lab=leg[3]}
C {lab_pin.sym} 200 800 0 0 {name=l442 lab=drive_b[3]}
C {lab_pin.sym} 240 830 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l444 lab=vss}
C {pfet.sym} 440 800 0 0 {name=Nleg_up2 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 460 770 0 1 {name=l445 lab=leg[2]}
C {lab_pin.sym} 420 800 0 0 {name=l446 lab=drive_b[2]}
C {lab_pin.sym} 460 830 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 460 800 0 1 {name=l448 lab=vdd}
C {nfet.sym} 660 800 0 0 {name=Nleg_down2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 680 770 0 1 {name=l449 lab=leg[2]}
C {lab_pin.sym} 640 800 0 0 {name=l450 lab=drive_b[2]}
C {lab_pin.sym} 680 830 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=l452 lab=vss}
C {pfet.sym} 0 1000 0 0 {name=Nleg_up1 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 20 970 0 1 {name=l453 lab=leg[1]}
C {lab_pin.sym} -20 1000 0 0 {name=l454 lab=drive_b[1]}
C {lab_pin.sym} 20 1030 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l456 lab=vdd}
C {nfet.sym} 220 1000 0 0 {name=Nleg_down1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 240 970 0 1 {name=l457 lab=leg[1]}
C {lab_pin.sym} 200 1000 0 0 {name=l458 lab=drive_b[1]}
C {lab_pin.sym} 240 1030 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 240 1000 0 1 {name=l460 lab=vss}
C {pfet.sym} 440 1000 0 0 {name=Nleg_up0 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 460 970 0 1 {name=l461 lab=leg[0]}
C {lab_pin.sym} 420 1000 0 0 {name=l462 lab=drive_b[0]}
C {lab_pin.sym} 460 1030 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 460 1000 0 1 {name=l464 lab=vdd}
C {nfet.sym} 660 1000 0 0 {name=Nleg_down0 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 680 970 0 1 {name=l465 lab=leg[0]}
C {lab_pin.sym} 640 1000 0 0 {name=l466 lab=drive_b[0]}
C {lab_pin.sym} 680 1030 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 680 1000 0 1 {name=l468 lab=vss}
C {res.sym} 0 1200 0 0 {name=Rleg5 value="\{200k*rscale\}" m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l469 lab=leg[5]}
C {lab_pin.sym} 0 1230 0 1 {name=l470 lab=reference}
T {binary-weighted legs, 6.4 MOhm / 2^bit, and a 6.4 MOhm unit to vss: 64 units, so the reference is vdd level / 64 behind 100 kOhm (scaled with the passives); 1.75 uA at most, at level 32, tt} -20 1245 0 0 0.15 0.15 {}
C {res.sym} 220 1200 0 0 {name=Rleg4 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 220 1170 0 0 {name=l471 lab=leg[4]}
C {lab_pin.sym} 220 1230 0 1 {name=l472 lab=reference}
C {res.sym} 440 1200 0 0 {name=Rleg3 value="\{800k*rscale\}" m=1}
C {lab_pin.sym} 440 1170 0 0 {name=l473 lab=leg[3]}
C {lab_pin.sym} 440 1230 0 1 {name=l474 lab=reference}
C {res.sym} 660 1200 0 0 {name=Rleg2 value="\{1.6Meg*rscale\}" m=1}
C {lab_pin.sym} 660 1170 0 0 {name=l475 lab=leg[2]}
C {lab_pin.sym} 660 1230 0 1 {name=l476 lab=reference}
C {res.sym} 880 1200 0 0 {name=Rleg1 value="\{3.2Meg*rscale\}" m=1}
C {lab_pin.sym} 880 1170 0 0 {name=l477 lab=leg[1]}
C {lab_pin.sym} 880 1230 0 1 {name=l478 lab=reference}
C {res.sym} 1100 1200 0 0 {name=Rleg0 value="\{6.4Meg*rscale\}" m=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l479 lab=leg[0]}
C {lab_pin.sym} 1100 1230 0 1 {name=l480 lab=reference}
C {res.sym} 0 1400 0 0 {name=Runit value="\{6.4Meg*rscale\}" m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l481 lab=reference}
C {lab_pin.sym} 0 1430 0 1 {name=l482 lab=unit_foot}
C {nfet.sym} 220 1400 0 0 {name=Nunit model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 240 1370 0 1 {name=l483 lab=unit_foot}
C {lab_pin.sym} 200 1400 0 0 {name=l484 lab=en}
C {lab_pin.sym} 240 1430 0 1 {name=l485 lab=vss}
C {lab_pin.sym} 240 1400 0 1 {name=l486 lab=vss}
T {the unit's own switch, the size of bit 0's down driver, so the unit is one more down leg} 200 1445 0 0 0.15 0.15 {}
C {capa.sym} 440 1400 0 0 {name=Cwire_leg[5:0] value="\{cwire\}" m=1}
C {lab_pin.sym} 440 1370 0 0 {name=l487 lab=leg[5:0]}
C {lab_pin.sym} 440 1430 0 1 {name=l488 lab=vss}
C {pfet.sym} 0 1600 0 0 {name=Nflag_enable model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1570 0 1 {name=l489 lab=flag_top}
C {lab_pin.sym} -20 1600 0 0 {name=l490 lab=en_b}
C {lab_pin.sym} 20 1630 0 1 {name=l491 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l492 lab=vdd}
T {16 fins, 0.45 kOhm: the thresholds sit 0.4 mV under vdd 52/64 and 0.1 mV under vdd 12/64, against 11 mV a level} -20 1645 0 0 0.15 0.15 {}
C {res.sym} 220 1600 0 0 {name=Rflag_top value="\{120k*rscale\}" m=1}
C {lab_pin.sym} 220 1570 0 0 {name=l493 lab=flag_top}
C {lab_pin.sym} 220 1630 0 1 {name=l494 lab=threshold_high}
T {flag divider, 12, 40 and 12 units of 10 kOhm, 1.1 uA: vdd 52/64 and vdd 12/64 behind 97 kOhm, as the string's taps 52 and 12 were} 200 1645 0 0 0.15 0.15 {}
C {res.sym} 440 1600 0 0 {name=Rflag_middle value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 440 1570 0 0 {name=l495 lab=threshold_high}
C {lab_pin.sym} 440 1630 0 1 {name=l496 lab=threshold_low}
C {res.sym} 660 1600 0 0 {name=Rflag_bottom value="\{120k*rscale\}" m=1}
C {lab_pin.sym} 660 1570 0 0 {name=l497 lab=threshold_low}
C {lab_pin.sym} 660 1630 0 1 {name=l498 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=Nintegrator_tail model=nmos_lvt l=2u nfin=2}
C {lab_pin.sym} 1220 370 0 1 {name=l175 lab=integrator_tail}
C {lab_pin.sym} 1180 400 0 0 {name=l176 lab=bias_n}
C {lab_pin.sym} 1220 430 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l178 lab=vss}
T {8 nA: 4 nA a side in weak inversion, 120 nS a device at tt} 1180 445 0 0 0.15 0.15 {}
C {nfet.sym} 1420 400 0 0 {name=Nintegrator_plus model=nmos_lvt l=2u nfin=64}
C {lab_pin.sym} 1440 370 0 1 {name=l179 lab=load_plus}
C {lab_pin.sym} 1400 400 0 0 {name=l180 lab=c1}
C {lab_pin.sym} 1440 430 0 1 {name=l181 lab=integrator_tail}
C {lab_pin.sym} 1440 400 0 1 {name=l182 lab=vss}
T {input pair at 128 fin um each: 0.25 mV sigma a device; NMOS because a PMOS gate this size leaks nA at 125 C} 1400 445 0 0 0.15 0.15 {}
C {nfet.sym} 1640 400 0 0 {name=Nintegrator_minus model=nmos_lvt l=2u nfin=64}
C {lab_pin.sym} 1660 370 0 1 {name=l183 lab=load_minus}
C {lab_pin.sym} 1620 400 0 0 {name=l184 lab=reference}
C {lab_pin.sym} 1660 430 0 1 {name=l185 lab=integrator_tail}
C {lab_pin.sym} 1660 400 0 1 {name=l186 lab=vss}
C {pfet.sym} 1860 400 0 0 {name=Nload_plus model=pmos_rvt l=8u nfin=4}
C {lab_pin.sym} 1880 370 0 1 {name=l187 lab=load_plus}
C {lab_pin.sym} 1840 400 0 0 {name=l188 lab=load_plus}
C {lab_pin.sym} 1880 430 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1880 400 0 1 {name=l190 lab=vdd}
T {diodes take a quarter of each side's current, the bleeders the rest, so the output carries a quarter of the quiescent current of a plain mirror for the same gm: four times the gain; mismatch of diodes and mirrors reaches the input scaled by that quarter; rvt at 8 um keeps every mirror 0.14 V above its zero-gate leakage at ss 125 C} 1840 445 0 0 0.15 0.15 {}
C {pfet.sym} 2080 400 0 0 {name=Nload_minus model=pmos_rvt l=8u nfin=4}
C {lab_pin.sym} 2100 370 0 1 {name=l191 lab=load_minus}
C {lab_pin.sym} 2060 400 0 0 {name=l192 lab=load_minus}
C {lab_pin.sym} 2100 430 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2100 400 0 1 {name=l194 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=Nsource_out model=pmos_rvt l=8u nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l195 lab=vtrack}
C {lab_pin.sym} 1180 600 0 0 {name=l196 lab=load_plus}
C {lab_pin.sym} 1220 630 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l198 lab=vdd}
T {half the diode: 0.5 nA, gm 60 nS at tt; one device to each rail, so vtrack swings past both flag thresholds} 1180 645 0 0 0.15 0.15 {}
C {pfet.sym} 1420 600 0 0 {name=Nsource_mirror model=pmos_rvt l=8u nfin=2}
C {lab_pin.sym} 1440 570 0 1 {name=l199 lab=sink_diode}
C {lab_pin.sym} 1400 600 0 0 {name=l200 lab=load_minus}
C {lab_pin.sym} 1440 630 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1440 600 0 1 {name=l202 lab=vdd}
C {nfet.sym} 1640 600 0 0 {name=Nsink_diode model=nmos_rvt l=8u nfin=2}
C {lab_pin.sym} 1660 570 0 1 {name=l203 lab=sink_diode}
C {lab_pin.sym} 1620 600 0 0 {name=l204 lab=sink_diode}
C {lab_pin.sym} 1660 630 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1660 600 0 1 {name=l206 lab=vss}
C {nfet.sym} 1860 600 0 0 {name=Nsink_out model=nmos_rvt l=8.5u nfin=2}
C {lab_pin.sym} 1880 570 0 1 {name=l207 lab=vtrack}
C {lab_pin.sym} 1840 600 0 0 {name=l208 lab=sink_diode}
C {lab_pin.sym} 1880 630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1880 600 0 1 {name=l210 lab=vss}
T {8.5 um against the diode's 8 um: takes out the 6% that the source mirror's higher drain voltage adds to the sink path, so the output balances near vdd / 2 at tt, ss and ff} 1840 645 0 0 0.15 0.15 {}
C {pfet.sym} 2300 400 0 0 {name=Nbleed_plus model=pmos_rvt l=8u nfin=16}
C {lab_pin.sym} 2320 370 0 1 {name=l353 lab=load_plus}
C {lab_pin.sym} 2280 400 0 0 {name=l354 lab=bias_p}
C {lab_pin.sym} 2320 430 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 2320 400 0 1 {name=l356 lab=vdd}
T {3 nA bleeders at 128 fin um: 0.25 mV sigma each, three quarters of it at the input} 2280 445 0 0 0.15 0.15 {}
C {pfet.sym} 2300 600 0 0 {name=Nbleed_minus model=pmos_rvt l=8u nfin=16}
C {lab_pin.sym} 2320 570 0 1 {name=l357 lab=load_minus}
C {lab_pin.sym} 2280 600 0 0 {name=l358 lab=bias_p}
C {lab_pin.sym} 2320 630 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 2320 600 0 1 {name=l360 lab=vdd}
C {capa.sym} 2080 600 0 0 {name=Ctrack value="\{150p*cscale\}" m=1}
C {lab_pin.sym} 2080 570 0 0 {name=l211 lab=vtrack}
C {lab_pin.sym} 2080 630 0 1 {name=l212 lab=vss}
T {gm / C about 400 per second: 100 Hz in the loop with Ktrack 1.5 to 2 times Kvco; 1 MHz noise at vtrack is the output current noise over 1 mS} 2060 645 0 0 0.15 0.15 {}
C {pfet.sym} 1200 800 0 0 {name=Nhold_top model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1220 770 0 1 {name=l213 lab=hold_top}
C {lab_pin.sym} 1180 800 0 0 {name=l214 lab=hold_active_b}
C {lab_pin.sym} 1220 830 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l216 lab=vdd}
T {hold divider: header and footer at tens of Ohm, so their difference leaves the hold level within about a mV of half the supply} 1180 845 0 0 0.15 0.15 {}
C {res.sym} 1420 800 0 0 {name=Rhold_top value="\{1.5k*rscale\}" m=1}
C {lab_pin.sym} 1420 770 0 0 {name=l217 lab=hold_top}
C {lab_pin.sym} 1420 830 0 1 {name=l218 lab=hold_level}
T {750 Ohm Thevenin: with the switches it settles 150 pF from 0 V in about 2 us; 233 uA, only while hold is high} 1400 845 0 0 0.15 0.15 {}
C {res.sym} 1640 800 0 0 {name=Rhold_bottom value="\{1.5k*rscale\}" m=1}
C {lab_pin.sym} 1640 770 0 0 {name=l219 lab=hold_level}
C {lab_pin.sym} 1640 830 0 1 {name=l220 lab=hold_bottom}
C {nfet.sym} 1860 800 0 0 {name=Nhold_bottom model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1880 770 0 1 {name=l221 lab=hold_bottom}
C {lab_pin.sym} 1840 800 0 0 {name=l222 lab=hold_active}
C {lab_pin.sym} 1880 830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1880 800 0 1 {name=l224 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=Nhold_pass_outer model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1220 970 0 1 {name=l225 lab=hold_level}
C {lab_pin.sym} 1180 1000 0 0 {name=l226 lab=hold_active_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l227 lab=hold_stack}
C {lab_pin.sym} 1220 1000 0 1 {name=l228 lab=vdd}
T {outer switch, 0.5 kOhm at mid-supply: what it leaks with hold low ends in the tie device, not on vtrack} 1180 1045 0 0 0.15 0.15 {}
C {pfet.sym} 1420 1000 0 0 {name=Nhold_pass_inner model=pmos_sram l=40n nfin=128}
C {lab_pin.sym} 1440 970 0 1 {name=l229 lab=hold_stack}
C {lab_pin.sym} 1400 1000 0 0 {name=l230 lab=hold_active_b}
C {lab_pin.sym} 1440 1030 0 1 {name=l231 lab=vtrack}
C {lab_pin.sym} 1440 1000 0 1 {name=l232 lab=vdd}
T {inner switch, 0.9 kOhm at mid-supply. With hold low the middle node is tied to vss and the gate sits vdd - vtrack above the source: at ss 125 C it leaks under 1 pA up to vtrack at 0.4 V. PMOS alone and sram at 40 nm, because an NMOS here leaks 0.5 pA a fin from source to body at mid-supply (GIDL on the vtrack side), more than the whole PMOS} 1400 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1640 1000 0 0 {name=Nhold_tie model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 970 0 1 {name=l233 lab=hold_stack}
C {lab_pin.sym} 1620 1000 0 0 {name=l234 lab=hold_active_b}
C {lab_pin.sym} 1660 1030 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1660 1000 0 1 {name=l236 lab=vss}
C {nfet.sym} 1860 1000 0 0 {name=Nhold_level_tie model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1880 970 0 1 {name=l373 lab=hold_level}
C {lab_pin.sym} 1840 1000 0 0 {name=l374 lab=hold_active_b}
C {lab_pin.sym} 1880 1030 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1880 1000 0 1 {name=l376 lab=vss}
T {ties the divider to vss with hold low, so no node sits between off devices alone} 1840 1045 0 0 0.15 0.15 {}
C {nfet.sym} 1200 1200 0 0 {name=Nhold_assist_outer model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 1170 0 1 {name=l361 lab=hold_level}
C {lab_pin.sym} 1180 1200 0 0 {name=l362 lab=hold_active}
C {lab_pin.sym} 1220 1230 0 1 {name=l363 lab=assist_stack}
C {lab_pin.sym} 1220 1200 0 1 {name=l364 lab=vss}
T {NMOS assist for the first volts of the hold: the PMOS pair alone slews 150 pF at under 0.3 V a us from 0 V} 1180 1245 0 0 0.15 0.15 {}
C {nfet.sym} 1420 1200 0 0 {name=Nhold_assist_inner model=nmos_sram l=40n nfin=16}
C {lab_pin.sym} 1440 1170 0 1 {name=l365 lab=assist_stack}
C {lab_pin.sym} 1400 1200 0 0 {name=l366 lab=hold_active}
C {lab_pin.sym} 1440 1230 0 1 {name=l367 lab=vtrack}
C {lab_pin.sym} 1440 1200 0 1 {name=l368 lab=vss}
T {16 fins only: its source-side GIDL, about 9 pA at mid-supply at ss 125 C, counts on vtrack; middle node tied to vdd with hold low} 1400 1245 0 0 0.15 0.15 {}
C {pfet.sym} 1640 1200 0 0 {name=Nhold_assist_tie model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1660 1170 0 1 {name=l369 lab=assist_stack}
C {lab_pin.sym} 1620 1200 0 0 {name=l370 lab=hold_active}
C {lab_pin.sym} 1660 1230 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1660 1200 0 1 {name=l372 lab=vdd}
C {nfet.sym} 2400 400 0 0 {name=Nhigh_tail model=nmos_lvt l=2u nfin=24}
C {lab_pin.sym} 2420 370 0 1 {name=l249 lab=high_tail}
C {lab_pin.sym} 2380 400 0 0 {name=l250 lab=bias_n}
C {lab_pin.sym} 2420 430 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=l252 lab=vss}
T {high flag: vtrack against the flag divider's vdd 52/64, about 100 nA tail; the leakage of the pair and its loads at 125 C shifted the threshold 50 mV at 8 nA and 3 mV here. NMOS gates on vtrack leak well under a pA} 2380 445 0 0 0.15 0.15 {}
C {nfet.sym} 2620 400 0 0 {name=Nhigh_plus model=nmos_lvt l=1u nfin=16}
C {lab_pin.sym} 2640 370 0 1 {name=l253 lab=high_stage}
C {lab_pin.sym} 2600 400 0 0 {name=l254 lab=vtrack}
C {lab_pin.sym} 2640 430 0 1 {name=l255 lab=high_tail}
C {lab_pin.sym} 2640 400 0 1 {name=l256 lab=vss}
T {16 fins at 1 um: 1 mV sigma of threshold, small against the 11 mV of a level} 2600 445 0 0 0.15 0.15 {}
C {nfet.sym} 2840 400 0 0 {name=Nhigh_minus model=nmos_lvt l=1u nfin=16}
C {lab_pin.sym} 2860 370 0 1 {name=l257 lab=high_diode}
C {lab_pin.sym} 2820 400 0 0 {name=l258 lab=threshold_high}
C {lab_pin.sym} 2860 430 0 1 {name=l259 lab=high_tail}
C {lab_pin.sym} 2860 400 0 1 {name=l260 lab=vss}
C {pfet.sym} 3060 400 0 0 {name=Nhigh_load_diode model=pmos_lvt l=1u nfin=8}
C {lab_pin.sym} 3080 370 0 1 {name=l261 lab=high_diode}
C {lab_pin.sym} 3040 400 0 0 {name=l262 lab=high_diode}
C {lab_pin.sym} 3080 430 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3080 400 0 1 {name=l264 lab=vdd}
C {pfet.sym} 3280 400 0 0 {name=Nhigh_load model=pmos_lvt l=1u nfin=8}
C {lab_pin.sym} 3300 370 0 1 {name=l265 lab=high_stage}
C {lab_pin.sym} 3260 400 0 0 {name=l266 lab=high_diode}
C {lab_pin.sym} 3300 430 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 3300 400 0 1 {name=l268 lab=vdd}
C {pfet.sym} 3500 400 0 0 {name=Nhigh_gain model=pmos_lvt l=1u nfin=16}
C {lab_pin.sym} 3520 370 0 1 {name=l269 lab=high_drive}
C {lab_pin.sym} 3480 400 0 0 {name=l270 lab=high_stage}
C {lab_pin.sym} 3520 430 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 3520 400 0 1 {name=l272 lab=vdd}
T {twice the load's fins: at balance it matches the sink, which copies the tail, so the second stage adds no offset; lvt loads leave the pair 0.2 V of drain voltage at ff -40 C} 3480 445 0 0 0.15 0.15 {}
C {nfet.sym} 3720 400 0 0 {name=Nhigh_sink model=nmos_lvt l=2u nfin=24}
C {lab_pin.sym} 3740 370 0 1 {name=l273 lab=high_drive}
C {lab_pin.sym} 3700 400 0 0 {name=l274 lab=bias_n}
C {lab_pin.sym} 3740 430 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 3740 400 0 1 {name=l276 lab=vss}
C {pfet.sym} 2400 600 0 0 {name=Nhigh_off model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 570 0 1 {name=l277 lab=high_stage}
C {lab_pin.sym} 2380 600 0 0 {name=l278 lab=en}
C {lab_pin.sym} 2420 630 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2420 600 0 1 {name=l280 lab=vdd}
T {en low: second stage off and its output cleared, so the flag inverters never sit at mid-supply} 2380 645 0 0 0.15 0.15 {}
C {nfet.sym} 2620 600 0 0 {name=Nhigh_clear model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2640 570 0 1 {name=l281 lab=high_drive}
C {lab_pin.sym} 2600 600 0 0 {name=l282 lab=en_b}
C {lab_pin.sym} 2640 630 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2640 600 0 1 {name=l284 lab=vss}
C {pfet.sym} 2840 600 0 0 {name=Nhigh_inv1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2860 570 0 1 {name=l285 lab=high_drive_b}
C {lab_pin.sym} 2820 600 0 0 {name=l286 lab=high_drive}
C {lab_pin.sym} 2860 630 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 2860 600 0 1 {name=l288 lab=vdd}
C {nfet.sym} 3060 600 0 0 {name=Nhigh_inv1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3080 570 0 1 {name=l289 lab=high_drive_b}
C {lab_pin.sym} 3040 600 0 0 {name=l290 lab=high_drive}
C {lab_pin.sym} 3080 630 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 3080 600 0 1 {name=l292 lab=vss}
C {pfet.sym} 3280 600 0 0 {name=Nhigh_inv2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3300 570 0 1 {name=l293 lab=high}
C {lab_pin.sym} 3260 600 0 0 {name=l294 lab=high_drive_b}
C {lab_pin.sym} 3300 630 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 3300 600 0 1 {name=l296 lab=vdd}
C {nfet.sym} 3500 600 0 0 {name=Nhigh_inv2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3520 570 0 1 {name=l297 lab=high}
C {lab_pin.sym} 3480 600 0 0 {name=l298 lab=high_drive_b}
C {lab_pin.sym} 3520 630 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l300 lab=vss}
C {nfet.sym} 2400 800 0 0 {name=Nlow_tail model=nmos_lvt l=2u nfin=24}
C {lab_pin.sym} 2420 770 0 1 {name=l301 lab=low_tail}
C {lab_pin.sym} 2380 800 0 0 {name=l302 lab=bias_n}
C {lab_pin.sym} 2420 830 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2420 800 0 1 {name=l304 lab=vss}
T {low flag: the flag divider's vdd 12/64 against vtrack, about 100 nA tail for the same reason as the high flag's} 2380 845 0 0 0.15 0.15 {}
C {nfet.sym} 2620 800 0 0 {name=Nlow_plus model=nmos_slvt l=1u nfin=32}
C {lab_pin.sym} 2640 770 0 1 {name=l305 lab=low_stage}
C {lab_pin.sym} 2600 800 0 0 {name=l306 lab=threshold_low}
C {lab_pin.sym} 2640 830 0 1 {name=l307 lab=low_tail}
C {lab_pin.sym} 2640 800 0 1 {name=l308 lab=vss}
T {slvt NMOS, 32 fins: the pair's sources stay above the tail's saturation at a 0.13 V input (ff, -40 C); a PMOS pair would load vtrack with its gate leakage} 2600 845 0 0 0.15 0.15 {}
C {nfet.sym} 2840 800 0 0 {name=Nlow_minus model=nmos_slvt l=1u nfin=32}
C {lab_pin.sym} 2860 770 0 1 {name=l309 lab=low_diode}
C {lab_pin.sym} 2820 800 0 0 {name=l310 lab=vtrack}
C {lab_pin.sym} 2860 830 0 1 {name=l311 lab=low_tail}
C {lab_pin.sym} 2860 800 0 1 {name=l312 lab=vss}
C {pfet.sym} 3060 800 0 0 {name=Nlow_load_diode model=pmos_lvt l=1u nfin=8}
C {lab_pin.sym} 3080 770 0 1 {name=l313 lab=low_diode}
C {lab_pin.sym} 3040 800 0 0 {name=l314 lab=low_diode}
C {lab_pin.sym} 3080 830 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 3080 800 0 1 {name=l316 lab=vdd}
C {pfet.sym} 3280 800 0 0 {name=Nlow_load model=pmos_lvt l=1u nfin=8}
C {lab_pin.sym} 3300 770 0 1 {name=l317 lab=low_stage}
C {lab_pin.sym} 3260 800 0 0 {name=l318 lab=low_diode}
C {lab_pin.sym} 3300 830 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 3300 800 0 1 {name=l320 lab=vdd}
C {pfet.sym} 3500 800 0 0 {name=Nlow_gain model=pmos_lvt l=1u nfin=16}
C {lab_pin.sym} 3520 770 0 1 {name=l321 lab=low_drive}
C {lab_pin.sym} 3480 800 0 0 {name=l322 lab=low_stage}
C {lab_pin.sym} 3520 830 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 3520 800 0 1 {name=l324 lab=vdd}
C {nfet.sym} 3720 800 0 0 {name=Nlow_sink model=nmos_lvt l=2u nfin=24}
C {lab_pin.sym} 3740 770 0 1 {name=l325 lab=low_drive}
C {lab_pin.sym} 3700 800 0 0 {name=l326 lab=bias_n}
C {lab_pin.sym} 3740 830 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3740 800 0 1 {name=l328 lab=vss}
C {pfet.sym} 2400 1000 0 0 {name=Nlow_off model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 970 0 1 {name=l329 lab=low_stage}
C {lab_pin.sym} 2380 1000 0 0 {name=l330 lab=en}
C {lab_pin.sym} 2420 1030 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2420 1000 0 1 {name=l332 lab=vdd}
C {nfet.sym} 2620 1000 0 0 {name=Nlow_clear model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2640 970 0 1 {name=l333 lab=low_drive}
C {lab_pin.sym} 2600 1000 0 0 {name=l334 lab=en_b}
C {lab_pin.sym} 2640 1030 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 2640 1000 0 1 {name=l336 lab=vss}
C {pfet.sym} 2840 1000 0 0 {name=Nlow_inv1_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2860 970 0 1 {name=l337 lab=low_drive_b}
C {lab_pin.sym} 2820 1000 0 0 {name=l338 lab=low_drive}
C {lab_pin.sym} 2860 1030 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 2860 1000 0 1 {name=l340 lab=vdd}
C {nfet.sym} 3060 1000 0 0 {name=Nlow_inv1_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3080 970 0 1 {name=l341 lab=low_drive_b}
C {lab_pin.sym} 3040 1000 0 0 {name=l342 lab=low_drive}
C {lab_pin.sym} 3080 1030 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3080 1000 0 1 {name=l344 lab=vss}
C {pfet.sym} 3280 1000 0 0 {name=Nlow_inv2_p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3300 970 0 1 {name=l345 lab=low}
C {lab_pin.sym} 3260 1000 0 0 {name=l346 lab=low_drive_b}
C {lab_pin.sym} 3300 1030 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 3300 1000 0 1 {name=l348 lab=vdd}
C {nfet.sym} 3500 1000 0 0 {name=Nlow_inv2_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3520 970 0 1 {name=l349 lab=low}
C {lab_pin.sym} 3480 1000 0 0 {name=l350 lab=low_drive_b}
C {lab_pin.sym} 3520 1030 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 3520 1000 0 1 {name=l352 lab=vss}
C {code_shown.sym} -400 600 0 0 {name=wire_load only_toplevel=false value="cw_en_b en_b vss \{cwire\}
cw_hold_active_b hold_active_b vss \{cwire\}
cw_hold_active hold_active vss \{cwire\}
cw_hold_nand_stack hold_nand_stack vss \{cwire\}
cw_bias_top bias_top vss \{cwire\}
cw_bias_n bias_n vss \{cwire\}
cw_bias_p bias_p vss \{cwire\}
cw_reference reference vss \{cwire\}
cw_unit_foot unit_foot vss \{cwire\}
cw_flag_top flag_top vss \{cwire\}
cw_threshold_high threshold_high vss \{cwire\}
cw_threshold_low threshold_low vss \{cwire\}
cw_integrator_tail integrator_tail vss \{cwire\}
cw_load_plus load_plus vss \{cwire\}
cw_load_minus load_minus vss \{cwire\}
cw_sink_diode sink_diode vss \{cwire\}
cw_hold_top hold_top vss \{cwire\}
cw_hold_level hold_level vss \{cwire\}
cw_hold_bottom hold_bottom vss \{cwire\}
cw_hold_stack hold_stack vss \{cwire\}
cw_assist_stack assist_stack vss \{cwire\}
cw_high_tail high_tail vss \{cwire\}
cw_high_stage high_stage vss \{cwire\}
cw_high_diode high_diode vss \{cwire\}
cw_high_drive high_drive vss \{cwire\}
cw_high_drive_b high_drive_b vss \{cwire\}
cw_low_tail low_tail vss \{cwire\}
cw_low_stage low_stage vss \{cwire\}
cw_low_diode low_diode vss \{cwire\}
cw_low_drive low_drive vss \{cwire\}
cw_low_drive_b low_drive_b vss \{cwire\}"}
