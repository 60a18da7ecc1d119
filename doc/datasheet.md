# Ronspire datasheet

Ronspire multiplies a 100 MHz reference into 0.995 to 1.25 GHz in four quadrature phases for the transmitter lanes. The loop locks with the divider edge two oscillator periods after the reference edge, so the phase-frequency detector issues UP pulses only, of (2 + p) periods, where p is the phase error that the MASH 1-1-1 modulator puts on that edge. The cancellation DAC sinks 64 (p + 2) units of Icp/64 for one oscillator period, from the same sampling capacitor that the pump charges, so in lock the two charges cancel and only the loop's own phase error moves into the filter. A retiming chain clocked by the oscillator times the DAC pulse (one to two periods after the divider edge) and the sample switch (three to four periods after it), and the DAC register takes the next code on the sample pulse.

Every figure below names the bench that made it and is from transistors on the schematic netlists (no layout exists). Block benches are run with `signoff sim signoff/ronspire.toml BENCH --corner CORNER`; only the benches that a row of `signoff/ronspire.toml` reads run in CI. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C -20%).

## Oscillator

Four pseudo-differential stages of 100 nm devices (320-fin main inverters, 160-fin cross-coupled keepers) and a 6-bit bank of switched capacitors on every node (377.6 fF for the top bit), fully starved through shared rails: the rails carry the whole ring current, so the stages are fast enough that the rails set the frequency. Two controls starve them, each through a 40 nm footer and a header mirrored 1 to 1 from a diode fed by a device on the same control: a 128-fin pair on `vctrl` for the loop, and a 480-fin pair on `vtrack` for the tracking path, which holds the loop at the trim level as the die temperature moves (see Tracking path). `vtrack` sits at vdd / 2 during calibration and keeps over a third of the ring current at level 42 at -40 °C, which its low end can take away. There is no fixed footer or header: with `vctrl` and `vtrack` both below threshold the ring stops, and the tracking cell holds `vtrack` from reset. Each rail carries 800 fF. Every device and capacitor is four times the size that set the tuning, for the ring's share of the jitter budget (see Noise budget), and the 1 to 1 mirrors keep the diode branches' flicker from reaching the ring multiplied (at 4 to 1 the tracking mirror's branch made two thirds of the ring's phase noise). The bit capacitors sit slightly above binary weights so that the major carries do not open a gap. Eight identical `ckbuf` buffers load the eight nodes, each into its next stage as in `pll_core`: the spine's first stage, the clocked devices of the divider's first cell and of the retimer, and the dummy inverters. The buffer's input inverter has a 24-fin pull-down under an 8-fin pull-up, so that it switches near the middle of the starved ring's swing (rails near 0.07 and 0.52 V at tt) rather than at mid-supply; its output inverter is 16 fins each way.

| Figure (bench `osc`, 64 bands at 0.2 and 0.42 V, `vtrack` at vdd / 2) | tt | ss | ff |
|---|---|---|---|
| lowest frequency of the contiguous coverage | 0.360 GHz | 0.228 GHz | 0.650 GHz |
| highest frequency of the contiguous coverage | 2.534 GHz | 1.952 GHz | 3.313 GHz |
| smallest overlap of adjacent bands | 11.16% | 5.89% | 12.82% |
| band nearest 1.125 GHz at 0.31 V, and its gain there | 14, 1.45 GHz/V | 6, 1.18 GHz/V | 35, 1.53 GHz/V |
| ring supply current | 3,002 uA | 2,266 uA | 4,613 uA |
| CPU seconds | 432 s | 351 s | 524 s |

The coverage and overlap rows are `signoff sim signoff/ronspire.toml osc` at each corner on a05ae76 (the buffers' input inverter still 8 and 8 fins), all 64 bands at both control ends in four runs of one plain deck (`benches/osc.sp`), with trap at 5 ps (2.5 ps at ff); the gain and current rows are the same bench on 7a4016e. The first point of each run is counted 5 ns after the start, because the starved rails settle through their 800 fF: band 0 at 0.2 V at ss still counted 1% slow 2.5 ns in. The smallest overlap at ss, 5.89%, is between bands 0 and 1 at 1.64 GHz, well above the carrier; inside 0.995 to 1.25 GHz it is 10.65% (7a4016e). The ring before the tracking path (150 nm stages, ten times the first cut, a 640-fin footer on `vctrl` and fixed 100-fin footer and header) ran at 95% of its unstarved frequency at level 42, so a second control could add only a few percent; it covered 0.525 to 2.317, 0.302 to 1.696 and 0.949 to 3.033 GHz with at least 9.44, 6.14 and 11.10% overlap and drew 1,154, 823 and 1,772 uA (CI run of 405f31e). The ring now draws about 2.1 mW at tt, inside its 2.5 mW budget. Near the loop's operating point the first cut's curves were (by-hand runs of the ring-count deck, ±10 mV steps, 20 nm control path in brackets):

| Corner, band | frequency at 0.27 / 0.28 / 0.29 V | gain at 0.28 V (20 nm path) | gain at mid-supply (20 nm path) |
|---|---|---|---|
| tt, 19 | 1.097 / 1.113 / 1.128 GHz | 1.55 GHz/V (1.39) | 0.75 GHz/V at 0.35 V (0.62) |
| ss, 4 | 1.133 / 1.144 / 1.153 GHz | 1.00 GHz/V (0.81) | 0.61 GHz/V at 0.333 V (0.49) |
| ff, 55 | 1.067 / 1.086 / 1.106 GHz | 1.95 GHz/V (2.07) | 0.81 GHz/V at 0.368 V (0.69) |

## Charge pump and cancellation DAC

The pump steers code x 1 uA (from a 10 uA reference into binary legs) into a PMOS master, whose copy feeds the NMOS master diode. The NMOS master, the DN source and the DAC's units share one unit device, 12 fins at 2.4 um, so the DAC mirrors the master by geometry: master and DN 64 units, the DN replica and the dump buffer's tail 16, the replica amplifier's tail 1. A quarter-size replica and a two-pair amplifier hold UP (256 fins of 160 nm, its replica 64) equal to DN, and two amplifiers hold `dump` at `out`. The replica only holds a DC match: the UP source's gate hangs from the amplifier's output through 100 kOhm with 100 pF to the supply, and DN and the DAC take `vbn` from the master diode through 100 kOhm with 100 pF, poles near 15 kHz that keep the bias chain's and the replica's noise off UP and the DAC (failure note on pump noise through the UP gate). The pump's current follows a new code through that pole, 10.8 us at tt with the 8.3 pF of gates on `vbn`, which the real-number model carries.

The DAC sinks `code` units of Icp/64 while `fire` is high. A unit's current sigma under the specification's mismatch is about 1% at tt (gm/Id 19 per volt at 0.54 uA, 1,440 minimum devices of area; the 2-fin 40 nm unit of the first cut was in weak inversion at 33%, failure note on DAC units in weak inversion), and its gate stays at 0.51 V at ss at the largest trimmed current. A selected bit flows through its code switch to the tail, which 384-fin switches steer to `out` during the pulse and to `dump` outside it; a deselected bit is parked on `dump` through a switch of its own, so every unit's drain stays within a few millivolts of the tail and no gate charge moves `vbn` with the code (failure note on the DAC's tail step). All 255 units thus sink from `dump` outside a pulse; a feed of 4 units mirrored 64 times returns that current, and 20 pF holds `dump` within about 6 mV at the tt lock current while a pulse leaves it. The DAC register is eight latches of the project's own, transparent while `load` is high; the code from the logic changes only at the next divider edge, at least six periods after `load` ends. In the four-period cycles of band search and trim `load` ends at the next divider edge, which is harmless because the logic holds the code at 128 while cancellation is off.

| Figure (benches `pump` and `dac`) | tt | ss | ff |
|---|---|---|---|
| Icp at code 77, out 0.15 to 0.5 V | 76.2 to 82.6 uA | 74.8 to 89.1 uA | 79.0 to 84.1 uA |
| Icp at code 215, out 0.15 to 0.5 V | 166 to 214 uA | 134 to 206 uA | 193 to 221 uA |
| worst UP to DN mismatch, codes 28, 77, 215, 0.15 to 0.5 V | -0.41% | -1.52% | -0.23% |
| UP settling to 2% | 17 ps | 20 ps | 15 ps |
| output noise with UP into `out` at the lock voltage and code, 1 / 10 MHz | 2.91 / 2.86 pA/sqrt(Hz) | 3.08 / 3.05 pA/sqrt(Hz) | 2.96 / 2.83 pA/sqrt(Hz) |
| in-band floor that the pump sets (row `pump_noise_floor` at tt) | -115.1 dBc/Hz | -116.2 dBc/Hz | -114.6 dBc/Hz |
| DAC gain error against the pump, out 0.2 / 0.42 V | -1.88 / -1.08% | -2.16 / -1.18% | -1.84 / -1.01% |
| DAC nonlinearity over codes 0, 128 and 255, out 0.2 / 0.42 V | 0.35 / 0.21 LSB | 0.70 / 0.21 LSB | 0.42 / 0.20 LSB |
| DAC charge of a pulse at code 0 (switch charge) | 2.4 fC | 1.5 fC | 2.8 fC |
| DAC current settled to 2% after the fire edge, worst code, out 0.2 / 0.42 V | 93 / 71 ps | 117 / 98 ps | 86 / 56 ps |

The rows come from `signoff sim` runs of the `pump` and `dac` benches on the cells of 578eb1d, transistors on the schematic. The pump's noise is `.noise` of the bias cell and the pump at an operating point (plain deck `benches/pump_noise.sp`), at the corner's trimmed code and lock voltage of the CI run of 60425a4 (32 and 0.289 V at tt, 35 and 0.266 V at ss, 30 and 0.300 V at ff), with UP steered into `out`; the floor is 10 log10((2 pi f_out)^2 S_i 2 T_osc / (2 Icp^2 f_ref)) at 1 MHz with f_out 11.25 f_ref, the UP current for two periods a cycle. Nearly all of it is the UP source's own: 96.3% of the power at 1 MHz at tt, and 3.5% the UP gate's resistor. Before the gates were filtered it was 17.0 pA/sqrt(Hz) at 1 MHz and -100.2 dBc/Hz (the same bench on f39798b). Flicker noise is the kit model's own. The UP mismatch row at ss is at code 215 and 0.5 V, where the UP source nears the end of its compliance; at codes 28 and 77 it is within 0.2%. The DAC gain error is 64 times the DAC charge per code over the pump's UP charge in one period, less one, with the charge per code the slope over codes 0, 128 and 255, and the nonlinearity the largest departure from that line. Every input of the DAC bench comes through a `ckbuf`, and its pulse comes from a static master-slave flop of the bench's own with an output inverter. The code-0 pulse carries 1.5 to 2.8 fC of switch charge, a constant that the loop holds as a pulse offset. The DAC bench's register is loaded one period before each pulse, where the loop loads it about seven periods before. CI runs the pump bench at tt for its noise row; it does not run the DAC bench, whose gain error the model bench measures for itself.

### Cancellation DAC mismatch

The mismatch bench `dac_mc` runs the bias cell, the pump at code 32 and the DAC at tt, with `out` held at the lock voltage of 0.289 V and `dump` held by the pump's buffer, at operating points only. Each of 30 fixed seeds of `delvtrand` gives every device a threshold offset of 20 mV sigma over the square root of its area in one-fin 20 nm units. For each seed the bench measures the pump's UP current, the DAC current at code 0, at each single bit and directly at codes 63, 127, 128, 191 and 255; the current at an operating point stands in for the charge, which is that current for the one oscillator period that the retimer gates the pulse to. The charge per code is built from the bits, less a compression term that grows as the square of the total current (the tail drops as the code rises) fitted to the direct points. Its departure from the seed's best-fit line is taken along the bit-true modulator's code sequence at N = 11.25 (65,536 cycles after 1,024; a Python model that `make test` holds to the RTL over 4,096 cycles at two fractions) as a timing error at the reference, shaped by the trimmed sampled-loop model and integrated from 1 to 100 MHz. The gain error is a separate line of the noise budget, which takes the median seed's residue as its DAC mismatch source.

