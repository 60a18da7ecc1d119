# Ronspire

Ronspire is a spread-spectrum fractional-N clock generator for the transmitter of a four-lane 5 Gb/s serial link on ASAP7. A charge-pump PLL multiplies a 100 MHz reference by N = 9.95 to 12.5 into 0.995 to 1.25 GHz, in four quadrature phases from a four-stage pseudo-differential ring. A MASH 1-1-1 modulator dithers a multi-modulus divider, and a current-steering DAC mirrored from the pump cancels the modulator's accumulated phase error in charge. The DAC fires for exactly one oscillator period, so its gain follows pump current and oscillator period without calibration. Pump and DAC charge meet on a sampling capacitor, and only their sum moves into a third-order passive filter. A slow tracking path holds the filter's integral node at the trim level through a second starving control of the ring, so the loop keeps its band and control voltage as the die temperature moves after calibration, and the logic calibrates again by itself when that path nears the end of its reach or lock is lost. A spine of cross-coupled inverter repeaters carries the phases to the four lanes. The design is pre-layout, on the kit's low-threshold FinFET models, at 0.7 V ±5% from -40 to 125 °C.

```
ref ─► pfd ─► cp ──┬─► loop_filter (sampler, R1 C1 C2, R3 C3) ─► vctrl ─► ring ─► ckbuf x8 ─┬─► spine ─► lanes 0..3
        ▲          │        ▲ sample        │ c1                            ▲ vtrack          │
        │      qnc_dac ◄────┴──── retimer ◄─┼───────────────────────────────┼─────────────────┤
        │          ▲ code                   └──► track (c1 against level) ──┘                 │
        └── div ◄──┼── divider ◄────────────────────────────────────────────────────────────────┘
                   │      ▲ modulus
              ronspire_ctrl (registers, sequencer, band search, trim,    bias ─► cp, ring
                             lock detection, restart, spread, MASH 1-1-1, requantiser)
```

## Results

