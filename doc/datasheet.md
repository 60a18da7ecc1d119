# Ronspire datasheet

Ronspire multiplies a 100 MHz reference into 0.995 to 1.25 GHz in four quadrature phases for the transmitter lanes. The loop locks with the divider edge two oscillator periods after the reference edge, so the phase-frequency detector issues UP pulses only, of (2 + p) periods, where p is the phase error that the MASH 1-1-1 modulator puts on that edge. The cancellation DAC sinks 64 (p + 2) units of Icp/64 for one oscillator period, from the same sampling capacitor that the pump charges, so in lock the two charges cancel and only the loop's own phase error moves into the filter. A retiming chain clocked by the oscillator times the DAC pulse (one to two periods after the divider edge) and the sample switch (three to four periods after it), and the DAC register takes the next code on the sample pulse.

Every figure below names the bench that made it and is from transistors on the schematic netlists (no layout exists). Block benches are run with `signoff sim signoff/ronspire.toml BENCH --corner CORNER`; only the benches that a row of `signoff/ronspire.toml` reads run in CI. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C -20%).

## Oscillator

Four pseudo-differential stages of 150 nm devices with cross-coupled keepers, starved from `vctrl` through shared rails, and a 6-bit bank of switched capacitors on every node. The bit capacitors sit slightly above binary weights so that the major carries do not open a gap. Eight identical `ckbuf` buffers load the eight nodes.

| Figure (bench `osc`, 64 bands at 0.2 and 0.42 V) | tt | ss | ff |
|---|---|---|---|
| lowest frequency of the contiguous coverage | 0.525 GHz | 0.308 GHz | 0.924 GHz |
| highest frequency of the contiguous coverage | 2.036 GHz | 1.460 GHz | 2.729 GHz |
| smallest overlap of adjacent bands | 10.98% | 6.72% | 13.67% |
| largest band step | 3.54% | 4.95% | 2.56% |
| band nearest 1.125 GHz at 0.31 V | 19 (1.163 GHz) | 5 (1.133 GHz) | 54 (1.159 GHz) |
| gain in that band | 1.03 GHz/V | 0.61 GHz/V | 1.71 GHz/V |
| ring supply current | 96 uA | 62 uA | 156 uA |

The table is the `osc` bench of the CI run of `signoff run`, which finished all 64 bands at each corner. The ring draws far less than its 2 mW budget, and its phase noise has not been estimated yet.

## Charge pump and cancellation DAC

The pump steers code x 1 uA (from a 10 uA reference into binary legs) from 128-fin sources of 40 nm length. A quarter-size replica and a two-pair amplifier hold UP equal to DN, and two amplifiers hold `dump` at `out`. The DAC unit is a 2-fin device on the pump's master gate `vbn`, so one unit carries Icp/64 at the same drain voltage as the pump's sources. The DAC register is eight latches of the project's own, transparent while `load` is high; the code from the logic changes only at the next divider edge, at least six periods after `load` ends. In the four-period cycles of band search and trim `load` ends at the next divider edge, which is harmless because the logic holds the code at 128 while cancellation is off.

| Figure (benches `pump` and `dac`) | tt | ss | ff |
|---|---|---|---|
| Icp at code 77, out 0.15 to 0.5 V | 78.7 to 87.8 uA | 84.7 to 96.6 uA | 79.6 to 89.1 uA |
| Icp at code 215, out 0.15 to 0.5 V | 199 to 229 uA | 194 to 242 uA | 207 to 234 uA |
| worst UP to DN mismatch, codes 28, 77, 215, 0.15 to 0.5 V | 0.14% | -1.13% | 0.13% |
| UP settling to 2% | 15 ps | 16 ps | 13 ps |
| DAC gain error against the pump, out 0.2 / 0.42 V | +0.92 / -0.84% | -0.47 / -1.77% | +1.73 / -0.53% |