| Figure (bench `dac_mc` at tt, 30 seeds) | 12-fin 2.4 um units | 2-fin 40 nm units |
|---|---|---|
| residue jitter, worst (row `dac_mismatch_jitter`, at most 1 ps) / median | 0.50 / 0.19 ps | 13.40 / 5.47 ps |
| a unit's current sigma against its own DAC's fitted unit | 0.92% | |
| bit 0's current spread with the pump's legs and mirrors | 15.8% | 28.1% |
| worst DNL / INL | 0.49 / 0.30 LSB | -15.4 / 8.5 LSB |
| gain error against the pump, worst / sigma | -4.98 / 2.2% | -19.7 / 9.5% |
| without mismatch: unit current, gain error, residue jitter | 0.547 uA, +0.07%, 0.024 ps | 0.575 uA, -0.22%, 0.16 ps |
| cost | 434 operating points, 117 CPU s | 434 operating points, 88 CPU s |

The first column is `signoff sim` of the bench on the cells of 578eb1d, the second on 285e5a8, transistors on the schematic. With the UP source and its replica at 40 nm the gain error had a sigma of 6.8% over the seeds with the long DAC units, because UP copies DN through the replica's 32-fin PMOS; at 160 nm, 256 and 64 fins it is 2.2% (failure note on the UP source's mismatch). The residue moves by about 5% with the window of the modulator's sequence (other windows of the same length, with the 40 nm units).

## Front end

| Figure (benches `bias`, `pfd`, `retimer`, `filter`, `forced`) | tt | ss | ff |
|---|---|---|---|
| bias outputs iref_cp / iref_ring | 10.15 / 9.87 uA | 11.04 / 10.24 uA | 10.08 / 9.94 uA |
| bias start-up after a 10 ns supply ramp, to 90% | 7.8 ns | 8.5 ns | 7.3 ns |
| PFD gain at ±5 ps offset (no dead zone) | 1.03 | 1.05 | 1.03 |
| PFD worst error of UP less DN width, -500 to +500 ps | 3.7 ps | 5.5 ps | 3.2 ps |
| PFD reset delay, both flops set to reset | 27 ps | 37 ps | 21 ps |
| PFD reference edge to UP | 37 ps | 50 ps | 30 ps |
| PFD UP / DN width at zero offset | 59 / 62 ps | 78 / 82 ps | 47 / 49 ps |
| DAC pulse width less one period, 1.0 / 1.25 GHz | +0.73 / +0.76 ps | +0.61 / +0.59 ps | +1.06 / +1.06 ps |
| DAC pulse start after the divider edge | 1.53 periods | 1.55 periods | 1.53 periods |
| sample start after the divider edge | 3.54 periods | 3.55 periods | 3.53 periods |
| sample switch resistance at 0.2 / 0.42 V | 52 / 73 Ohm | 73 / 109 Ohm | 37 / 45 Ohm |
| charge injected at switch opening, 0.2 / 0.42 V | -0.41 / +0.38 fC | -1.88 / -0.38 fC | -0.67 / +0.32 fC |
| forcing level error against vdd code / 64, codes 0, 16, 26, 48, 63 | +0.02 mV | -0.25 mV | +0.20 mV |
| forcing resistance error against R1/8, same codes | +0.01% | +0.37% | -0.19% |
| forced step error against Icp R1/8, levels 22 and 42, pump code 47 | +0.01% | +0.33% | -0.15% |
| pump current forced up / down at level 22, code 47 | 52.6 / 51.4 uA | 58.5 / 56.2 uA | 53.0 / 52.1 uA |
| forcing network with `cal_force` low: supply current | 15.8 nA | 667 nA | 5.2 nA |
| forcing network with `cal_force` low: leakage into Cs / into the R1/C2 node | -8.8 / -0.40 nA | +215 / -0.34 nA | -4.6 / -0.52 nA |