Figures are from transistors on the schematic netlists (nothing analog is drawn) unless the last column says otherwise, and come from `signoff run signoff/ronspire.toml` in CI, bench by bench. Every row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Bench | From |
|---|---|---|---|---|---|---|
| band_cover_low | at most 0.995 GHz | 0.359 | 0.227 | 0.649 | osc | transistors |
| band_cover_high | at least 1.25 GHz | 2.520 | 1.941 | 3.294 | osc | transistors |
| band_overlap | at least 5% | 11.26 | 6.01 | 12.90 | osc | transistors |
| duty_cycle | 47 to 53% | 49.85 | 49.62 | 50.04 | spine | transistors |
| quadrature_corners | at most 4 ps | 1.00 | 2.60 | 0.17 | spine | transistors |
| quadrature_mismatch | at most 4 ps over 30 seeds | 3.63 | – | – | spine_mc | transistors |
| divider_transitions (the project's own) | 0 miscounts | 0 | 0 | 0 | divider | transistors |
| forcing_resistance (the project's own) | within 2% of R1/8 | +0.01% | +0.37% | -0.19% | forced | transistors at operating points, codes 0, 16, 26, 48, 63 |
| forced_step (the project's own) | within 2% of Icp R1/8 | +0.01% | +0.33% | -0.15% | forced | pump and filter as transistors at operating points, levels 22 and 42 |
| logic_reset | 0 unknown outputs | 0 | – | – | reset | RTL in Icarus |
| lock_typical, lock_corners | settled within 2 us | 1.27 us | 0.28 us | 1.34 us | settle | transistor front end, behavioural oscillator, divider and retimer fitted at the corner |
| reference_spur (the project's own) | at most -65 dBc | -71.1 | -74.0 | -70.8 | settle | coherent 100 MHz part of `vctrl` in the same run, through the fitted gain |
| count_typical, count_corners | 0 count errors | 0 | 0 | 0 | lock | loop as transistors with the spine's first stage as its load, ten reference cycles from a preset lock |
| correction_typical, correction_corners | sign +1 | +1 | +1 | +1 | lock | loop as transistors, the tracking cell released from its own operating point |
| power | at most 50 mW | 3.18 mW | – | – | lock | transistors: the ten-cycle loop run and a short run of ring, buffers, spine and lanes |
| bandwidth | 3 to 5 MHz after trim | 3.66 to 4.21 | 3.40 to 3.93 | 3.77 to 4.22 | model | sampled-loop model at each lock point's local gain on the ring counted at the corner, at the code the logic chose |
| peaking | at most 2 dB | 0.42 | 0.62 | 0.56 | model | sampled-loop model |
| spread_depth | 0.45 to 0.52% | 0.494 | 0.494 | 0.494 | model | real-number models with the real logic |
| spread_rate | 31 to 33 kHz | 32.01 | 32.01 | 32.01 | model | real-number models with the real logic |
| cold_start | at most 200 us | 154.0 | 164.2 | 154.1 | model | real-number models with the real logic on the ring curves counted at the corner, each N with the spread off and on |
| calibration_failures (the project's own) | 0 | 0 | 0 | 0 | model | real logic on the real-number models |
| cancellation_match | at most 5% | 1.88 | 2.16 | 1.84 | model | DAC bench inside the model bench, transistors |
| dac_mismatch_jitter (the project's own) | at most 1 ps, worst of 30 seeds | 0.50 | – | – | dac_mc | bias, pump and DAC at transistor operating points under mismatch, the modulator's sequence through the sampled-loop model |
| pump_noise_floor (the project's own) | at most -110 dBc/Hz | -115.1 | – | – | pump | `.noise` of bias and pump at the lock point, UP into `out` |
| model_agreement | model within 20% of the step | 6.1% | 8.9% | 3.0% | settle | sampled-loop model against the transistor front end |
| jitter_spread_off (tt only) | at most 3.5 ps, 1 to 100 MHz | 2.44 | 3.11 | 1.97 | model | estimate from simulated sensitivities and device noise: ring impulse sensitivity from charge kicks and `.noise` at frozen bias points, front-end `.noise`, the modulator's own sequence, through the sampled-loop model |
| jitter_spread_on (tt only) | at most 4 ps, stretch 3 | 2.45 | 3.15 | 1.98 | model | the same estimate at both ends of the spread, with the triangle's tracking error |
| quantisation_formula (tt only) | within 1 dB, cancellation off | 0.34 | 0.34 | 0.34 | model | the modulator's own sequence through the sampled loop against the closed form, 1 to 50 MHz bins |
| dac_residue (stretch, reported) | none | 0.63 ps | 0.47 ps | 0.83 ps | model | 5% DAC gain error with the truncation, same estimate |
| logic_bench | 0 failed checks | 0 | – | – | logic | RTL in Verilator around the real-number model, on the plan's typical parameters |
| relock_us (the project's own) | at most 200 us from a restart to lock | 151.2 | – | – | logic | real logic on the real-number model, a drift past the reach and lost lock |
| track_reach_up, track_reach_down (the project's own) | reach at least 1.2 times the drift | 2.72, 4.67 | 3.21, 5.05 | 1.44, 3.13 | track | ring with its buffers counted at -40 and 125 °C, `vtrack` at its flags |
| track_leakage (the project's own) | within 0.5 mV | 0.050 | 0.038 | 0.097 | track | track cell at operating points |
| track_offset (the project's own) | at most 0.7 mV sigma | 0.554 | 0.590 | 0.535 | track | estimate from the matched pairs' areas |
| temperature_hold (the project's own) | C1 within 2 mV of the level | 1.76 | 1.95 | 1.70 | model | slow model, ramps at 0.1 °C/ms after a calibration at either end |
| temperature_flags (the project's own) | no end flag | 0 | 0 | 0 | model | slow model |
| temperature_bandwidth (the project's own) | 3 to 5 MHz | 3.04 to 4.69 | 2.66 to 5.55 | 3.76 to 4.42 | model | sampled-loop model at the slow model's states at -40, 25 and 125 °C; unmet at ss, in `signoff/pending` |
| temperature_peaking (the project's own) | at most 2 dB | 0.53 | 1.83 | 0.56 | model | the same states |
| temperature_snapshot_lock (the project's own) | 6 of 6 states hold lock | 6 | 6 | 6 | model | real-number models with the real logic, started in lock at the slow model's states, 100 us each |
| sweep_calibration_failures, sweep_reach (the project's own) | 0 over N = 9.95 to 12.5 in steps of 0.01, spread off and on | 0, 0 | 0, 0 (0, 0 at -40 °C) | 0, 0 | calibration | the logic's searches and trim on the ring counted at the corner |
| sweep_bandwidth (the project's own) | 3 to 5 MHz after trim | 3.64 to 4.61 | 3.65 to 4.56 (3.18 to 4.79 at -40 °C) | 3.48 to 4.64 | calibration | sampled-loop model at each lock point of the sweep |
| routing and slack of the logic | as specified | not built | | | flow | |

The closed loop settles with the front end as transistors (bias, PFD, pump, DAC and filter) and the oscillator, divider and retimer fitted to their transistor benches at each corner: after a 500 ps reference step it stays within 10 ps from 1.27 us at tt, 0.28 us at ss and 1.34 us at ff, with the tracking cell released on the filter's C1 node, and the coherent part of `vctrl` at the reference frequency gives a reference spur of -71.1, -74.0 and -70.8 dBc. The loop filter's forcing network ends on the sampling capacitor, so what its off drivers leak at 125 °C is sampled with the pump's charge instead of ramping C2 between samples (-55.4 dBc at ss before). The loop as transistors (`pll_core`, with the spine's first stage as the buffers' load, the modulator through `d_cosim`) runs ten reference cycles from a preset lock with the reference 200 ps early at every corner: no count error, and `vctrl` moves the right way. Loop and spine draw 3.18 mW at tt, the spine's share from a short run of ring, buffers, spine and lanes in the same bench. The control logic calibrates itself where the loop will lock: from reset it searches the band with the filter forced at level 26 (about 0.28 V), then the forcing level in that band, trims the pump current for the ring's gain at that level, where the tracking path then holds the loop, and declares lock within 164.2 us at every corner for N = 9.95, 11.25 and 12.5 with the spread off and on, in the real-number model of the loop on the ring counted at the corner. The sampled-loop model at each lock point's own gain and the logic's code gives 3.66 to 4.21 MHz at tt, 3.40 to 3.93 MHz at ss and 3.77 to 4.22 MHz at ff. The ring is fully starved through `vctrl` and `vtrack` and four times the size that set its tuning (about 2.1 mW at tt), sized by the noise budget: from its impulse sensitivity (charge kicks in one transient) and `.noise` of its devices at frozen bias points it makes -99.6 dBc/Hz at 1 MHz free-running, and with the front end's `.noise`, the filter resistors, the sampling switch, an assumed reference floor and the modulator's own sequence, all through the sampled loop, the estimated jitter from 1 to 100 MHz is 2.44 ps at tt with the spread off and 2.45 ps with it on. The clock buffers switch near the middle of the starved ring's swing, which brings the quadrature mismatch over 30 seeds to 3.63 ps at the farthest lane. The tracking path's reach covers at least 1.44 times the ring's drift from -40 to 125 °C at every corner, and the slow model holds C1 within 1.95 mV of the trim level through 0.1 °C/ms ramps over the whole range after a calibration at either end, with no end flag; the bandwidth at those states still moves with temperature at ss (2.66 to 5.55 MHz), which is open. The forcing network is a 6-bit conductance DAC whose Thevenin resistance stays within 0.37% of R1/8 at every code, and the forced step of pump and filter follows Icp R1/8 within 0.33%, which is the trim's premise. The divider's full sweep of 147 ordered modulus pairs counts right at tt, ss and ff (`make divider-sweep`, outside CI). The cancellation DAC's units are long enough (12 fins at 2.4 um, about 1% current sigma) that its mismatch, through the modulator's own code sequence and the sampled loop, leaves at most 0.50 ps over 30 seeds at tt (0.19 ps median), where the first cut's weak-inversion units left 13.4 ps; the pump's UP gate and `vbn` are filtered, so its in-band floor is -115.1 dBc/Hz at tt, set by the UP source itself, where the replica loop's noise had held it at -100.2.

The figures above are from the CI run of f06f3a5 (`.ci/run` on a fresh clone with an empty HOME, 8 cores, 76 minutes), which gave SIGNOFF OPEN: `make test` passed, 47 of the 51 rows were met, the four that were not (`temperature_bandwidth` at ss and the three flow rows) stand in `signoff/pending`, and all three planted faults were caught. `.ci/run` printed 361.3 CPU minutes. The band search now keeps the fastest band at or below the target, which leaves every target at or above level 26: with the nearest band, targets between two bands but nearer the faster one fell below that band's floor at slow devices, and the calibration sweep at ss set `cal_fail` for 26 of its 512 calibrations (113 at ss and -40 °C). The slower band also brought `temperature_peaking` under 2 dB and `temperature_bandwidth` within 3 to 5 MHz at tt. The CI run of 2ef5ba3, before the sweep and with the nearest band, took 70 minutes and 290.1 CPU minutes. In the CI run of c867469 the ten-cycle lock run had moved `vctrl` the wrong way at every corner: its start run, which predicts the divider edges, held `vtrack` through 5 kOhm alone from 0 V, and its ring fell 220 ps behind the ten-cycle run's, where `vtrack` sits on the track cell's 150 pF; the start run now carries that capacitor (failure note on the lock run's start run). The same run's spine fault went uncaught, because the patched spine deck's operating point failed at ff; the spine decks now carry `rshunt=1e9`. The track cell's reference is now a weighted resistor network, which cut the cell from 323 to 96 transistors and the settle run's step at tt from 1,946 to 1,573 CPU seconds. The datasheet, `doc/datasheet.md`, gives every block's bench figures, the tracking path, the noise budget by source, the crossings and the doubled wire loads (both run before the tracking path).

## Running it

From a fresh machine with the tools below, in a clone of this repository:

| What | Command |
|---|---|
| the closed loop at the typical corner (about 18 minutes) | `make bench-settle CORNER=tt` |
| the tests | `make test` |
| the tracking cell and the ring's reach against its drift at one corner (about 2.5 CPU minutes) | `make bench-track CORNER=tt` |
| calibration over N = 9.95 to 12.5 in steps of 0.01 on the ring counted at ss, and at ss and -40 °C (about 9 and 8 CPU minutes) | `make bench-calibration CORNER=ss` |

The settle run at tt counts the ring at the band, level and trim that the logic's searches pick, fits the behavioural oscillator and divider of the plain deck `benches/settle.sp` to the ring and divider runs, finds the front end's lock gap, and then runs the phase step with the front end as transistors: 20.4 CPU minutes at tt in the CI run of e72cbb5, of which the phase step took 18.8. `make loop-step1` closes the same loop with every block behavioural in a few seconds, and `make bench-lock CORNER=tt` runs the loop as transistors for ten reference cycles from a preset lock (the plain deck `benches/lock.sp`), 25.8 CPU minutes at tt in the CI run of 2ef5ba3, and the settle run 29.1. `make logic-bench` runs the control logic around the real-number model (about five minutes), and `make bench-model CORNER=tt` fits the model at a corner and gives bandwidth, peaking, cold start, spread and the noise budget (about eight minutes).

The CI run of f06f3a5 took 76 minutes on 8 cores and 361.3 CPU minutes, which `.ci/run` prints before the verdict, with the settle and lock benches at 20 to 30 CPU minutes a corner and the calibration sweep at 6 to 17 (2ef5ba3, without the sweep: 70 minutes, 290.1); before the tracking path the CI run of 98ebc26 took 39 minutes and 185.5 CPU minutes, and earlier runs took 181.0 (e72cbb5), 224.4 (8da7b5b) and 225.4 (405f31e, whose DAC fault stopped in the noise budget) CPU minutes. 200 CPU minutes would let the run end inside CI's 120 minutes on two cores. The flow bench is not in CI yet, and with it the plan expects 200 to 245 CPU minutes, so the two-core case stays on the open list (`ci_cpu_budget`). `make` netlists every schematic with xschem and builds the logic's cosimulation libraries and the model bench. `make bench-NAME CORNER=ss` runs one bench at one corner, `make crossings` and `make wire-loads` run the crossings and the doubled wire loads outside CI, and `make plots` redraws the plots in `doc/`. CI (`.ci/run`) builds everything, runs `make test` and then `signoff run signoff/ronspire.toml`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench of `signoff/ronspire.toml` at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with OSDI and XSPICE, Verilator 5, Icarus Verilog 13, Yosys, GNU make, and Python 3.11 with NumPy, SciPy, Matplotlib and pytest.

## Tree

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, and the device and kit-cell symbols they use |
| `spice/` | hand-written levels above the leaf cells (`ring`, `divider`, `spine`, `pll_core`, `ronspire`) |
| `rtl/` | synthesisable SystemVerilog logic and its cosimulation wrapper |
| `model/` | real-number SystemVerilog models of the analog blocks |
| `benches/` | ngspice decks and the scripts that run and measure them |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurement scripts, logic benches, the project's own cases and planted faults |
| `doc/` | datasheet, review table, failure notes and plots |