The DAC gain error is 64 times the DAC charge per code over the pump's UP charge in one period, less one, with the charge per code the slope over codes 0, 128 and 255. Every input of the DAC bench comes through a `ckbuf`, and its pulse comes from a static master-slave flop of the bench's own with an output inverter. The DAC rows come from `signoff sim` runs of the `dac` bench at each corner, with the register as latches; they match the runs with the earlier master-slave register within 0.01 percentage points. The pump rows come from the same command on the `pump` bench before the DAC's register was redrawn; the pump itself did not change.

## Front end

| Figure (benches `bias`, `pfd`, `retimer`, `filter`) | tt | ss | ff |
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
| charge injected at switch opening, 0.2 / 0.42 V | -0.44 / +0.35 fC | -0.21 / +0.43 fC | -0.68 / +0.32 fC |
| forcing resistance / R1 (plan 0.125) | 0.1241 | 0.1309 | 0.1214 |

The loop filter holds the plan's values for the sampled loop: Cs 3 pF, C2 1 pF, R1 4 kOhm, C1 330 pF, R3 1 kOhm and C3 0.5 pF, with the forcing network at R1/8. The sampled model that must confirm bandwidth and peaking with them is not built yet. The PFD, retimer and filter rows come from `signoff sim signoff/ronspire.toml BENCH --corner CORNER` runs of this cut, the bias rows from the same command on the first cut, whose bias cell has not changed. The PFD and the retimer are built from the project's own flops and gates. Each PFD flop is a true-single-phase flop with its data tied high: its arming node precharges while its clock is low and the rising edge pulls the active-low output down, and 40 nm keepers hold both dynamic nodes through the half period. The reset is the NOR of the two outputs through one 150 nm inverter and a NAND with `en`, so `en` low holds both flops reset. The retimer is five true-single-phase flops. The PFD rows come from the present cell (70 devices); the cell it replaced, two static master-slave flops with a six-inverter reset delay (94 devices), gave the same widths at tt; over 40 ns of the settle deck at tt, run by hand, the present cell takes 12% fewer Newton iterations, each over 24 fewer devices. The sample switch closes while `cal_force` is high, and the forcing network joins the filter at the R1/C2 node, ahead of R3, so the trim current does not cross R3.

## Divider

Four TSPC 2/3 cells with range extension. An idle cell is held in the state it has just after an output edge, so it ends the chain below it and rejoins exactly as if it had kept running. The output is taken from the second cell's modulus output through two inverters, which gives the logic until two clock periods less 0.15 ns after the output edge to change the modulus.

| Figure (bench `divider`, 31 modulus steps at 1.25 GHz) | tt | ss | ff |
|---|---|---|---|
| cycles whose count differs from the applied modulus | 0 | 0 | 0 |
| clock edge to output rising edge | 66.9 ps | 86.5 ps | 55.0 ps |
| spread of that delay over the run | 0.13 ps | 0.12 ps | 0.18 ps |
| divider power | 4.26 uW | 3.78 uW | 5.27 uW |

The sequence crosses the 7/8 and 15/16 boundaries both ways from the ends of each range and steps to and from the calibration modulus 4, with the modulus changing 0.36 to 0.96 ns after each output edge. The full sweep of every ordered pair of moduli 6 to 16 (`make divider-sweep`) has not been run.

## Spine

Each lane segment is a driver stage and a wire stage, then 150 um of wire as three pi sections. A stage is one repeater cell of one, two or four units' size: `spine_repeater` (two 24-fin inverters with a 12-fin cross-coupled pair) for the first driver, `spine_repeater_double` for the later drivers and `spine_repeater_quad` for every wire stage. A cell of several units has one device per position with the units' total fins, which costs the simulator a quarter of four parallel units and carries the same mismatch. Every lane is tapped after an even number of inversions.

| Figure (bench `spine`, real ring and buffers at about 1.1 GHz, `signoff sim` runs) | tt | ss | ff |
|---|---|---|---|
| duty cycle at lane 3, worst phase | 49.97% | 49.88% | 49.99% |
| quadrature spacing error at lane 3 | 0.07 ps | 0.22 ps | 0.01 ps |
| lane 1 / 2 / 3 delay against lane 0 | 31 / 63 / 93 ps | 43 / 87 / 127 ps | 22 / 46 / 67 ps |
| spine power | 0.75 mW | 0.74 mW | 0.87 mW |