The loop filter holds the plan's values for the sampled loop: Cs 3 pF, C2 1 pF, R1 4 kOhm, C1 330 pF, R3 1 kOhm and C3 0.5 pF, with the forcing network at R1/8. The forcing node is a 6-bit conductance DAC: bit resistors of 32 kOhm / 2^i less 1%, each driven by a PMOS of the kit's sram threshold and an RVT NMOS of 1% of its leg, both off while `cal_force` is low, and a fixed 32 kOhm unit to vss, so the level is vdd code / 64 (10.9 mV steps at 0.7 V) behind R1/8 at every code. The forced bench (`forced`, rows `forcing_resistance` and `forced_step`) holds pump and filter as transistors at operating points: the forcing node at five codes from 50 uA in and out, and the pump at code 47 forced up and down into the forcing network at levels 22 and 42, the step read at the filter node and at `vctrl` against the pump's own measured current times R1/8. That step is the trim's premise. It takes 9 to 13 CPU seconds a corner. The forcing rows above come from `signoff sim signoff/ronspire.toml forced` at each corner; at the crossing of ss devices with R 0.8 the resistance error is +1.06% and the step error +1.00% (run by hand, outside CI). The filter bench keeps its figures with the forcing network at code 32; its transient carries the DAC's off drivers on every filter instance and costs 97 to 101 CPU seconds a corner. Its switch and injection rows come from `signoff sim signoff/ronspire.toml filter` at each corner with the forcing network on Cs (this revision, outside CI). The switch resistance takes out the drop that the network's leakage makes with no test current, about 0.2 uA at ss, which would otherwise bias the 1 uA test 20% high. The injection at ss moved from -0.21 / +0.43 fC to -1.88 / -0.38 fC when the network moved onto Cs, while tt and ff moved by under 0.03 fC; the leakage alone moves Cs by under 0.03 mV in the 0.4 ns that the figure spans, so the cause is not isolated yet. In lock it is a static charge a cycle, which the loop holds as a pulse offset like the leakage. The PFD, retimer and filter rows come from `signoff sim signoff/ronspire.toml BENCH --corner CORNER` runs of this cut, the bias rows from the same command on the first cut, whose bias cell has not changed. The PFD and the retimer are built from the project's own flops and gates. Each PFD flop is a true-single-phase flop with its data tied high: its arming node precharges while its clock is low and the rising edge pulls the active-low output down, and 40 nm keepers hold both dynamic nodes through the half period. The reset is the NOR of the two outputs through one 150 nm inverter and a NAND with `en`, so `en` low holds both flops reset. The retimer is five true-single-phase flops. The PFD rows come from the present cell (70 devices); the cell it replaced, two static master-slave flops with a six-inverter reset delay (94 devices), gave the same widths at tt; over 40 ns of the settle deck at tt, run by hand, the present cell takes 12% fewer Newton iterations, each over 24 fewer devices. The sample switch closes while `cal_force` is high, and the forcing network ends on Cs, where the pump meets it: the trim current crosses neither the sample switch nor R3, and in lock what the off drivers leak (215 nA at ss, 150 nA at the crossing of ff devices with 0.665 V and 125 °C) is sampled with the pump's charge once a cycle instead of ramping C2 between samples. The leakage figures above come from `signoff sim signoff/ronspire.toml forced` at each corner on 627b643, and the crossings from `make forced-crossings` on the same tree (outside CI): at ss and -40 °C 2.2 nA leaks into Cs, and at both crossings under 0.5 nA reaches the R1/C2 node, with the forcing resistance and the forced step within 0.26% (see the failure note on the forcing network's leakage).

The settle run and the front-end charge-balance run stand the retimer's behavioural model (`spice/behavioural/retimer.sp`) in for the cell: XSPICE flops on the opposite ring phase with the cell's edge structure, as the real-number model has it. It captures div on the first clock edge after it, fires from the second edge for one period and samples from the fourth. Each output gate carries the fire or sample delay from the bench's own run of the retimer bench at its corner, less 13 ps (1 ps of clock path through the ring model's inverter or the sensing bridge, 2 ps of flop and half the output bridge's 20 ps ramp), so that fire and sample cross mid-supply at the fitted time after the clock edge. The settle bench reads both starts in its run, counted as the retimer bench counts them, from half a period before the clock edge that captures div, and prints them beside the retimer bench's at the run's period. In the loop the divider's delay puts its edge 0.43 periods ahead of that clock edge at tt, so fire starts 1.47 and sample 3.47 periods after the divider's own edge. The model it replaces fired a period early (see the failure note on the behavioural retimer). From `signoff sim signoff/ronspire.toml settle --corner tt` on commit d97a0ba (model in the run; transistors in the retimer bench); ss and ff have not been run with this model:

| Figure (bench `settle`, tt) | Model in the run | Retimer bench at the run's period |
|---|---|---|
| fire start after the divider edge, as the retimer bench counts | 1.5389 periods | 1.5389 periods |
| sample start after the divider edge, as the retimer bench counts | 3.5425 periods | 3.5424 periods |
| divider edge ahead of the capturing clock edge | 0.428 periods | |
| fitted fire / sample delay after the clock edge | | 34.53 / 37.66 ps |

## Tracking path

Calibration sets band, level and pump code at one die temperature, and at a fixed band and control voltage the ring then drifts with temperature by more than its control range. The tracking path holds the loop filter's C1 node, the integral of the loop's correction, at the trim level by moving `vtrack`, the ring's second starving control, so the main loop keeps the output frequency and the tracking path keeps `vctrl`, and with it the gain that the trim measured, where calibration left it.

`track` integrates C1 against a reference at the trim level onto its own 150 pF capacitor. The reference is a binary-weighted resistor network, as the forcing network is: legs of 6.4 MOhm / 2^bit from each level bit's own driver and a 6.4 MOhm unit to vss, scaled with the passives, so it gives vdd `level` / 64 behind 100 kOhm and draws at most 1.75 uA at tt. The drivers' fins scale with their legs' conductance, 3 PMOS and 2 NMOS RVT fins a unit, so the reference stays within 15 uV of vdd `level` / 64 at every level and corner, and `en` low drives every leg low. The network replaced a 64 x 10 kOhm string with a six-level selector tree, whose 250 devices raised the settle run's CPU per Newton iteration by about 70%; the cell now has 96 transistors. The integrator is an NMOS pair of 64 fins at 2 um on 4 nA a side, with diode-and-bleeder loads that raise its gain to about 200, and long RVT mirrors. While `hold` is high a 2 x 1.5 kOhm divider drives `vtrack` to vdd / 2 through a PMOS pair whose middle node is tied off when `hold` is low, so the off switch sees almost no voltage and leaks little; the divider draws current only while `hold` is high. Two comparators of about 100 nA each flag `vtrack` below vdd 12/64 (`low`) and above vdd 52/64 (`high`), from a 12:40:12 divider of 10 kOhm units that `en` switches off. The cell biases itself from a 2 MOhm resistor and a diode, and `en` low powers it down. The logic holds `vtrack` from reset to the close and through every recalibration, and restarts calibration when a flag stays set for the flag time (see Logic).

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | powers the cell |
| hold | in | high holds `vtrack` at vdd / 2 |
| c1 | in | the loop filter's R1/C1 node |
| level5..level0 | in | the trim level, vdd code / 64 |
| vtrack | out | the ring's second control |
| high, low | out | `vtrack` above vdd 52/64, below vdd 12/64 |

| Track bench (`track`, transistors) | tt | ss | ff |
|---|---|---|---|
| gm, capacitor, gm / C | 67.5 nS, 150 pF, 450 /s | 41.7 nS, 180 pF, 232 /s | 109.7 nS, 120 pF, 914 /s |
| vtrack's gain against vctrl's at the lock band (MHz/V) | 7,801 / 1,127 | 6,125 / 551 | 9,069 / 1,332 |
| unity-gain frequency of the tracking loop | 496 Hz | 409 Hz | 990 Hz |
| input offset sigma, from the pairs' areas (row `track_offset`, at most 0.7 mV) | 0.554 mV | 0.590 mV | 0.535 mV |
| leakage and systematic offset over gm at the calibration value (row `track_leakage`, within 0.5 mV) | 0.050 mV | 0.038 mV | 0.097 mV |
| input error one level inside the low / high flag | -0.80 / 1.48 mV | -1.35 / 12.3 mV | -0.65 / 1.38 mV |
| reference error, worst of levels 26 and 42 | +0.007 mV | +0.006 mV | +0.011 mV |
| high / low flag threshold error | -1.0 / 0.0 mV | +2.4 / -3.9 mV | -0.44 / -0.06 mV |
| hold: settling from 0 V to 1 mV, level error, step at release | 1.84 us, +1.52 mV, 0.006 mV | 2.35 us, +1.30 mV, 0.004 mV | 1.28 us, +1.74 mV, 0.009 mV |
| supply current with hold low / high, with en low | 3.28 / 231 uA, 59 nA | 4.44 / 183 uA, 1,972 nA | 4.22 / 304 uA, 2.8 nA |
| noise at `vtrack` at 1 MHz | 0.033 nV/sqrt(Hz) | 0.025 nV/sqrt(Hz) | 0.047 nV/sqrt(Hz) |
| reach over drift, up / down (rows `track_reach_up`, `track_reach_down`, at least 1.2) | 2.72 / 4.67 | 3.21 / 5.05 | 1.44 / 3.13 |
| CPU seconds, time points, Newton iterations | 138, 59,412, 198,711 | 115, 53,483, 174,772 | 136, 65,953, 215,542 |

The track bench holds the cell at operating points for gm, offset, leakage and the reference, sweeps `vtrack` slowly through the flags, runs `hold` from 0 V, and takes `.noise` at `vtrack`; the offset is an estimate from the areas of its five matched pairs, not a seeded run. It then counts the ring with its buffers at the lock band of N = 11.25, chosen by the logic's band search at level 26 at the corner, at the lock voltage and at level 42: at -40 and 125 °C with `vtrack` at vdd / 2 for the drift, and with `vtrack` at the flag threshold that the drift asks for, for the reach (`benches/track_reach.py`, with `.temp` after the kit header). Near the lock voltage the fully starved ring runs faster hot than cold at tt and ss, so there the loop calibrated at -40 °C must slow the hot ring, and the reach is counted in the drift's direction. The table comes from `signoff sim signoff/ronspire.toml track` at each corner on 872d080, the weighted reference on the fully starved ring, except the rows of gm, gain, unity-gain frequency, input error and hold, which come from the same bench on the string cell and the ring of 210f7bd. The flags deck carries `rshunt=1e9`, without which its DC sweep stopped where the low flag switches (failure note on the flag divider's sweep). The hold switch leaks near the high flag at ss and 125 °C, so one level inside the flag the integrator balances 12.3 mV from the level, which moves the lock point there but not within the tracking range.

The tracking loop's unity-gain frequency is 0.4 to 1 kHz, not the plan's 100 Hz, because `vtrack` moves the fully starved ring 7 to 11 times as much as `vctrl` does. It is still more than three decades below the 4 MHz loop, so it moves neither bandwidth nor peaking, and at 32 kHz it follows the spread triangle by about 3% of the triangle's share of `vctrl`, which moves only the split between the two controls. The tracking line of the noise budget is 0.011 ps at tt (model bench on the slow model's branch).

The slow model (`benches/slow_model.py`, in the model bench) holds the main loop as a static map, `vctrl` solving f(band, `vctrl`, `vtrack`, T) = N f_ref on curves that the bench counts at -40 and 125 °C at the corner's process and supply, and steps the integrator in 1 ms steps with the cell's gm, capacitor, leakage and its offset at three sigma either way. After a calibration at each end it holds the calibration temperature for ten time constants and then ramps at 0.1 °C/ms to the other end and back. From the slow model's states at -40, 25 and 125 °C the sampled-loop model gives bandwidth and peaking at the ring's local gain there and the trimmed code's pump current at that temperature. Started in lock at the same six states (a calibration at either end; -40, 25 and 125 °C), the full real-number model with the real logic (`benches/snapshot_bench.sv`, the band and code through the registers, the filter nodes, `vtrack` and the pump's filtered current set at the close, the ring at the state's temperature and drift) holds lock for 100 us at every corner: 6 of 6, no count error, the divider's phase within 0.006 of an oscillator period of its mean (row `temperature_snapshot_lock`; model bench by `signoff sim` at tt on 6c0865e, ss on 269580c and ff on d99556c, model).

| Slow model (model bench) | tt | ss | ff |
|---|---|---|---|
| worst distance of C1 from the level over the ramps (row `temperature_hold`, at most 2 mV) | 1.762 mV | 1.955 mV | 1.701 mV |
| ramps with an end flag set (row `temperature_flags`) | 0 | 0 | 0 |
| bandwidth at the tracked states (row `temperature_bandwidth`, 3 to 5 MHz) | 3.04 to 4.69 MHz | 2.66 to 5.55 MHz | 3.76 to 4.42 MHz |
| peaking at the tracked states (row `temperature_peaking`, at most 2 dB) | 0.40 to 0.53 dB | 0.37 to 1.83 dB | 0.51 to 0.56 dB |

The table is the model bench in the CI run of f06f3a5, where the band search keeps the slower of two bands. The bandwidth row misses at ss: the pump's reference rises about 1.68 times from -40 to 125 °C while the starved ring's gain at the tracked state moves far less, so a loop calibrated at 125 °C falls to 2.66 MHz at -40 °C, and one calibrated at -40 °C reaches 5.55 MHz at 125 °C. It stands in `signoff/pending`. With the nearest band the same bench gave 3.04 to 9.05 MHz and up to 3.26 dB at tt (CI run of 2ef5ba3), because the -40 °C calibration there sat at level 23, where the cold, fully starved ring's gain is low.

## Divider

Four TSPC 2/3 cells with range extension. An idle cell is held in the state it has just after an output edge, so it ends the chain below it and rejoins exactly as if it had kept running. The output is taken from the second cell's modulus output through two inverters, which gives the logic until two clock periods less 0.15 ns after the output edge to change the modulus.

| Figure (bench `divider`, 20 modulus steps at 1.25 GHz, loaded by the PFD and the retimer's input stage) | tt | ss | ff |
|---|---|---|---|
| cycles whose count differs from the applied modulus | 0 | 0 | 0 |
| clock edge to output rising edge | 64.6 ps | 83.5 ps | 53.2 ps |
| spread of that delay over the run | 0.15 ps | 0.19 ps | 0.30 ps |
| divider power | 4.28 uW | 3.79 uW | 5.29 uW |

The sequence crosses the 7/8 and 15/16 boundaries both ways from the ends of each range and to and from the calibration modulus 4 and the top modulus 31, with the modulus changing 0.36 to 0.94 ns after each output edge. The divider drives the PFD's div input, with the reference two oscillator periods ahead of each divider edge as in lock and the pump's switch gates on the PFD's outputs, and the retimer's input stage, whose clock is low whenever div moves; against the whole retimer the output edge moves by at most 0.22 ps at tt (run by hand). Clock, modulus word and reference reach the cells through `ckbuf`s. The table is the CI run of ed9a322.

The steps within a range (both directions of 8-15, 4-6 and 16-31, and 6-7, 7-6, 8-12, 12-9, 9-8) run in the full sweep, `make divider-sweep`, outside CI: every ordered pair of moduli 6 to 16 with the self pairs (121), each of 6 to 16 into and out of the calibration modulus 4 (22), and 31 to and from 4 and 16 (4), 147 steps in all. It is the same bench in eight parts of 13 to 24 steps (187 to 205 clock periods), consecutive parts sharing their boundary modulus. A part prints no count error only if it counted one cycle for each of its steps and each cycle's count equals the modulus word applied during it, so every ordered pair counted right at every corner. The table is make divider-sweep parts 1 to 8 at tt, ss and ff on commit 7bf83bc, outside CI (transistors), each part started with the make target's command and run folder, three at a time.

| Figure (full sweep, eight parts a corner) | tt | ss | ff |
|---|---|---|---|
| ordered pairs of moduli run | 147 | 147 | 147 |
| pairs with a count error | none | none | none |
| parts that failed or timed out | none | none | none |
| clock edge to output rising edge, mean of each part | 64.59 to 64.64 ps | 83.46 to 83.52 ps | 53.11 to 53.19 ps |
| largest spread of that delay in a part | 0.28 ps | 0.20 ps | 0.33 ps |
| CPU minutes of the eight parts; longest part | 28.8; 4.3 | 20.6; 2.7 | 25.6; 3.5 |
| Newton iterations of the eight parts | 1,096,520 | 974,730 | 1,206,360 |

The 24 parts took 75.0 CPU minutes. Each part stays well inside the bench's 16-minute limit.

## Spine

Each lane segment is a driver stage and a wire stage, then 150 um of wire as three pi sections. A stage is one repeater cell of one, two or four units' size: `spine_repeater` (two 24-fin inverters with a 12-fin cross-coupled pair) for the first driver, `spine_repeater_double` for the later drivers and `spine_repeater_quad` for every wire stage. A cell of several units has one device per position with the units' total fins, which costs the simulator a quarter of four parallel units and carries the same mismatch. Every lane is tapped after an even number of inversions.

| Figure (bench `spine`, real ring and buffers at about 1.1 GHz, CI run of 405f31e) | tt | ss | ff |
|---|---|---|---|
| duty cycle at lane 3, worst phase | 49.96% | 49.83% | 49.99% |
| quadrature spacing error at lane 3 | 0.14 ps | 0.63 ps | 0.01 ps |
| lane 1 / 2 / 3 delay against lane 0 | 31 / 63 / 93 ps | 43 / 87 / 127 ps | 22 / 46 / 67 ps |
| spine power | 0.78 mW | 0.80 mW | 0.89 mW |

Over 30 fixed seeds of threshold mismatch (bench `spine_mc` at tt in the CI run of 405f31e) the worst spacing error at lane 3 is 3.18 ps against the 4 ps limit, with 1.18 to 1.44 ps sigma per spacing, with the ring ten times the first cut and the clock buffers four times. The earlier attempts gave 6.97 ps (CI run of 1549e56, 40 nm control path), 6.69 ps with the ring's 20 nm control mirror (CI run of ed9a322), 6.48 ps with the earlier parallel units and 6.30 ps with the larger ring and the first cut's buffers (`signoff sim` on a5d7763). Both spine benches run the ring and buffers alone for ten cycles, then start the plain deck from an operating point with the ring held midway between the rising edges of p0 and p2; the mismatch bench runs its 30 seeds in one ngspice process at a 3 ps step. The buffers still set most of the spread: the sigma per spacing is above the plan's 1.0 ps, so another set of 30 seeds would exceed 4 ps in about a quarter of sets (failure note on ring and buffer mismatch).

## Loop

The levels `pll_core` (loop) and `ronspire` (loop, spine and lane loads) are hand-written SPICE. The divider takes the buffered p1, the retimer the buffered p5, the spine p0, p2, p4 and p6, and the buffers on p3 and p7 drive dummy loads.

| Port of `ronspire` | Meaning |
|---|---|
| en, pfd_en, dac_en | bias enable, PFD enable, cancellation DAC enable |
| cal_force, force_up, force_dn | calibration: forcing network on, pump forced up or down |
| level5 .. level0 | forcing level, vdd code / 64, while `cal_force` is high |
| ref | reference clock |
| band5 .. band0 | oscillator band, frequency falls as the code rises |
| icp7 .. icp0 | pump current, code x 1 uA |
| mod4 .. mod0 | divider modulus for the cycle after each divider edge |
| code7 .. code0 | cancellation code, taken by the DAC register on the sample pulse |
| div, vctrl | divider output and control voltage, for the logic and the benches |
| lane0_i .. lane3_qb | the four phases at each lane |

The closed loop settles after a 500 ps reference step with the front end as transistors (bench `settle`, N = 11.25). The bench counts the ring as the model bench does (the band, level and trim that the logic's searches pick, one band at one level a short run), fits its behavioural oscillator to that curve and its divider to a run of the transistor divider at modulus 11 (the delay at 11 and 12 differed by at most 0.11 ps), finds the front end's lock gap from a charge-balance run of bias, PFD, pump, DAC and filter as transistors with the retimer's model at the delays of its own run of the retimer bench (see Front end), presets every filter node from the inverse of the fitted tuning curve, and runs 2.1 us with bias, PFD, pump, DAC and filter as transistors and the modulator through `d_cosim`. The deck is plain (`benches/settle.sp`): the ring, divider and retimer come from `spice/behavioural/` with the ports of the blocks they stand for, a small include chooses each block's cell or model, and the retimer runs on the opposite ring phase as it does in `pll_core`. Each corner below is the bench's run in the CI run of 405f31e (`.ci/run` on a fresh clone, 8 cores, nothing else running), with the ring ten times the first cut and the larger clock buffers; the CI run of e72cbb5, with the first cut's ring and buffers, gave 1.12, 0.30 and 1.42 us, -72.0, -74.6 and -67.7 dBc and 2.4, 8.5 and 4.9%, and that of 60425a4, with the first cut's pump and DAC, 0.95, 0.26 and 1.26 us:

| Figure (bench `settle`, front end as transistors) | tt | ss | ff |
|---|---|---|---|
| settled to 10 ps (2% of the step) | 1.18 us | 0.27 us | 1.50 us |
| overshoot | 12.7% | 16.7% | 9.9% |
| phase offset at the end against the baseline | 5.5 ps | -0.6 ps | 7.0 ps |
| reference spur (second harmonic) | -71.8 dBc (-87.1) | -75.5 dBc (-93.7) | -67.6 dBc (-79.7) |
| coherent 100 MHz part of `vctrl`, peak | 34.3 uV | 29.0 uV | 42.4 uV |
| reference-rate ripple of `vctrl`, peak to peak | 0.16 mV | 0.14 mV | 0.41 mV |
| filter's own leakage at the lock voltage, into Cs and the R1/C2 node | -4.8 nA | +198.4 nA | -1.6 nA |
| band, lock voltage, fitted gain | 21, 0.285 V, 1,499 MHz/V | 6, 0.259 V, 1,163 MHz/V | 57, 0.299 V, 1,967 MHz/V |
| pump code, lock gap | 32, 1,839.9 ps | 34, 1,773.3 ps | 30, 1,858.3 ps |
| behavioural retimer's fire and sample starts (retimer bench), periods | 1.5320, 3.5359 (1.5320, 3.5358) | 1.5436, 3.5481 (1.5436, 3.5481) | 1.5246, 3.5282 (1.5246, 3.5279) |
| sampled-loop model on the same step: largest difference from the run, share of the step | 2.7% | 4.4% | 5.0% |
| phase step: CPU seconds, time points, Newton iterations | 1,107 s, 196,073, 588,202 | 1,007 s, 176,033, 522,567 | 1,194 s, 215,890, 654,607 |
| characterisation: CPU seconds, Newton iterations | 119 s, 112,023 | 108 s, 103,244 | 156 s, 135,727 |

The reference spur is the coherent part of `vctrl` at the reference frequency over the run's last 50 reference cycles, with its least-squares line removed, taken as a narrowband FM sideband through the run's fitted gain: 20 log10(Kvco V1 / (2 f_ref)) with V1 its peak amplitude, and the same at twice the reference frequency. Before the forcing network moved onto Cs its off drivers' leakage ramped C2 between samples and gave -55.4 dBc at ss (-74.1 dBc at tt, -69.1 dBc at ff, CI run of 7bf83bc). The lock gap balances the pump's net charge against the filter's own leakage at the lock voltage, an operating point of the idle filter (`benches/filter_leak.sp`); at ss the loop holds the 194 nA with a pulse about 49 ps shorter, and without it in the preset the run started away from lock and did not settle (see the failure note on the settle run's preset). The behavioural retimer fires on the second clock edge after the divider edge and samples on the fourth, as the transistor retimer does, with the clock-to-output delays of the retimer bench at the corner, which the settle and lock benches each run for themselves (6 CPU seconds at tt); the table's starts are counted as the retimer bench counts them, from half a period before the clock edge that captures div. The CI run of 1549e56, whose retimer model fired a period early and whose preset left out the leakage, gave 0.76, 1.55 and 1.17 us and 2.5, 3.2 and 2.8% at tt, ss and ff.

The sampled-loop model still waits the plan's three periods from the divider edge to the sample, where the run samples 3.47 periods after it; with 3.47 the largest difference from the run at tt on d97a0ba would be 3.1% against 3.3% (by hand, from that run's phase error).

The bench then runs the sampled-loop model (see Model) on the same 500 ps step, with the run's fitted gain, the pump current that the charge-balance run measured and the measured divider lag, and compares the model's phase error at each reference cycle with the run's. In steady state a reference cycle costs about 2,650 Newton iterations, as before the deck became plain; nearly all of its time points fall within 300 ps after the eight edges of each cycle (see the failure note on the phase step's time points). The deck runs at `xtrtol=7` (ngspice otherwise overrides trtol with 1 when code models are present) and the default reltol.

With behavioural blocks the same bench closes in seconds; its cases in `tests/cases/` are the steps from the behavioural loop to the transistor front end. The first two rows were run on the earlier deck, which Python wrote, and have not been rerun on the plain deck, on which `make loop-step1` settles in 1.27 us on commit d97a0ba, with the retimer model at the real-number model's default delays of 34 and 38 ps (1.07 us on 7bf83bc, whose model fired a period early; both by hand):

| Case (tt, N = 11.25, 500 ps reference step) | Transistors | Settled to 10 ps |
|---|---|---|
| every block behavioural, gain 1.03 GHz/V, pump code 46 (`make loop-step1`) | none | 1.15 us |
| oscillator fitted to the ring with its buffers (band 21, lock at 0.319 V, 902 MHz/V), pump code 53 (`LOOP_CASE=tests/cases/loop_step4_fitted_ring.toml signoff sim signoff/ronspire.toml settle --corner tt`) | none in the loop | 1.53 us |
| the bench's own setting (table above) | front end | 0.95 us |

The lock run places the loop (`pll_core`) in a plain deck, `benches/lock.sp`, with the spine's first stage (two `spine_repeater` cells) as the buffers' load on its own supply; the quad repeaters that this stage drives are left out, as in the oscillator bench, since they shape only its output edge. The spine lies outside the feedback path and the buffers isolate it from the ring, so the ten-cycle run leaves out the rest of the spine and the lanes, which the spine benches judge with the real ring and buffers. The bench fills the deck with a small setup file: the searched band and pump code, the preset lock voltage on every filter node and the reference edges 200 ps early. It counts the ring as the settle bench does, makes one front-end charge-balance run (the settle bench's deck, with the retimer's model at the delays of its own run of the retimer bench: at tt and pump code 32 the balance gap was 1,779.5 ps in the settle run on commit d97a0ba, and 1,780.8 ps with the transistor retimer in the same deck by hand, at 78 CPU seconds and a 5 ps maximum step against 32 at 50 ps) and a 12.7 ns start run of ring, buffers, divider and retimer (`benches/lock_start.sp`) for the first divider edge. The run starts from `uic` with the ring pattern, the static lines and every flop preset, because the IP's operating point fails in gmin and source stepping; the UP source's gate `vbp` is preset from the front-end run's operating point (see the failure note on the lock run). The modulator runs alone in `d_cosim`: in the closed state it is the only logic that acts within ten reference cycles, and presetting the whole `ronspire_ctrl` into its closed state would need a test hook in the product. The spine and lanes' power comes from a short run of ring, buffers, spine and own-transistor lane buffers at the lock run's band and control voltage (`benches/power.sp`), and `power_mw` is the sum of the two runs. The lock gap of the front-end run balances the filter's own leakage at the lock voltage, as in the settle bench. Figures from the CI run of 405f31e; with the first cut's ring and buffers (CI run of e72cbb5) the loop and spine drew 1.16, 1.13 and 1.30 mW, and the ten cycles took 206,856, 163,835 and 239,285 Newton iterations. The deck starts with `uic`, so it presets the pump's filtered gates and `dump` from the front-end run's operating point and holds `vbn` and the UP gate there for its first nanosecond: without the hold, the drains of the devices on `vbn` lifted it 3.3 mV in 0.2 ns at tt as they rose from 0 V, 6% of the DAC's current, which the gate's 10.8 us pole kept for the whole run, and the correction at tt fell to +0.11 mV (`signoff sim` at tt on 578eb1d):

| Lock run (loop, ten cycles, reference 200 ps early) | tt | ss | ff |
|---|---|---|---|
| count errors | 0 | 0 | 0 |
| correction sign (`vctrl` change) | +1 (+0.72 mV) | +1 (+0.60 mV) | +1 (+0.05 mV) |
| power, loop and spine (loop, spine) | 3.18 mW (2.44, 0.73) | 2.54 mW (1.81, 0.73) | 4.81 mW (3.86, 0.95) |
| band, level, pump code, lock voltage | 12, 26, 41, 0.287 V | 5, 28, 30, 0.289 V | 30, 26, 47, 0.301 V |
| lock gap, filter's own leakage | 1,825.6 ps, -4.9 nA | 1,774.9 ps, +179.7 nA | 1,825.3 ps, -1.6 nA |
| net charge on Cs in the first cycle, first DAC charge | +8.2 fC, 69.3 fC | +5.8 fC, 55.2 fC | +8.8 fC, 80.3 fC |
| ten-cycle run: CPU seconds, time points, Newton iterations | 1,384 s, 70,624, 238,302 | 999 s, 52,918, 176,830 | 1,698 s, 86,622, 293,319 |
| characterisation and power run: CPU seconds | 202 s, 16 s | 183 s, 12 s | 241 s, 23 s |
| with the track cell released: correction sign (`vctrl` change), `vtrack` at the first counted cycle less vdd / 2, its change in ten cycles | +1 (+1.32 mV), +3.5 uV, -4.2 uV | +1 (+0.87 mV), +2.3 uV, +1.4 uV | +1 (+1.06 mV), +7.2 uV, -12.5 uV |
| with the track cell released: ten-cycle run's CPU seconds, Newton iterations | 1,219 s, 238,334 | 771 s, 176,995 | 1,274 s, 293,457 |

Figures from `signoff sim signoff/ronspire.toml lock` at each corner on 36e02ed, transistors, with `vtrack` held at vdd / 2 through 5 kOhm; the last two rows from the same bench with the track cell released and its weighted reference, at tt on the cell's own branch (3df619a) and at ss and ff on cab41bd. With `track` in `pll_core` the deck drives the level lines at the trim level and releases the cell (`hold` low). The bench first finds the cell's own operating point at the run's C1, level and `vtrack` = vdd / 2 (`benches/lock_track.sp`) and presets the cell's internal nodes from it, since under `uic` its nA bias would start at 0 V; the deck holds `vtrack` at vdd / 2 for the first 5 ns through the switch that holds `vctrl`, since the devices' internal OSDI nodes, which `.ic` cannot reach, start at 0 V and released from t = 0 put `vtrack` 82 uV high at tt (failure note on the release kick). The start run carries a 150 pF capacitor on `vtrack`, preset at vdd / 2, as the cell has: without it the start run's ring fell 220 ps behind the ten-cycle run's in its first two periods, and the loop corrected that instead of the 200 ps offset (sign -1 at every corner in the CI run of c867469; see the failure note on the lock run's start run). The start run counts the ring from 4 ns over 12 periods, and the bench counts it again at the corrected voltage: at the fitted lock voltage the ring ran 2,499, 5,353 and 2,330 ppm fast (tt, ss, ff), after one correction by the fitted gain 19, 640 and 22 ppm, and the ten-cycle run takes a second correction from that count. `vctrl` moves about 7 uV for each uV of `vtrack` offset from the start run's, whose `vtrack` sits 22 uV above vdd / 2 at tt, so part of the spread between the held and released runs is where `vtrack` starts. With the string reference the cell made the ten cycles about a quarter dearer per Newton iteration; with the weighted reference the released run at tt took 1,219 CPU seconds against 1,384 held with the string cell. The net charge on Cs falls each cycle as the loop pulls the divider edge in. Without the spine, its lanes and the first stage's quad repeaters the ten cycles take 48% fewer Newton iterations at tt than the whole IP did (396,844). The loop locks near level 26 (0.28 V) with the trim's code for the gain there.

## Run cost

CPU minutes a corner of each bench in the CI run of 98ebc26 (`.ci/run` on a fresh clone, 8 cores, nothing else running, 39 minutes), from the cost each bench prints (the sum of its ngspice runs' analysis time), against the plan's share. The whole run took 185.5 CPU minutes, which `.ci/run` prints, against 200. The CI run of 405f31e, on the same design with the budget's front end at a pump code one away and 40 kicks in its transient, took 225.4 CPU minutes and 52 minutes, 17 of them in the planted faults, where the DAC fault stopped the model bench in the noise budget's check that the DAC fires at twice the pump's current (see Planted faults). Runs are compared between machines by their Newton iterations (failure note on the CI's CPU budget).