Over 30 fixed seeds of threshold mismatch (bench `spine_mc` at tt, `signoff sim` with the spine as single cells) the worst spacing error at lane 3 is 6.92 ps against the 4 ps limit, with 2.4 to 3.2 ps sigma per spacing; with the earlier parallel units it was 6.48 ps. Most of it comes from the small clock buffers and the ring's control mirror, not from the spine.

## Loop

The levels `pll_core` (loop) and `ronspire` (loop, spine and lane loads) are hand-written SPICE. The divider takes the buffered p1, the retimer the buffered p5, the spine p0, p2, p4 and p6, and the buffers on p3 and p7 drive dummy loads.

| Port of `ronspire` | Meaning |
|---|---|
| en, pfd_en, dac_en | bias enable, PFD enable, cancellation DAC enable |
| cal_force, force_up, force_dn | calibration: forcing network on, pump forced up or down |
| ref | reference clock |
| band5 .. band0 | oscillator band, frequency falls as the code rises |
| icp7 .. icp0 | pump current, code x 1 uA |
| mod4 .. mod0 | divider modulus for the cycle after each divider edge |
| code7 .. code0 | cancellation code, taken by the DAC register on the sample pulse |
| div, vctrl | divider output and control voltage, for the logic and the benches |
| lane0_i .. lane3_qb | the four phases at each lane |

The closed loop settles after a 500 ps reference step with the front end as transistors (bench `settle`, N = 11.25). The bench fits its behavioural oscillator and divider to the ring and divider benches at its own corner, finds the front end's lock gap from a transistor charge-balance run, presets every filter node from the inverse of the fitted tuning curve, and runs 2.1 us with bias, PFD, pump, DAC and filter as transistors and the modulator through `d_cosim`. Each corner below is the bench's run in CI (`signoff run`); `signoff sim` runs made while the change was prepared gave the same settling figures:

| Figure (bench `settle`, front end as transistors) | tt | ss | ff |
|---|---|---|---|
| settled to 10 ps (2% of the step) | 1.42 us | 1.49 us | 1.10 us |
| overshoot | 11.6% | 18.1% | 12.1% |
| phase offset at the end against the baseline | 6.7 ps | 8.4 ps | 4.2 ps |
| reference-rate ripple of `vctrl` | 0.34 mV | 0.77 mV | 0.51 mV |
| band, lock voltage, fitted gain | 21, 0.319 V, 903 MHz/V | 5, 0.297 V, 671 MHz/V | 57, 0.312 V, 1,615 MHz/V |
| pump code | 53 | 59 | 37 |
| phase-step run: CPU seconds, time points, Newton iterations | 830 s, 181,369, 549,867 | 783 s, 168,260, 506,600 | 890 s, 194,629, 594,123 |
| whole bench, wall time | 18.0 min | 16.6 min | 19.6 min |

In steady state a reference cycle costs about 2,440 Newton iterations over 304 devices, 1.5 ms an iteration in the CI run (2.1 ms in the `signoff sim` runs, made with other runs beside them). With its characterisation the bench is over the plan's 15 CPU minutes a corner and inside its 30-minute limit (at most 23 minutes in the CI runs); the failure note on the settle run's CPU time gives the steps that brought it down from about 40 CPU minutes and what did not work. The deck runs at `xtrtol=7` (ngspice otherwise overrides trtol with 1 when code models are present) and the default reltol.

With behavioural blocks the same bench closes in seconds; its cases in `tests/cases/` are the steps from the behavioural loop to the transistor front end:

| Case (tt, N = 11.25, 500 ps reference step) | Transistors | Settled to 10 ps |
|---|---|---|
| every block behavioural, gain 1.03 GHz/V, pump code 46 (`make loop-step1`) | none | 1.15 us |
| oscillator fitted to the ring with its buffers (band 21, lock at 0.319 V, 902 MHz/V), pump code 53 (`LOOP_CASE=tests/cases/loop_step4_fitted_ring.toml signoff sim signoff/ronspire.toml settle --corner tt`) | none in the loop | 1.53 us |
| the bench's own setting (table above) | front end | 1.42 us |