| Bench | tt | ss | ff | Plan's share |
|---|---|---|---|---|
| lock | 15.7 | 12.0 | 16.4 | 18 |
| settle | 16.7 | 14.9 | 18.3 | 18 |
| osc | 5.5 | 4.7 | 6.4 | 4 |
| divider | 3.1 | 2.8 | 3.4 | 4 |
| model, transistor runs, block fits and the noise budget's decks (its Verilator runs and Python are not printed separately) | 5.6 | 5.0 | 6.4 | 5 |
| spine | 0.8 | 0.8 | 0.8 | 2 |
| spine_mc, 30 seeds | 6.9 | | | 10 |
| dac_mc, 30 seeds at operating points | 1.4 | | | |
| pump, with its noise run | 0.2 | | | 0.5 |
| forced | 0.1 | 0.1 | 0.1 | |
| planted faults (wall; three patched copies, the DAC fault's model bench at three corners) | 13.4 | | | 8 in all |

With the ring ten times larger and the larger buffers the osc bench took 5.5 CPU minutes at tt against 3.6 in the CI run of e72cbb5 (its Newton iterations were not recorded then), the lock bench's ten cycles 17% more Newton iterations (242,715 against 206,856 at tt) and the settle run's phase step 4% more (588,202 against 563,577). The noise budget adds about 3 CPU minutes a corner to the model bench, most of it the kick transient, and the DAC fault, which must move a row of the model, reruns the whole model bench at each corner. The DAC, bias, PFD, retimer and filter benches read no row, so CI does not run them; they print their cost too (`signoff sim`). The pump bench runs at tt only, for its noise row, and `dac_mc` at tt.

## Crossings

Each block's shortest bench also runs once at the specification's crossings, outside CI (`make crossings`, or `make BLOCK-crossings` for one block): slow and cold (ss, 0.665 V, -40 °C), fast and hot at low supply (ff, 0.665 V, 125 °C), and the passives against the transistors (ss with R and C at 0.8, ff with R and C at 1.2). The table is one run of every target on 75faf97, the ring ten times the first cut and the clock buffers four times, seven runs at a time alongside the doubled wire loads; a failed run is given with its first error. The PFD, retimer and clock buffer scale no passive, so their passives settings are the plain ss and ff corners.

| Block (bench) | slow and cold | fast and hot at low supply | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|
| bias (`bias`), reference current | 6.63 uA | 16.59 uA | not run: signoff refuses a deck whose own text never names the scaled passive | not run, as at ss |
| PFD (`pfd`), gain error | 2.87 ps | 4.79 ps | 5.51 ps | 3.20 ps |
| retimer (`retimer`), fire width error at 1.0 GHz | +0.76 ps | +1.28 ps | +0.59 ps | +1.00 ps |
| filter (`filter`), switch on resistance low / high, charge injection low / high | failed: operating point, timestep too small | 48.2 / 63.7 Ohm, -0.73 / +0.69 fC | 72.9 / 108.5 Ohm, -1.36 / -0.13 fC | 37.1 / 45.5 Ohm, -0.70 / +0.31 fC |
| pump (`pump`), in-band floor, worst UP/DN mismatch | failed: the DC sweep's operating point, then a missing supply vector | -116.9 dBc/Hz, -1.07% | -118.3 dBc/Hz, -5.84% | -112.5 dBc/Hz, -0.12% |
| DAC (`dac`), gain error at 0.2 / 0.42 V | -1.95 / -1.09% | -1.95 / -0.88% | -1.10 / -0.93% | -2.15 / -1.23% |
| forcing network (`forced`), Thevenin resistance and forced step against R1/8 | -0.04%, -0.03% | +0.25%, +0.25% | +1.06%, +1.00% | -0.46%, -0.43% |
| divider (`divider`), count errors over 20 cycles, delay | 0, 72.4 ps | failed: the start run stops at 34 ps, timestep too small | 0, 81.6 ps | 0, 52.1 ps |
| oscillator (`osc`), coverage, smallest overlap | 0.376 to 2.395 GHz, 9.22% | 0.638 to 1.950 GHz, 8.76% | 0.416 to 1.700 GHz, 8.29% | 0.710 to 3.029 GHz, 9.58% |
| spine (`spine`), quadrature error and duty cycle at lane 3 | failed: the bench's band table has no entry for ss at -40 °C, so the ring ran at 1.63 GHz | 0.15 ps, 49.96% | 0.31 ps, 49.88% (ring at 1.35 GHz) | failed: the table takes no account of the passives, so the ring ran at 0.89 GHz |

Every row that these benches read was met where the run gave a figure: `band_cover_low`, `band_cover_high` and `band_overlap` at all four, `forcing_resistance` and `forced_step` at all four, `divider_transitions` at three, `pump_noise_floor` at three, and `duty_cycle` and `quadrature_corners` at two. The failures stay on the open list; none has been mended, and no crossing has become a row of its own. On 6357a62, with the first cut's buffers, the retimer's operating point also failed at slow and cold, and the pump's DC sweep failed there at code 77. Two large figures have no row: the pump's UP/DN mismatch of -5.84% at code 215 with the passives at 0.8 (-1.52% at ss), and the DAC's nonlinearity of 1.82 LSB at 0.2 V there (0.35 LSB at tt).

## Doubled wire loads

Nothing analog is drawn, so every bench that a row reads runs once more with the estimated wire load doubled, `cwire` at 0.3 fF on every node of the own cells, and with it the spine's wire resistance and capacitance, which follow `cwire` (`make wire-loads`, outside CI: `signoff sim ... --at cwire=0.3e-15` at each of the row's corners). The 1x column is the CI run of 98ebc26, the 2x column one run of every target on 75faf97, which differs from it only in documents and test helpers. Margins are to the specification's limit, worst corner first where the row is held at every corner.

| Row (bench) | Limit | 1x tt / ss / ff | 2x tt / ss / ff | Worst margin 1x, 2x |
|---|---|---|---|---|
| band_cover_low (`osc`) | at most 0.995 GHz | 0.525 / 0.302 / 0.949 | 0.525 / 0.301 / 0.948 | 0.046, 0.047 GHz |
| band_cover_high (`osc`) | at least 1.25 GHz | 2.317 / 1.696 / 3.033 | 2.285 / 1.669 / 3.002 | 0.446, 0.419 GHz |
| band_overlap (`osc`) | at least 5% | 9.44 / 6.14 / 11.10 | 9.79 / 6.54 / 11.38 | 1.14, 1.54 points |
| divider_transitions (`divider`) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | met, met |
| bandwidth (`model`) | 3 to 5 MHz | 3.90-4.04 / 3.82-4.00 / 3.81-4.06 | 3.94-4.08 / 3.83-3.98 / 3.84-4.09 | 0.81, 0.83 MHz |
| peaking (`model`) | at most 2 dB (stretch 1) | 0.41 / 0.63 / 0.56 | 0.41 / 0.65 / 0.56 | 1.37, 1.35 dB |
| jitter_spread_off (`model`, tt) | at most 3.5 ps | 2.48 | 2.46 | 1.02, 1.04 ps |
| jitter_spread_on (`model`, tt) | at most 4 ps (stretch 3) | 2.54 | 2.49 | 1.46, 1.51 ps |
| quantisation_formula (`model`, tt) | at most 1 dB | 0.34 | 0.34 | 0.66, 0.66 dB |
| cancellation_match (`model`) | at most 5% | 1.89 / 2.17 / 1.84 | 1.92 / 2.23 / 1.85 | 2.83, 2.77 points |
| spread_depth (`model`) | 0.45 to 0.52% | 0.494 / 0.494 / 0.494 | 0.494 / 0.494 / 0.494 | 0.026, 0.026 points |
| spread_rate (`model`) | 31 to 33 kHz | 32.01 / 32.01 / 32.01 | 32.01 / 32.01 / 32.01 | 0.99, 0.99 kHz |
| cold_start (`model`) | at most 200 us | 172.2 / 172.2 / 172.1 | 172.2 / 172.2 / 172.1 | 27.8, 27.8 us |
| calibration_failures (`model`) | 0 | 0 / 0 / 0 | 0 / 0 / 0 | met, met |
| lock_typical, lock_corners (`settle`) | at most 2 us | 1.18 / 0.27 / 1.50 | 1.27 / 0.29 / 1.50 | 0.50, 0.50 us |
| model_agreement (`settle`) | at most 20% | 2.7 / 4.4 / 5.0 | 2.8 / 8.1 / 4.7 | 15.0, 11.9 points |
| reference_spur (`settle`) | at most -65 dBc | -71.8 / -75.5 / -67.6 | -72.0 / -74.7 / -67.8 | 2.6, 2.8 dB |
| count_typical, count_corners (`lock`) | 0 | 0 / 0 / 0 | 0 / 0 / failed | met, failed at ff |
| correction_typical, correction_corners (`lock`) | +1 | +1 / +1 / +1 | +1 / +1 / failed | met, failed at ff |
| power (`lock`, tt) | at most 50 mW | 1.81 | 2.23 | 48.2, 47.8 mW |
| duty_cycle (`spine`) | 47 to 53% | 49.96 / 49.83 / 49.99 | 49.94 / 49.75 / 50.00 | 2.83, 2.75 points |
| quadrature_corners (`spine`) | at most 4 ps | 0.14 / 0.63 / 0.01 | 0.15 / 0.65 / 0.01 | 3.37, 3.35 ps |
| quadrature_mismatch (`spine_mc`, tt) | at most 4 ps | 3.18 | 4.46 | 0.82, -0.46 ps |
| forcing_resistance (`forced`) | within 2% | +0.01 / +0.37 / -0.19 | +0.01 / +0.37 / -0.19 | 1.63, 1.63 points |
| forced_step (`forced`) | within 2% | +0.01 / +0.33 / -0.15 | +0.01 / +0.33 / -0.15 | 1.67, 1.67 points |
| pump_noise_floor (`pump`, tt) | at most -110 dBc/Hz | -115.1 | -115.1 | 5.1, 5.1 dB |
| dac_mismatch_jitter (`dac_mc`, tt) | at most 1 ps | 0.50 | 0.50 | 0.50, 0.50 ps |

Two rows fail at twice the wire load, and both stay on the open list (`wire_loads_doubled`). The quadrature mismatch rises to 4.46 ps, most likely because the doubled spine wire slows the edges on which the buffers' and repeaters' threshold offsets act; the split was not measured. The lock bench at ff stops before its ten cycles, in its front-end charge-balance run, with the timestep too small at 17.4 ns (on the source of one pump code bit), so it gives no count, correction or power there; the same deck ran at ff at 1x and at tt and ss at 2x. Neither has been mended. The 2x runs took 151 CPU minutes, seven at a time alongside the crossings.

## Logic

`ronspire_ctrl` (in `rtl/`) runs on two clocks. The register block, sequencer, band search, level search, trim, lock detection and flag timer run on `ref_clk`. The spread triangle, the MASH 1-1-1 modulator, the phase-error accumulator and the requantiser run on `div_clk`, the divider output. After reset the controller loads N = 11.25 with cancellation on, spread off and the automatic restart on, holds `vtrack` at its calibration value and starts calibration at once.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk, div_clk, rst_n | in | 1 | clocks and asynchronous reset, released on each clock through its own synchroniser |
| reg_addr, reg_wdata, reg_we | in | 5, 16, 1 | register write on `ref_clk` |
| reg_rdata | out | 16 | register read, combinational from `reg_addr` |
| mod | out | 5 | divider modulus for the cycle after each divider edge, 4 while the loop is open |
| dac_code | out | 8 | cancellation code for the next divider edge, 128 while the loop is open |
| band, icp | out | 6, 8 | oscillator band and pump current code |
| pfd_en, qnc_en | out | 1 each | PFD and cancellation DAC enable, high while the loop is closed |
| cal_force, force_up, force_dn | out | 1 each | forcing network on, pump forced up or down |
| level | out | 6 | forcing level, vdd code / 64: 32 in idle and bias settle, 26 in band search, the trial level in level search, the level found in trim and after |
| track_hold | out | 1 | registered; holds `vtrack` at its calibration value: high from reset and in every state but closed, low from the cycle after the close |
| track_high, track_low | in | 1 each | `vtrack` near the top or bottom of its reach; asynchronous, each through its own two-stage synchroniser on `ref_clk` |
| lock, cal_fail | out | 1 each | status |

| Address | Register | Reset | Range and meaning |
|---|---|---|---|
| 0 | control | 3 | bit 0 start, bit 1 cancellation (code follows p; off holds 128), bit 2 spread, bit 3 manual (band and pump code from registers 6 and 7, no calibration), bit 4 restart off (no automatic restart from the closed state). A write with start set restarts the sequence; start clear holds the loop open. Bits 15 to 5 are dropped, and a write that sets any of them sets the clamp flag. |
| 1 | ratio integer | 11 | 9 to 12 |
| 2 | ratio fraction, bits 23 to 16 | 0x40 | 0 to 255 |
| 3 | ratio fraction, bits 15 to 0 | 0 | |
| 4 | spread depth | 328 | down-spread in units of 2^-16 of N (328 is 0.50%), 0 to 1311 |
| 5 | spread half-period | 1562 | divider cycles from top to bottom of the triangle (1562 gives 32.0 kHz), at least 64 |
| 6 | band | 32 | band in manual mode, 0 to 63 |
| 7 | pump code | 47 | pump code in manual mode and during the trim's count, 1 to 255 |
| 8 | trim gain | 5559 | target count difference per unit of N in 1/256 counts (21.7 counts for 2 pi times 2.7 MHz), at least 1; a write starts the setup's products again |
| 9 | status | | bit 0 lock, bit 1 cal_fail, bit 2 lock lost, bit 3 write clamped, bits 7 to 4 sequencer state, bit 8 restarted on a tracking flag, bit 9 restarted on lost lock, bits 10 and 11 `track_high` and `track_low` as synchronised (live); writing 1 to bit 2, 3, 8 or 9 clears it |
| 10, 11, 12, 13 | band, pump code, trim difference, level | | read only: the band, code and forcing level in use and the last forced count difference |
| 14 | flag time | 3906 | time a tracking flag must stay set before an automatic restart, in units of 256 reference cycles (3906 is 10.0 ms), 1 to 65535 |

A write outside a register's range is clamped to the nearest end and sets the clamp flag; a write to an address above 14 is ignored and sets the flag too.

| State | Code | Loop | track_hold | Leaves when |
|---|---|---|---|---|
| idle | 0 | open, forced at level 32, modulus 4 | high | start is set |
| bias settle | 1 | as idle | high | 256 reference cycles have passed (none after an automatic restart) and the centre ratio and trim target are computed; in manual mode, to closed once the cycles have passed |
| band search | 2 | as idle at level 26, trial bands | high | six windows (seven if every trial was too slow); the first after 750 cycles, the others after 16 |
| level search | 3 | as idle in the chosen band, trial levels 22 to 42 | high | six windows of 256 cycles, each after 750; a seventh at 23 or 41 when the nearest level is an end of the range and the target lies beyond it; to failed on a level miss |
| trim | 4 | at the level found, pump forced up, then down, at the preset code | high | two windows of 2,048 cycles, each after 750; to failed when the code is out of range |
| closed | 5 | PFD, DAC and modulator running | low | with the restart on, a tracking flag held for the flag time or lost lock (automatic restart, to bias settle); a restart write; start cleared |
| failed | 6 | closed on the chosen band and level, `cal_fail` high, with the preset code (level miss, or a trim difference of zero or less) or the trimmed code clamped to 1 or 255 | high | a restart write or start cleared |

A write to control with start set leads from any state to bias settle, and start cleared leads from any state to idle. `track_hold` follows the state one cycle late.

Band search is a binary search over the six band bits with the filter forced at level 26 (about 0.28 V), the middle of the window that the pump's compliance leaves where slow transistors meet low passives. Each trial counts divider edges at modulus 4 over 256 reference cycles, and keeps a bit while the count is at or above the target of 64 N (frequency falls as the code rises). The first window waits 750 reference cycles for C1 to follow the new level; the later ones wait 16, since only the band moves. The band chosen is the fastest trial whose count was at or below the target, which is the slower of the two bands that straddle it, so the level search always reaches the target from level 26 upwards (band 63 where every trial was faster, and the level search then looks below 26). The nearest band would not do at slow devices. There one band step at level 26 is 8.8 to 10.5%, while the fully starved ring tunes only 2.3 to 2.9% from level 26 down to 22, so a target between two bands but nearer the faster one can lie below that band's floor. When every trial was too slow, band 0 is counted in a seventh window, because the search never reaches it otherwise. The band search has no verdict of its own; the level search judges a miss.

Level search is a binary search over the six level bits in the chosen band (frequency rises with the level), each trial clamped into levels 22 to 42: from 0.2 V plus the preset code's forced step, up to the UP source's compliance less the Cs swing, at every corner. Each window of 256 cycles starts after the trim's 750-cycle wait, because C1 follows a new level through R1 + R1/8 with a 1.5 us (tt) to 2.1 us (ss) time constant; without the wait the search ends a level or more from the target. The level kept is the trial whose count was nearest the target, the lower on a tie. If that is level 22 or 42 and the target lies beyond it, one more window counts the level one step inside; when the end's error exceeds that one-step difference, no level comes within one level step of the target, so `cal_fail` is set and the loop closes on that band and level with the preset code, without a trim. With spread enabled both searches and the trim aim at the triangle's centre, N (1 - depth / 2), so the lock point moves only half the depth either side of the trim point.

The trim works at the level found, with the preset pump code. It forces the pump up and then down into the forcing network, waits 750 reference cycles each time for C1 to settle (five times (R1 + R1/8) C1), and counts divider edges over 2,048 cycles each. The new code is the preset code times the target difference over the counted difference D = c+ - c-, with the target in 1/256 counts, rounded half up, from one pass of the serial divider. In lock the tracking path holds C1, and with it `vctrl`, at the level, so the gain at the level is the gain in lock and the trim needs no correction toward the lock point. A difference of zero or less, or a code outside 1 to 255, sets `cal_fail`.

Lock detection has two tests, and lock is declared after 1,024 reference cycles that pass both. The count test carries the difference between reference and divider edge counts from the start of qualification and fails when it has moved by two. The window test samples `ref_clk` at every divider edge through a two-stage synchroniser: in lock every divider edge falls 0 to 4 oscillator periods after the reference edge, inside the reference's high half (5 ns). An edge whose phase error p is below -1.5 may fall within half a period of the reference edge, where the sample would be marginal, so such edges are not judged. A loop that slips 5 ps a cycle leaves the window within about 300 cycles. The window is the reference's high half, so the reference's duty cycle must stay within about 40 to 60%.