The lock run places the whole IP (loop, spine and lane loads, the modulator through `d_cosim`) in a plain deck, `benches/lock.sp`, which the bench fills with a small setup file: the searched band and pump code, the preset lock voltage on every filter node and the reference edges 200 ps early. The lane loads in this run are the devices of the kit's BUFx4f as own transistors, because the extracted cell's parasitic networks cost a fifth of every Newton iteration and only the input load reaches the IP. The run starts from `uic` with the ring pattern, the static lines and every flop preset, because the whole IP's operating point fails in gmin and source stepping, with `rshunt` too. The UP source's gate `vbp`, held by 2 pF, is preset from the front-end run's operating point; left to the `uic` start it began at the supply and kept the pump off for the whole run (see the failure note on the lock run). Figures from a complete CI run of this deck, whose verdict failed only on pending rows that these figures had met and on the power row's unit check, both mended since:

| Lock run (whole IP, ten cycles, reference 200 ps early) | tt | ss | ff |
|---|---|---|---|
| count errors | 0 | 0 | 0 |
| correction sign (`vctrl` change) | +1 (+1.88 mV) | +1 (+2.13 mV) | +1 (+0.78 mV) |
| power, loop and spine | 1.24 mW | 1.24 mW | 1.28 mW |
| net charge on Cs in the first cycle, DAC charge | +11.8 fC, 92.8 fC | +13.9 fC, 113.4 fC | +8.4 fC, 66.5 fC |
| CPU seconds, time points, Newton iterations | 2,250 s, 126,665, 396,844 | 1,836 s, 101,198, 321,232 | 2,687 s, 158,243, 491,374 |
| whole bench, wall time | 43.0 min | 36.2 min | 51.8 min |

The net charge on Cs starts near the 10.6 fC that 200 ps of pump current gives at tt and falls each cycle as the loop pulls the divider edge in. The run is over the plan's 35 CPU minutes a corner.

## Departures from the plan

| Plan | As built | Reason |
|---|---|---|
| ring devices at twice minimum length | 150 nm main devices | with 40 nm devices the slow and fast corners differed by 3.2 times; 150 nm and the next stage's gate as the band-0 load bring that to about 1.8 |
| ring 2 mW, scaled by the noise budget | ring 67 uW at tt, the first cut | the noise budget that sets the scale is not built yet |
| `qnc_dac` takes `ck` and `div` | `qnc_dac` takes `fire` from the `retimer` leaf cell, which also makes `sample` | one flop chain times both the DAC pulse and the sample switch |
| DAC idle current to `dump` | a mirror feeds 2 Icp into `dump` | without it the DAC's idle current of up to 4 Icp starved the dump buffer |
| forcing network at `vctrl` | forcing network at the R1/C2 node, sample switch closed while `cal_force` is high | the trim current would otherwise cross R3 and drive the pump out of compliance |
| TSPC 2/3 cells | semi-static cells with 60 nm keepers and a `hold` input; output from the second cell | the evaluate node of the first cut drooped; a held idle cell rejoins as if it had kept running; the later tap gives the logic time to change the modulus |
| lanes loaded by the kit's BUFx4f in every bench | the lock run's lanes loaded by the BUFx4f's devices as own transistors; the spine bench keeps the kit cell | the extracted cell costs a fifth of each Newton iteration of the lock run, and only its input load reaches the IP |
| PFD: reset through a delay of about 80 ps | reset is the NOR of the two active-low flop outputs through one 150 nm inverter and a NAND with `en`, 27 ps from both set to reset; UP and DN stay 59 and 62 ps wide at zero offset at tt | the six-inverter delay and the static flops held the settle run's steps near 0.65 ps for about 200 ps every cycle |
| DAC register of own flops | eight latches, transparent while `load` is high | half the devices and no switching while `load` is low; the code changes only at the next divider edge |
| lock run from an operating point | lock run from `uic` with the ring pattern, the static lines, the filter and every flop preset | the operating point of the whole IP fails in gmin and source stepping |