`track_hold` holds `vtrack` at its calibration value from reset to the close, so every count of band search, level search and trim sees it there, and releases it one cycle after the close. While the loop is closed, `ronspire_flag_timer` counts reference cycles as long as either synchronised flag is set, and starts again from zero when both clear. When a flag has stayed set for the flag time (10.0 ms at reset, about the tracking loop's settling), or lock detection drops lock, the sequencer restarts calibration: it returns to bias settle without the 256-cycle wait, since the bias stays up, sets status bit 8 for a flag or bit 9 for lost lock (lost lock also sets bit 2), and raises `track_hold` again for the whole recalibration. The restart reloads the band and the preset pump code from registers 6 and 7 before the searches, because the trim scales the preset by the gain it counts at the code in use; a trim counted at the previous trimmed code would come out too large by the preset over that code. Control bit 4 turns the restart off, and the loop then stays closed through a held flag or lost lock. The failed state never restarts by itself and keeps `track_hold` high, so after a failed calibration `vtrack` stays at its calibration value until a restart write or start cleared. In manual mode an automatic restart closes the loop again on the next cycle, on the register band and code, with `track_hold` high for that one cycle.

The spread triangle moves the whole 29-bit ratio (5 integer and 24 fractional bits) down by N times the depth register and back. In the reference domain one serial shift-and-add multiplier computes N times the depth, the centre ratio N less half of it, and the trim's target; a serial divider divides the amplitude by the half-period; the divider domain adds the quotient each cycle and carries the remainder, so each half-period ends exactly at the amplitude. The integer and fractional parts are split after the triangle, and the fraction's least significant bit is forced to 1, so a rational fraction such as 0.25 gives a sequence of period 2^24 instead of a short pattern of tones.

| Crossing | From, to | Scheme |
|---|---|---|
| ratio, spread step and half-period, cancellation and spread enables | `ref_clk` to `div_clk` | `setup_handshake`: a held 86-bit word, request and acknowledge toggles through two-stage synchronisers |
| loop closed (modulator run) | `ref_clk` to `div_clk` | `run_sync`, two stages |
| divider edge count | `div_clk` to `ref_clk` | `divider_edges`, a 16-bit Gray counter through two stages |
| window misses | `div_clk` to `ref_clk` | `window_miss_count`, an 8-bit Gray counter through two stages |
| reference level at the divider edge | `ref_clk` to `div_clk` | `reference_level_sync`, two stages; its first stage is the window test's sampler |
| tracking flags | `track` to `ref_clk` | `track_high_sync`, `track_low_sync`, two stages each |
| reset release | `rst_n` to each clock | `ref_reset_sync`, `div_reset_sync` |

The logic is clean under Verilator's `-Wall` (`make logic-lint`) and is read and synthesised by Yosys through `read_slang`. `yosys -p "read_slang ...; synth -flatten -top ronspire_ctrl; stat"`, run by hand on the merge of the logic branch (commit 3bdd26b), gives 8,014 generic cells, 1,420 of them flops.

### Logic bench

The logic bench (`make logic-bench`, and bench `logic` of `signoff run`) builds two Verilator binaries that run `ronspire_ctrl` around the real-number model of the analog blocks (`model/`), the tracking block included. `logic_bench` runs fourteen loops and a bare controller side by side for 230 us. `restart_bench` runs two loops with the automatic restart on until both have locked again after their restart (320 us in the run below), at most 400 us. Both take the ring table and the ideal level and code from `tests/logic/loop_checks.sv`. The model's parameters are the plan's typical figures (band 0 at 1.656 GHz and 0.981578 per band step at 0.31 V, gain 0.886 of the frequency per volt, R1 4 kOhm), scaled per case as the table says; they are not fitted to transistor benches. The ideal level and code of each case come from the same model: the level at which the chosen band meets the target, and the code that holds Icp R1 Kvco / N at 2 pi times 2.7 MHz with the gain at the level found.

The cases with a drift speed it up some ten thousand times over a die's at 1 C/ms: the harness writes a flag time of 2 (5.12 us), runs the tracking path at a gm/C of 5e5 per second instead of 300, and from the close speeds the ring up 45% in 20 us, past the 39% that `vtrack` makes up by its low flag (a gain of 1.28 per volt on `vtrack`).

From `signoff sim signoff/ronspire.toml logic` on dba61d6, RTL on the real-number model with the plan's typical figures, not transistors (99 checks passed in the two binaries, none missed):

| Case | Result |
|---|---|
| N = 11.25, typical | locks 153.8 us after reset; band 20, the fastest at or below the target at level 26; level 27 against an ideal 26.84; pump code 47 against 47.2 |
| N = 11.25, DAC code against the pump pulse of the edge it follows | 7,615 pulses in lock, none more than 1.5 codes off, worst 1.01 |
| N = 9.95, gain 1.66 times, R 1.2 times | locks at 153.9 us; band 26, the fastest at or below the target; level 27 (26.76); code 23 (23.4) |
| N = 12.5, gain 0.59 times, R 0.8 times | locks at 153.9 us; band 15, the fastest at or below the target; level 28 (27.95); code 100 (101.2) |
| two bands 9.5% apart straddle N = 11.90, the nearer and faster one's flat bottom above it (band 1 at 1.2345 GHz at level 26, 1.2054 GHz at its floor) | locks at 153.9 us; band 2, 6.13% below the target at level 26; level 31 (30.71); code 26 (26.2); the same case with the band search of ecd3d91 (`sh benches/logic_bench.sh`, by hand) set `cal_fail` on band 1 at level 22 and missed 5 checks |
| ring fast enough that the target needs the lowest level | locks at 163.9 us, the latest from reset; band 63; level 22 (21.70), kept by the end check; code 45 (44.8) |
| ring slow enough that the target needs the highest level | locks at 156.6 us; band 0; level 42 (41.60); code 54 (54.0) |
| gain falling with `vctrl`, 31% higher 35 mV below 0.28 V | trimmed at level 26 (0.2844 V), locks at 0.2866 V; D 161; code 71 against 71.46 for the gain at the level (72.96 for the gain at the lock point) |
| no band and level reach the target | `cal_fail` set, state failed, closed on band 0 at level 42 with the preset code 47, never locks |
| loop 0.05% off, pump dead | never locks in 230 us (113 window misses) |
| spread on at N = 10.000, 11.000, 12.000 (cold start with spread) | locks at 153.8 us and keeps lock; 0.494% down-spread; no step above 0.034% between 1 us windows |
| spread on at N = 11.000, aim | search target 702 counts (702 at the centre, 704 at N); trim target 238.26 counts (238.27 at the centre); level 26 against 26.20 |
| restart off, drift past the reach from the close, 8% jump of the ring's frequency at 180 us | the low flag from 162.1 us, one flag time expiry, no restart, state closed; the jump drops lock once and sets the lost flag, and the loop locks again without a restart; `vtrack` held at vdd / 2 through calibration and released 10 ns after the close |
| N = 11.28, DAC 3% low and 300 nA leaking into Cs (lock at the edge of the phase window) | locks at 153.8 us and holds lock for the 7,614 reference cycles to the end; band 20, level 27, code 47; the divider edge falls 117.1 ps earlier than (2 + p) periods on average, against 117.0 ps from the charge balance, 0.5 ps rms about that; 4 of 7,615 edges in lock fall before their reference edge, the earliest by 47.1 ps, all with p of -1.88 or below, which the window test leaves out |
| registers on a bare controller | reset values, flag time 3906 with the restart and flag bits clear; clamps of ratio, band, pump code and flag time (0 to 1); a control bit above bit 4 and a write to address 15 flagged; the level register; clamp flag clear; control bit 4 turns the restart off; start 0 holds the loop open |
| restart bench: drift past the reach from the close, gain 1.66 times | restart 5.14 us after the low flag rose, status bit 8 alone; first code 28, the preset 47 in use at the second trim, which chooses 28 (27.9 ideal) on band 39 at level 26; locks again 151.24 us after the restart; `vtrack` held at vdd / 2 through both calibrations |
| restart bench: 8% jump of the ring's frequency at lock | lost lock restarts calibration at 153.9 us, status bit 9 alone; the second trim, from the preset 47, chooses 47 (47.1) on band 24 at level 27; locks again 151.15 us after the restart; `vtrack` held at vdd / 2 through both calibrations |

The time from an automatic restart to lock is the `relock_us` row, at most 200 us: 151.24 us at worst. The simulation took 278 and 36 CPU seconds in the two binaries. The leak in the phase window case is above the 215 nA that the forcing network's off drivers leak at ss and 125 °C (forced bench). It runs at N = 11.28 because at 11.25 the modulator keeps p above -1.76 over the run's lock span, and no edge would fall before its reference edge. `make logic-trim` checks the trim's arithmetic alone against known codes (three differences, a gain falling with the level, which leaves the code alone, the largest code, codes beyond 255 and below 1, no forced difference and swapped forced counts) and that it counts two forced windows after their waits and no unforced window.

### Calibration sweep

The bench `calibration` (`benches/calibration_sweep.py`) runs the logic's band search, level search and trim, as `benches/ring_search.py` mirrors them, on the ring with its eight buffers counted at the corner with `vtrack` at vdd / 2, for every N from 9.95 to 12.5 in steps of 0.01 with the spread off and on (512 calibrations). The counts are quantised as the logic's windows quantise them, and each point of the ring is counted once, so the sweep costs about 60 to 130 ring runs of one point. For each calibration it checks that `cal_fail` stays low, that the band's counted frequencies at levels 22 and 42 bracket N f_ref and the bottom of the spread, and that the sampled-loop model after trim gives 3 to 5 MHz at the lock point's local gain (the quadratic through the trim's counted points and its level) and the trimmed code's share of the pump's UP current there, from the pump bench's DC sweep with its bias cell. The slow and cold crossing (ss devices, 0.665 V, R and C 20% high, -40 °C) has rows of its own.

From `signoff sim signoff/ronspire.toml calibration` at each corner on the sources of dba61d6 (transistor counts, model bandwidth); the CI run of f06f3a5 gave the same figures, at 560, 446, 1,016 and 364 CPU seconds:

| Figure | tt | ss | ff | ss at -40 °C |
|---|---|---|---|---|
| failed calibrations of 512 (row `sweep_calibration_failures`) | 0 | 0 | 0 | 0 |
| band short of the target or the spread's bottom (row `sweep_reach`) | 0 | 0 | 0 | 0 |
| bandwidth after trim (row `sweep_bandwidth`, 3 to 5 MHz) | 3.64 to 4.61 MHz | 3.65 to 4.56 MHz | 3.48 to 4.64 MHz | 3.18 to 4.79 MHz |
| largest peaking | 0.49 dB | 1.01 dB | 0.59 dB | 1.20 dB |
| bands, levels, codes chosen | 10 to 15, 26 to 30, 27 to 39 | 4 to 7, 26 to 33, 26 to 37 | 25 to 37, 26 to 28, 33 to 45 | 1 to 3, 26 to 31, 18 to 51 |
| ring runs, CPU | 90, 694 s | 89, 540 s | 130, 1,163 s | 56, 470 s |

With the band search that kept the nearest band (the same bench on the search of ecd3d91), 26 calibrations failed at ss (N = 11.40 to 11.52 with the spread off, 11.43 to 11.55 with it on) and 113 at ss and -40 °C (N = 10.39 to 10.66 and 11.59 to 11.86 off, 10.41 to 10.69 and 11.62 to 11.89 on), and the bandwidth fell to 2.95 and 1.06 MHz where the loop locked below level 22 (failure note on the band search's straddle).

## Model

The real-number models in `model/` read like the blocks' equations: the bias current settles after `en`, the PFD is a pair of resettable flops with a reset delay and a pulse width, the pump sources or sinks code x 1 uA (scaled by the bias), the DAC sinks its registered code x Icp/64 while `fire` is high and takes the code on `sample`, the filter integrates the charge on Cs, with a constant leakage into it that is 0 unless set, exactly at every current change and steps the rest of the network (C2, R1 with C1, R3 with C3, and the forcing network at vdd `level` / 64 behind R1/8 while `cal_force` is high) by the trapezoidal rule in 20 ps steps, the ring's frequency follows each band's own tuning curve c0 + c1 v + c2 v^2 from a file that the model bench writes, held flat past the curve's turning point, times 1 + g (`vtrack` - vdd / 2) for the tracking control and a relative drift per second for temperature (without the file, f_b (1 + kappa (v - v_mid) + curvature (v - v_mid)^2) on a geometric band table), the tracking model integrates C1 against vdd `level` / 64 with its gm / C, holds `vtrack` at vdd / 2 while `hold` is high and flags it below vdd 12/64 and above 52/64, the divider counts oscillator edges with `ronspire_divider_count` and adds its fitted delay, and the retimer counts the oscillator's falling edges with its fitted fire and sample delays. The divider's count is written once: the settle run's behavioural divider is the same module, run through `d_cosim` in one library with the modulator. `ronspire_loop_model` wires them as the block diagram does, with ports that face `ronspire_ctrl`. Its parameters can be set per instance or by plusargs (`+ronspire_ring_curves=...`, `+ronspire_filter_rscale=...`), which is how the model bench passes fitted values. `make model-smoke` closes the loop with a fixed modulus and checks the models against known answers, and `make divider-model` checks the divider's count at twelve moduli.

The sampled-loop model (`benches/loop_model.py`) is the discrete-time loop of the plan: the pump's net charge lands on Cs at the reference edge, Cs and C2 share charge three periods after the divider edge and stay joined for one period, and the continuous filter and the oscillator run between samples. Each sub-interval is discretised exactly with a matrix exponential. It gives the closed-loop phase transfer and the transfers from a charge on Cs and from the oscillator's own phase to the output. On the plan's typical values (gain 1.03 GHz/V, code 46) it gives 3.94 MHz and 0.40 dB; the continuous third-order approximation of the same filter gives 3.15 MHz. For the first filter of the plan (R1 6 kOhm, C1 120 pF, C2 2 pF, Cs 4 pF) the sampled model gives 1.53 dB of peaking where the continuous one gives 0.60 dB. The join is treated as an instant charge share. The filter bench's switch of 37 to 109 Ohm with Cs in series with C2 gives a join time constant below 0.1 ns; run with the switch as a resistance, the typical case peaks 0.03 dB higher at 100 Ohm and 0.14 dB higher at 300 Ohm.

The model bench (`model`) runs at its corner, in `.temp`-shifted runs as well for the slow model (see Tracking path). It counts the ring with its eight buffers (plain deck `benches/ring_fit.sp`, one band at one level a run) and runs the logic's band search at level 26, its level search (levels 22 to 42) and its trim (forced steps of Icp R1/8 at the level, the gain taken at the level itself) for N = 9.95, 11.25 and 12.5 with the spread off and on, the counts quantised as the logic's windows quantise them. Band trials at least 2% from the target on the counted period ladder, and level trials bounded by counted neighbours, are decided without a run of their own. It writes the counted curves for the real-number model, and runs the real `ronspire_ctrl` around the real-number models in Verilator with those curves, the corner's R and C scales and supply, the pump's and DAC's measured gains, and the PFD, bias, divider and retimer parameters from short runs of their own benches at the corner (PFD reset delay and pulse width, bias current and start-up, divider delay, retimer fire and sample delays): cold start at each ratio with the spread off and on, the logic's band, level and code, and the spread's depth and rate at N = 11.25. It compares the logic's choice with its own and counts a band, a level more than one away or a code more than one away as a mismatch. The sampled model then gives bandwidth and peaking at each lock point's own local gain, from the quadratic through the trim's two counted points and its level, at the code the logic chose (the loop's state at the moment lock is declared; the tracking path then brings it to the level over the next milliseconds, where the slow model's snapshots take over): each ratio with the spread off, and at the top and the bottom of the spread with the spread on. A failed calibration is its own figure, `calibration_failures`, with a row that holds it at 0.

Figures from the model bench in the CI run of 98ebc26 (`.ci/run` on a fresh clone), with the ring ten times the first cut and the clock buffers four times. Its pump model follows a new code through the cell's 10.8 us pole (`PUMP_TIME_CONSTANT`, scaled with the corner's passives). Bandwidth and peaking come from the sampled-loop model on the ring counted as transistors at the corner, cold start and the logic's choices from the real-number models with the real logic:

| Model bench | tt | ss | ff |
|---|---|---|---|
| band, level, code at N = 9.95 / 11.25 / 12.5, spread off (logic) | 27, 26, 31 / 21, 26, 31 / 17, 26, 32 | 9, 24, 30 / 6, 25, 31 / 4, 25, 32 | 63, 23, 33 / 57, 26, 29 / 48, 26, 29 |
| the same with the spread on (logic) | 27, 26, 30 / 21, 26, 30 / 17, 26, 32 | 10, 28, 38 / 6, 25, 31 / 4, 25, 32 | 63, 23, 33 / 57, 26, 28 / 48, 26, 29 |
| lock voltage at N | 0.281 to 0.290 V | 0.254 to 0.294 V | 0.264 to 0.299 V |
| local gain at lock, N and spread bottom | 1,321 to 1,611 MHz/V | 819 to 1,267 MHz/V | 1,443 to 2,151 MHz/V |
| bandwidth, each ratio spread off and both spread extremes | 3.90 to 4.04 MHz | 3.82 to 4.00 MHz | 3.81 to 4.06 MHz |
| largest peaking | 0.41 dB | 0.63 dB | 0.56 dB |
| cold start, worst of six; calibration failures; mismatches with the bench's own search | 172.2 us; 0; 0 | 172.2 us; 0; 0 | 172.1 us; 0; 0 |
| DAC gain error against the pump, worst of 0.2 and 0.42 V | 1.89% | 2.17% | 1.84% |
| spread depth and rate at N = 11.25, 0.50% and 32 kHz set | 0.494%, 32.01 kHz | 0.494%, 32.01 kHz | 0.494%, 32.01 kHz |
| PFD pulse width / reset delay | 60.3 / 27.0 ps | 79.7 / 36.8 ps | 48.1 / 20.7 ps |
| bias current / start-up time constant | 10.15 uA / 3.40 ns | 11.04 uA / 3.70 ns | 10.08 uA / 3.16 ns |
| divider delay; retimer fire / sample delay after the oscillator edge | 66.2 ps; 28.5 / 31.8 ps | 85.2 ps; 38.7 / 42.7 ps | 54.8 ps; 21.8 / 24.8 ps |
| ring counts; CPU seconds of the transistor runs (noise budget included), Newton iterations; Verilator CPU seconds | 20; 333 s, 504,961; 59 s | 25; 303 s, 447,589; 62 s | 21; 385 s, 583,457; 69 s |

The larger clock buffers drive the divider's and retimer's clocks harder, so the divider's delay and the retimer's delays after the oscillator edge moved by +2.1 and -6.1 ps at tt from the first cut's 64.1 and 34.5 ps.

The pump model's scale is the measured current a code over the fitted bias current, since the pump model multiplies by the bias model's reference; taken once more, it put the logic's codes 8 to 11% low at ss in a `signoff sim` run of the model bench.

Before the level search the trim measured the ring's gain at mid-supply, and the lock point's own gain differed from it by 31% at ss and 128% at ff, where N = 9.95 failed calibration (see the failure note on the trimmed gain).

## Noise budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter figures are estimates from simulated sensitivities and device noise, not from a noisy run. The model bench builds the budget at its corner, at N = 11.25, from transistor runs of the blocks and the sampled-loop model (`benches/noise_budget.py`).

The ring's phase noise comes from its impulse sensitivity and its devices' noise. One transient of the ring with its eight buffers and their loads (`benches/ring_isf.sp`), at the calibrated band and lock voltage, puts 40 small charge kicks on the ring: 20 of 1 fC on p0 across its cycle, 8 of 10 fC on each starved rail and 4 of 5 fC on the header mirror's gate. Each kick's phase step, read from straight-line fits of the differential crossings before and after it, over the charge is the sensitivity at the phase where it landed; the other ring nodes repeat p0's with their measured delays, and the rails and mirror gate repeat every eighth of a cycle. At four bias points spread over an eighth of a cycle, `benches/ring_noise.sp` holds every ring node, both rails and the mirror gate at their voltages from the transient and runs `.noise` at 10 kHz and 100 MHz with the current of each held node as its output, which gives every device's noise current into the nodes it joins. The two points split each device's noise into a thermal density and a flicker coefficient. A device's channel noise leaves one held node for another, so its sensitivity is the difference of the two nodes'. Devices that repeat each other a fraction of a cycle apart (a stage's device on either side of any stage) form a class whose samples cover the cycle. The ring's phase noise is then

S_phi(f) = sum over devices of <Gamma^2 S_thermal> / (2 pi f)^2 + sum over devices of <Gamma sqrt(K_flicker)>^2 / f / (2 pi f)^2, and L(f) = S_phi / 2,

with the averages taken over the cycle. The band switches' noise reaches the ring through their capacitors and is counted as the held nodes see it. The buffers' own additive noise and the spine are left out.

The front end's sources come from `.noise` of the transistor cells at the lock point (`benches/front_noise.sp`): the pump with UP steered into a held output, with the bias cell and the pump's replica amplifier in circuit, and the DAC at code 128 fed from the pump's `vbn`. Each is a current density that flows for its part of the cycle (two oscillator periods for the pump, one for the DAC), and so a charge on Cs each reference cycle. The filter's `.noise` at `vctrl` (`benches/filter_noise.sp`), weighted over the cycle by the sample switch's open and closed times, gives the resistors' voltage noise, which reaches the output through Kvco / f. The sampling switch leaves kT Cs C2 / (Cs + C2) of charge at each share, and the reference source is taken at a floor of -150 dBc/Hz, an assumption of this budget and not a simulated figure. The quantisation residue and the DAC's truncation come from the modulator's own sequence (the logic's modulator, bit-exact in Python) with the DAC gain error that the model bench measures against the pump.

Each source is shaped by the sampled loop at the lock point's own gain and the code the logic chose: charge on Cs through the charge transfer, the ring and the voltage on `vctrl` through the oscillator's transfer |1 - H|, and the reference and quantisation through H. A source sampled at the reference rate is computed to 50 MHz through the sampled loop, and its images from 50 to 100 MHz are the line at f_ref - f weighted by the continuous loop's response at f against f_ref - f. The jitter is sqrt(2 int L(f) df) / (2 pi f_out) from 1 to 100 MHz. With the spread on, the budget is taken at both ends of the triangle with the gain and code of the spread calibration, and the output's tracking error of the measured triangle (its odd phase harmonics through 1 - H, between 1 and 100 MHz) is added in root-sum-square; the worst end is the figure.

| Line, rms jitter 1 to 100 MHz (bench `model`, N = 11.25, spread off) | tt | ss | ff | Plan's line |
|---|---|---|---|---|
| ring, thermal | 1.47 ps | 3.04 ps | 0.94 ps | 1.5 ps with flicker |
| ring, flicker | 0.14 ps | 0.18 ps | 0.12 ps | |
| pump, with the bias and replica | 0.70 ps | 0.67 ps | 0.74 ps | 0.6 ps with the DAC |
| DAC | 0.67 ps | 0.65 ps | 0.69 ps | |
| filter resistors R1 and R3 | 1.65 ps | 1.68 ps | 1.66 ps | 1.2 ps |
| sampling switch, kT/C of each share | 0.46 ps | 0.54 ps | 0.39 ps | 0.4 ps |
| reference, -150 dBc/Hz floor assumed | 0.14 ps | 0.13 ps | 0.14 ps | 0.2 ps |
| quantisation residue at the measured DAC gain error | 0.16 ps | 0.13 ps | 0.21 ps | 0.6 ps at 3% |
| DAC truncation | 0.27 ps | 0.23 ps | 0.30 ps | 0.4 ps |
| total, spread off (`jitter_off_ps`) | 2.48 ps | 3.65 ps | 2.23 ps | 2.2 ps (limit 3.5 at tt) |
| total, spread on, worst end with the tracking error (`jitter_on_ps`) | 2.54 ps | 3.68 ps | 2.29 ps | limit 4, stretch 3 at tt |
| ring phase noise at 1 MHz, free-running | -101.6 dBc/Hz | -95.9 dBc/Hz | -105.1 dBc/Hz | -101.5 dBc/Hz |
| closed form against the modulator's sequence, worst bin 1 to 50 MHz (`qn_formula_error_db`) | 0.34 dB | 0.34 dB | 0.34 dB | limit 1 dB |
| residue at a 5% DAC gain error with truncation, 1 to 50 MHz (`residue_5pct_ps`) | 0.60 ps | 0.47 ps | 0.78 ps | 1.0 ps |
| lock point of the budget: band, voltage, local gain, Icp | 21, 0.285 V, 1,498 MHz/V, 32.4 uA | 6, 0.258 V, 1,158 MHz/V, 34.1 uA | 57, 0.298 V, 1,961 MHz/V, 30.8 uA | |

The table is the model bench in the CI run of 98ebc26; all of it is an estimate from simulated sensitivities and device noise on the transistor schematics, and the sampled-loop model. The rows are held at tt, where the total is 2.48 ps against 3.5 ps and 2.54 ps with the spread on against the 3 ps stretch. At ss the ring is 6 dB noisier (hot, at 0.665 V and 71% of tt's current) and the total is 3.65 ps; the specification sets no jitter there. The filter resistors are the largest line at tt, 1.65 ps against the plan's 1.2 ps, because the lock gain is 1.5 GHz/V rather than 1.03 (DR40); the total leaves the loop's impedance as it is. The pump and DAC together give 0.97 ps against 0.6 ps, both set by their own output devices (the UP source 96% of the pump's noise power at 1 MHz and the DAC's bit-7 source 95% of the DAC's, in a run of `benches/noise_front.py` by hand at tt with the first cut's ring). The ring's noise power at 1 MHz comes from its main inverters (52%) and keepers (36%), and the control path's six devices give the remaining 12%. The DAC mismatch residue is judged by its own bench (`dac_mc`, 0.19 ps median), which shares no result with this one, and would add under 0.01 ps in root-sum-square. The kick transient took 184 CPU seconds at tt, about half of the model bench's ngspice time.

![Phase noise by source at tt](phase_noise.png)

The specification's closed form for quantisation with cancellation off, L(f) = (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 |H(f)|^2, is checked against the modulator's own sequence of 4,194,304 cycles through the same sampled loop, bin by bin over 1 to 50 MHz (a Hann-windowed estimate with 24.4 kHz bins). A sequence at the reference rate has no spectrum of its own above 50 MHz; the bins from 1 to 50 MHz stand for 1 to 99 MHz of the closed form's span, whose 50 to 100 MHz part is their mirror. `residue_5pct_ps` is the gain residue at a 5% DAC gain error with the truncation, one sequence, from 1 to 50 MHz.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; the row it names must fail there. The CI run of 98ebc26 caught all three in 13.4 minutes, the DAC fault's model bench at three corners setting the time. In the CI run of 405f31e the DAC fault was not caught: the noise budget, new in the model bench, stopped it with a check that the DAC at code 128 sinks twice the pump's current, so `cancellation_match` gave no value instead of failing. That check now asks only that the DAC fire, and the patched copy's model bench at tt gave a gain error of 27.2% against the 5% limit (`signoff sim` on 75faf97).

| Fault | Slip | Row that catches it | Seen on a patched copy |
|---|---|---|---|
| `spine_narrow_q_wire` | q pair of the far segments routed at minimum width | `quadrature_corners` | caught in the CI runs |
| `spread_on_fraction` | spread triangle taken from the fractional word alone | `logic_bench` | three failed checks of the logic bench (spread cases at N = 10.000, 11.000 and 12.000 spread by -9.5 to -7.8%) |
| `dac_short_msb_source` | DAC's bit-7 source drawn with the fins of bit 6 | `cancellation_match` | DAC bench at tt: gain error -24.7% at 0.2 V and -25.6% at 0.42 V; model bench at tt: 27.2% worst |

## Departures from the plan

| Plan | As built | Reason |
|---|---|---|
| ring devices at twice minimum length | 100 nm main devices | at 150 nm the stages, not the rails, set the frequency at the top of the level window, so a second starving control could add only a few percent; 100 nm stages leave the rails in charge |
| ring 2.5 mW, scaled by the noise budget; a light starve with fixed footer and header | fully starved ring, four times the size that set its tuning, with `vctrl` and `vtrack` each through a 1 to 1 mirror, about 2.1 mW at tt | the tracking path needs the rails to set the frequency; the 1 to 1 mirrors keep the diode branches' flicker out of the ring; the noise budget puts the whole estimate at 2.44 ps at tt |
| forcing DAC of resistors 32 kOhm / 2^i driven by inverters of 1% | resistors 1% below 32 kOhm / 2^i, drivers gated by `cal_force`, sram-threshold PMOS and RVT NMOS | with exact resistors the drivers put the Thevenin resistance 1.0 to 1.4% high at every corner and 2.06% high at the ss crossing with R 0.8; low-threshold drivers of these widths would leak about 5 uA into the filter at ss |
| `qnc_dac` takes `ck` and `div` | `qnc_dac` takes `fire` from the `retimer` leaf cell, which also makes `sample` | one flop chain times both the DAC pulse and the sample switch |
| DAC idle current to `dump` | deselected units parked on `dump`, and a mirror feeds all 255 units' current (4 Icp) into `dump`, which carries 20 pF | without a feed the idle current of up to 4 Icp starved the dump buffer; with a feed of 2 Icp and cut-off deselected units, `dump` sagged with the code and the long units' drains stepped at each pulse (failure note on the DAC's tail step) |
| loop impedance halved with Icp doubled (DR40) | Icp, R1 and the capacitors as before | the DAC's unit left weak inversion by its length (12 fins at 2.4 um), not by a larger current; the noise budget puts the filter resistors at 1.65 ps at tt and the total at 2.49 ps against 3.5 ps, so the halving is not needed for the row |
| forcing network at the R1/C2 node | forcing network on Cs, sample switch closed while `cal_force` is high | at the R1/C2 node the off drivers' leakage ramps C2 between samples (a -55.4 dBc reference spur at ss); on Cs it is sampled with the pump's charge, and the trim current crosses neither the switch nor R3 |
| TSPC 2/3 cells | semi-static cells with 60 nm keepers and a `hold` input; output from the second cell | the evaluate node of the first cut drooped; a held idle cell rejoins as if it had kept running; the later tap gives the logic time to change the modulus |
| lanes loaded by the kit's BUFx4f in every bench | the lock run's lanes loaded by the BUFx4f's devices as own transistors; the spine bench keeps the kit cell | the extracted cell costs a fifth of each Newton iteration of the lock run, and only its input load reaches the IP |
| PFD: reset through a delay of about 80 ps | reset is the NOR of the two active-low flop outputs through one 150 nm inverter and a NAND with `en`, 27 ps from both set to reset; UP and DN stay 59 and 62 ps wide at zero offset at tt | the six-inverter delay and the static flops held the settle run's steps near 0.65 ps for about 200 ps every cycle |
| DAC register of own flops | eight latches, transparent while `load` is high | half the devices and no switching while `load` is low; the code changes only at the next divider edge |
| lock run from an operating point | lock run from `uic` with the ring pattern, the static lines, the filter and every flop preset | the operating point of the whole IP fails in gmin and source stepping |
| clock buffers of 2 and 4 fins | 8 and 16 fins | the quadrature mismatch row needs the buffers' threshold mismatch halved; the ring ten times larger carries the larger input |
| clock buffer switching at mid-supply | input pull-down 24 fins under an 8-fin pull-up | the starved ring swings between rails near 0.07 and 0.52 V at tt; at mid-supply the buffers ran at 45.5% input duty and the quadrature mismatch reached 4.82 ps |
| tracking loop at about 100 Hz | 0.4 to 1 kHz | `vtrack` moves the starved ring 7 to 11 times as much as `vctrl`; still more than three decades under the loop, so bandwidth and peaking do not move |
