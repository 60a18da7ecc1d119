Design review
=============

The plan was reviewed before any circuit existed, from the specification and the plan alone, and again later from the same two documents. Each finding below is a failing case worked through the plan, with its fix and the bench or test that must show the fix holds. Where that bench does not exist yet, the last column says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - Filter sized as a second-order loop (C1 60 pF, C2 2.5 pF, R3 6 kOhm, C3 1 pF) gives 5.15 MHz at tt and 2.5 dB peaking at ss with sampling delay.
     - serious
     - C1 120 pF, C2 2 pF, R3 2 kOhm, C3 0.5 pF, trim target Icp R1 Kvco / N of 2 pi times 2.6 MHz.
     - Model bench, rows ``bandwidth`` and ``peaking``: at each lock point's own local gain and the code the logic chose, 3.86 to 4.07 MHz at tt, 3.80 to 3.99 MHz at ss and 3.91 to 4.07 MHz at ff, peaking at most 0.66 dB (CI run of 1549e56), over every ratio and spread extreme (see DR24).
   * - DR2
     - The DAC fires with the next edge's code, because the logic updates the code before the pulse of the current edge.
     - serious
     - ``qnc_dac`` holds the code in its own register, loaded on ``sample`` after its pulse.
     - The modulator bench's timing case passes. In the logic bench around the model, the code that each DAC pulse fires matches 64 times the net pump pulse of the edge it follows within 1.5 codes in all 11,397 cycles in lock. The lock bench prints the DAC charge of each cycle against its phase error.
   * - DR3
     - DAC charge lands 1.3 to 3 periods after the pump's variable charge, leaving 2.6 to 7 ps in band and 15 mV of reference-rate ripple.
     - serious
     - Pump and DAC charge a 4 pF sampling capacitor, and only the net charge moves into the filter, three to four periods after the divider edge.
     - Settle bench (``vctrl_ripple_mv``), 0.03 to 0.06 mV in the behavioural cases at tt. The transistor settle run gives 0.16, 0.14 and 0.41 mV at tt, ss and ff, and the noise budget's DAC truncation and quantisation residue lines 0.27 and 0.16 ps at tt (CI run of 405f31e).
   * - DR4
     - An UP pulse of four periods at 185 uA lifts the pump node past the supply, so pump charge compresses with p and cancellation breaks.
     - serious
     - Sampling capacitor of DR3, control range 0.2 to 0.42 V at ss.
     - Pump bench, UP within 1.2% of DN from 0.15 to 0.5 V at every corner. DAC bench at 0.2 and 0.42 V, gain error within 2.2% at every corner; the model bench runs it at each corner for row ``cancellation_match``.
   * - DR5
     - Bands do not overlap by 5% at half the nominal gain.
     - serious
     - 6-bit bank with a 1.3% step, span of at least 6.5% at the lowest-gain corner.
     - Oscillator bench, rows ``band_overlap``, ``band_cover_low``, ``band_cover_high`` at every corner. The smallest overlap is 6.7% at ss.
   * - DR6
     - A 6-bit pump code of 4 uA steps cannot reach the trim target at ff, N 12.5 and low gain.
     - serious
     - 8-bit code of 1 uA steps.
     - Pump bench at codes 28, 77 and 215. The measured oscillator gain puts the trimmed code near 34 at tt and near 20 at ff, still inside the 8-bit range. Logic bench trim cases at both ends of gain and N (codes 25 and 104, each within one step of the target). Model bench, row ``cold_start``: 85.9 to 88.7 us at tt and ss; at ff the band search finds no band for N = 9.95 at the forced voltage (pending).
   * - DR7
     - 1.5 ps sigma per quadrature spacing fails the 4 ps limit in half the seed sets.
     - serious
     - 1.0 ps sigma per spacing, with the ring and its buffers in the mismatch bench.
     - ``spine_mc``, row ``quadrature_mismatch``: met at 3.18 ps with the ring ten times and the clock buffers four times the first cut, 1.2 to 1.4 ps sigma per spacing (CI run of 405f31e), after 6.48, 6.92, 6.69 and 6.30 ps in four earlier attempts (failure note on ring and buffer mismatch). The sigma is still above the 1.0 ps budget.
   * - DR8
     - A 7-bit code of 32 (p + 2) wraps to 0 about once in 400,000 cycles.
     - serious
     - 8-bit code of 64 (p + 2), saturating at 0 and 255.
     - Modulator bench, requantiser saturation case, which passes.
   * - DR9
     - Noise budget lines misstated.
     - minor
     - Budget restated, 2.0 ps in total.
     - Model bench, jitter by source. Not built yet (pending).
   * - DR10
     - The whole-IP run takes longer than the bench default.
     - minor
     - ``minutes = 60`` on the lock bench.
     - CI log run time.
   * - DR11
     - Six buffers on eight ring nodes skew the stages.
     - minor
     - Eight identical buffers, dummies where no load is needed.
     - Spine bench, row ``quadrature_corners``, met at every corner.
   * - DR12
     - One inverting stage per lane segment hands odd lanes the complement.
     - minor
     - Two inverting stages per segment.
     - Spine bench, which prints the phase of each lane against lane 0. Every lane has the input polarity.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R2.1
     - An idle 2/3 cell toggles freely and rejoins in an arbitrary state, so the first count after the modulus crosses 7/8 or 15/16 is wrong. N = 10.3 and N = 12.3 cross these boundaries in normal operation.
     - serious
     - Idle cells are held in the state from which they rejoin correctly.
     - Divider bench, the project's own row ``divider_transitions``, every ordered pair of moduli 6 to 16 and the calibration modulus 4.
   * - R2.2
     - With the forcing network at ``vctrl``, the trim current drops across R3 + R1/8 and drives the pump out of compliance, so trim reads the gain low.
     - serious
     - The forcing resistance joins at the R1/C2 node, ahead of R3, and ``sample`` is held closed while ``cal_force`` is high.
     - Forced bench, pump and filter as transistors at operating points: forcing resistance within 0.37% of R1/8 at codes 0 to 63 and forced step within 0.33% of Icp R1/8 at levels 22 and 42, at tt, ss and ff (rows ``forcing_resistance`` and ``forced_step``); at the crossing of ss devices with R 0.8, 1.06% and 1.00%.
   * - R2.3
     - The sampling capacitor keeps about two thirds of its charge at each sample, a discrete pole near 3.3 MHz at tt and 2.4 MHz at ss, which puts peaking near 2.4 dB at ss.
     - serious
     - Rebudget the loop with the retained charge included.
     - Model bench, rows ``bandwidth`` and ``peaking``: at each lock point's own local gain and the code the logic chose, 3.86 to 4.07 MHz at tt, 3.80 to 3.99 MHz at ss and 3.91 to 4.07 MHz at ff, peaking at most 0.66 dB (CI run of 1549e56), over every ratio and spread extreme (see DR24).
   * - R2.4
     - Lock is declared, and held, while the loop slips cycles slowly, because each window restarts its count.
     - serious
     - Carry the difference of reference and divider counts across windows, drop lock when it moves by two, and require a longer slip-free interval before lock.
     - Logic bench, lock detection cases. Lock detection is not built yet (pending).

Third review
------------

The third review read the netlists, decks and logs of a clean CI run after the first transistor cut, together with a discrete-time model of the sampled filter and short runs of small circuits on the simulator's numerics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR13
     - Kit flops inside the IP stop the settle and lock transients with "Timestep too small" and cost twice a plain transistor per Newton iteration.
     - serious
     - The PFD, the DAC register and the retimer use the project's own flops and gates; no kit cell in a loop deck is driven from an ideal source; every deck follows the transient recipe.
     - Benches ``pfd``, ``retimer`` and ``dac`` at tt, ss and ff ran to their ends. The settle bench ran to its end at tt, ss and ff in CI, its front end as transistors, settled (rows ``lock_typical`` and ``lock_corners`` met) and printed its CPU seconds, time points and Newton iterations. The lock run (whole IP as transistors) ends at every corner in CI with no count error and the right correction sign.
   * - DR14
     - The sampling capacitor keeps about four fifths of each cycle's net charge, a discrete pole near the loop bandwidth, and the first filter peaks at 1.6 dB (tt) to 2.4 dB (ss).
     - serious
     - Filter resized on the sampled model: Cs 3 pF, C2 1 pF, R1 4 kOhm, C1 330 pF, R3 1 kOhm, C3 0.5 pF, trim target 2 pi times 2.7 MHz.
     - The filter holds these values (bench ``filter`` at tt, ss and ff). The sampled-loop model of the model bench gives 0.40 dB on the plan's typical values, and 1.53 dB for the first filter where the continuous approximation gives 0.60 dB. Peaking is at most 1.50 dB at every corner.
   * - DR15
     - The first-cut ring (67 uW) alone integrates to about 4.7 ps against a 1.5 ps share.
     - serious
     - The noise budget sets the ring's scale, devices and capacitors scaled together.
     - Noise budget in the model bench, rows ``jitter_spread_off`` and ``jitter_spread_on``: the first cut's ring alone gave 4.55 ps shaped by the loop at tt (-91.7 dBc/Hz free-running at 1 MHz, by hand on the model bench's decks); scaled ten times, devices and capacitors together, it gives -101.6 dBc/Hz and 1.47 ps thermal with 0.14 ps flicker, and the total is 2.49 ps spread off and 2.54 ps spread on at tt (an estimate from simulated sensitivities and device noise, CI run of 405f31e). The osc bench in the same run covers 0.525 to 2.317, 0.302 to 1.696 and 0.949 to 3.033 GHz with at least 9.44, 6.14 and 11.10% overlap at tt, ss and ff.
   * - DR16
     - A preset error of 1 to 5 mV on C1 stretches the settle run to 2.7 to 5.4 us.
     - serious
     - Every filter node, C1 included, is preset from the inverse of the fitted tuning curve, and the run lasts 2 us after the step.
     - The settle bench presets ``in``, the C2 node, the C1 node and ``vctrl`` to the same lock voltage and runs 2 us after the step. With every block behavioural it settles in 1.15 us at tt (``make loop-step1``). The settle bench also runs the sampled-loop model on the same step: it stays within 11.1% (tt), 3.0% (ss) and 7.1% (ff) of the step from the transistor front end.
   * - DR17
     - The bench table summed to 320 CPU minutes, and a 3 us settle run at a 5 ps step is at least 34 CPU minutes.
     - serious
     - The settle run's front end takes large steps between edges, the run lasts 2 us after the step, and the table is rebudgeted to 270 CPU minutes.
     - Not met. In the CI run of 1549e56 the settle bench took 28.7 to 33.6 CPU minutes a corner, its phase step 26 to 30, and the lock bench 23.9 to 31.4; the whole run took 293.2 CPU minutes against the 200 that the plan now allows (see DR25).
   * - DR18
     - A count-based lock detector shows lock about 75% of the time on a loop slipping 0.05%.
     - serious
     - A phase-window test beside the carried count difference.
     - Logic bench, case of a loop 0.05% off with the pump dead: never locks in 200 us. The window test samples the reference level at each divider edge and skips edges whose p is below -1.5.
   * - DR19
     - A 20 ps reference offset moves ``vctrl`` by only 0.1 mV in ten cycles, which a small start or gain error reverses.
     - serious
     - 200 ps offset, start from a preset lock, and the sign also read from the first cycle's net charge on Cs.
     - Lock bench: 200 ps offset, and it prints the net pump-less-DAC charge on Cs of every cycle. In CI the sign is +1 at tt, ss and ff, and the first cycle's net charge at tt is +11.8 fC against the 10.6 fC that 200 ps of pump current gives.
   * - DR20
     - A spread triangle in the fractional word wraps at integer N and steps the output by 10%.
     - serious
     - The triangle moves the whole 29-bit ratio, and integer and fraction are split after it.
     - Logic bench, spread cases at N = 10.000, 11.000 and 12.000: 0.494% down-spread, lock held, no step above 0.034% between 1 us windows. Planted fault ``spread_on_fraction`` (the triangle on the fraction alone) fails the logic bench. Model bench, rows ``spread_depth`` and ``spread_rate``: 0.494% and 32.01 kHz at every corner.
   * - DR21
     - Trim accuracy was stated as 3%; a code step is 4.9% at the smallest current and C1 biases the count.
     - minor
     - Wait 7.5 us before each count window, state the trim error as 5%.
     - Logic bench, trim cases at N = 9.95 with gain 1.66 times and R 1.2 times, and N = 12.5 with gain 0.59 times and R 0.8 times: codes within one step of the target (model with the plan's parameters). Forced bench (pump and filter as transistors in both forced states, rows ``forcing_resistance`` and ``forced_step``): the forced step follows Icp R1/8 within 0.33% at levels 22 and 42 at tt, ss and ff, which is the trim's premise, in the CI run of 405f31e as in earlier runs, and within 1.0% at the four crossings (``make forced-crossings`` on 6357a62). The model bench showed a further error the plan did not budget, the trim measuring the gain away from the lock point (DR24).
   * - DR22
     - Rational fractions such as 0.25 give an 8-cycle pattern of tones instead of shaped noise.
     - minor
     - Force the fraction's least significant bit to 1 inside the modulator.
     - Modulator bench: at N = 11.25, 12.5 and 10.0 no pattern of moduli repeats with a period up to 64. The closed-form check at N = 11.25 (row ``quantisation_formula``) holds within 0.34 dB from 1 to 50 MHz, the bins that stand for 1 to 99 MHz (model bench, CI run of 405f31e).

Fourth review
-------------

The fourth review read the netlists, decks and logs of a clean CI run of the loop on transistors, and the revised parts of the plan went to one independent reviewer who had only the specification and the plan. The rows below are those that the benches answer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR23
     - The ring is starved through a 40-fin footer and a 40-fin header mirrored from a 1-fin diode, all at 20 nm: the diode's flicker reaches the ring multiplied 40 times, and minimum length has the most flicker.
     - serious
     - The control path at twice minimum length or more with a mirror ratio of at most 4.
     - Ring: footer and header 64 fins, diode 16 fins, its feed 12 fins, fixed devices 10 fins, all at 40 nm. Oscillator bench at tt, ss and ff: coverage 0.519 to 2.041, 0.299 to 1.460 and 0.936 to 2.748 GHz, overlap at least 12.19%, 9.26% and 13.32% (rows ``band_*`` met). The spine's Monte Carlo at tt gives 6.97 ps against 6.69 ps with the 20 nm mirror, so the mirror was not among its main contributors (``quadrature_mismatch`` still pending). The noise budget by device is not built yet. Scaled ten times for the noise budget (640, 160, 120 and 100 fins), the control path gives 12% of the ring's phase noise power at 1 MHz at tt, flicker included (model bench, CI run of 405f31e).
   * - DR24
     - The trim measures the gain at mid-supply while the loop locks up to 35 mV away: 5.04 MHz at ss, and at ff no band reaches N = 9.95 at mid-supply, so the loop closes untrimmed at 8.48 MHz.
     - serious
     - A 6-bit conductance DAC forces the filter at a level; a level search in the chosen band finds the level that meets the target, and the trim works there, aimed at the spread's centre when spread is on.
     - Forced bench: level within 0.25 mV of vdd code / 64 and resistance within 0.37% of R1/8 at codes 0, 16, 26, 48 and 63 at every corner. Logic bench: level search at both ends of the control range, a target out of reach (``cal_fail``), spread aimed at the centre. Model bench, the logic's own band, level and code on the ring counted at each corner: 3.86 to 4.07 MHz at tt, 3.80 to 3.99 MHz at ss and 3.91 to 4.07 MHz at ff, peaking at most 0.66 dB (CI run of 1549e56), cold start at most 172.2 us, no calibration failure (rows ``bandwidth``, ``peaking``, ``cold_start`` and ``calibration_failures`` met). The lock point can still lie half a level from the trim point, 5% of gain at ss; the trim corrects its difference to the lock point from an unforced count and the curvature (logic bench, gain falling with ``vctrl``: code 73 against 72.96).
   * - DR25
     - A clean CI run took 374 CPU minutes and 84 minutes on eight cores and timed out the settle bench at ff; on two cores it would take over three hours against CI's 120 minutes.
     - serious
     - The whole run under 200 CPU minutes, printed by ``.ci/run``; the lock run without the spine, whose power comes from a short run in the same bench; each block bench loads its block with its real next stage; each bench's characterisation the smallest that gives its figure; every deck plain.
     - Met in the CI run of 7bf83bc: 156.7 CPU minutes and 28.6 minutes on eight cores (SIGNOFF OPEN), on a machine that ran the same decks 1.9 times faster per Newton iteration than the one that gave 293.2 for 1549e56; the flow bench is not in CI yet, and with it the plan puts the run at 200 to 245 CPU minutes (``ci_cpu_budget`` stays open, DR39). Before that, three attempts: ``.ci/run`` prints the whole run's CPU minutes before the verdict: the CI run of ed9a322 took 281.9 CPU minutes and 53 minutes on eight cores, against 374 and 84, and the CI run of 2067365 330.0 and 56 (SIGNOFF OPEN in both, every row met before still met), on a machine that ran the unchanged oscillator and divider decks 1.33 to 1.81 times slower. In Newton iterations the later run's settle and lock characterisation fell by 47 to 69% and the ten-cycle run by 12% (206,475 at tt against 235,400, and 396,844 with the spine); at the earlier run's cost per iteration that is about 31 CPU minutes less. The settle run's phase step and the ten cycles alone take about 150 CPU minutes over the three corners at that run's cost, and looser tolerances stop them (datasheet, run cost; failure note on the CI's CPU budget). The CI run of 1549e56, with the forced bench, the level search and the model's block fits added, took 293.2 CPU minutes and 54 minutes, the two long runs' iterations within 2.5% of the run of 2067365.
   * - DR26
     - The divider bench loads the divider with kit flops and the oscillator bench each buffer with a kit inverter, where the IP drives its own PFD, retimer and spine; they were the two costliest block benches after the loop.
     - serious
     - Each block bench loads its block with its real next stage, as ``pll_core`` does.
     - Oscillator bench: each buffer drives its real next stage (the spine's first stage, the clocked devices of the divider's first cell and of the retimer, the dummy inverters), 4.3 to 7.2 CPU minutes a corner against 13 to 15; coverage and overlap met at tt, ss and ff. Divider bench: the own PFD with the pump's switch gates and the retimer's input stage load ``div``, 0 miscounts at tt, ss and ff in 6.0 to 7.3 CPU minutes against 10 to 14 (CI run of ed9a322). Both are over the plan's 4 minutes.
   * - DR27
     - Back-to-back level windows count a level that is still moving, and the search ends up to 1.3 levels from the target at ss.
     - serious
     - Each level window starts after the trim's 7.5 us wait; cold start grows.
     - Logic bench with the model's filter: every case lands within one level of the ideal level. Cold start at most 172.2 us in the model bench, against 200 us.
   * - DR28
     - A band searched at mid-supply and half a band step locks up to 0.375 V, where slow transistors and low passives compress the pump's charge.
     - serious
     - The band search at level 26 (about 0.28 V); the level search confined to levels 22 to 42.
     - Logic bench, the band search forces level 26 (reset bench) and every level trial stays in 22 to 42. The crossing runs of the pump and DAC benches are not run yet (pending ``crossings``).
   * - DR29
     - At the lowest gain and R 20% low a trim count difference is about 90 counts, so one count is 2%.
     - minor
     - Stated; the trim's 5% holds.
     - Logic bench, trim cases at both ends of gain: codes within one step of the ideal code.
   * - DR30
     - A mirror of ratio 4 costs ring current.
     - minor
     - Counted in the ring's row of the power budget.
     - Oscillator bench: ring 115 uA at tt against 96 uA with the 20 nm control path; lock bench ``power_mw`` 1.11 mW at tt.

Fifth review
------------

The fifth review read the netlists, decks and waveforms of a clean CI run of 7bf83bc (SIGNOFF OPEN, 156.7 CPU minutes and 28.6 minutes on eight cores), and one independent reviewer read the specification with the revised plan and that round's cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR31
     - With ``cal_force`` low the forcing network's off drivers leak 215 nA into the R1/C2 node at ss and 125 °C; between samples the leak ramps C2, so ``vctrl`` rises 0.1 mV/ns and drops at each sample, a reference spur of -55.4 dBc at ss (-74.1 dBc at tt, -69.1 dBc at ff).
     - serious
     - Keep the leakage off C2 while ``cal_force`` is low, with the forcing resistance still within 2% of R1/8; a project row holds the spur at -65 dBc.
     - The forcing network ends on Cs (DR38). Forced bench at tt, ss and ff and at the crossings (ss at -40 °C, ff at 0.665 V and 125 °C): at most 0.52 nA reaches the R1/C2 node, 215 nA at ss and 150 nA at the fast-hot crossing land on Cs. Settle bench, row ``reference_spur``: -72.2 dBc at tt, -74.9 dBc at ss and -68.8 dBc at ff (the settle bench by ``signoff sim`` at tt on bb4299c and at ss and ff on d82574e). The lock gap now balances the filter's own leakage at the lock voltage, without which the settle run at ss started away from lock and did not settle (failure note on the settle run's preset).
   * - DR32
     - The settle run's behavioural retimer fires 0.48 periods and samples 2.48 periods after the divider edge, where the transistor retimer fires at 1.53 and samples at 3.54.
     - minor
     - The behavioural retimer takes its fire and sample delays from the retimer bench at the run's corner, as the real-number model does.
     - Settle bench, which prints its retimer's fire and sample starts beside the retimer bench's: 1.5389 and 3.5425 periods against 1.5389 and 3.5424 at tt, 1.5528 and 3.557 against the same at ss, 1.5297 and 3.5332 against 1.5297 and 3.5328 at ff (the settle bench by ``signoff sim`` at tt on bb4299c and at ss and ff on d82574e). ``model_agreement`` 3.4%, 7.6% and 3.8% at tt, ss and ff in the same runs, and settling in 0.95, 0.26 and 1.26 us.
   * - DR33
     - CI runs only the 20 modulus steps that cross the 7/8 and 15/16 boundaries; one of the eight parts of the full sweep had been run, at tt.
     - minor
     - Run the whole sweep once at tt, ss and ff outside CI and record it.
     - ``make divider-sweep``, eight parts at each of tt, ss and ff on 7bf83bc: 147 ordered pairs a corner, no count error, no part failed, 75.0 CPU minutes in all (datasheet, Divider).
   * - DR34
     - The plan's rule for the ring's share of jitter took 5.5e5 L1 rad squared outside a 4 MHz loop; the trimmed sampled loop's noise transfer to the ring, 1 - H, is 0.40 at 1 MHz, 0.82 at 2 MHz and 1.32 near 4 MHz, so a ring sized by that rule for 1.5 ps gives about 2.6 ps.
     - serious
     - The rule corrected in the plan: 1.5 ps needs L1 near -101.5 dBc/Hz, 0.9 to 1.8 mW of ring.
     - Noise budget in the model bench: the ring's free-running phase noise from its impulse sensitivity (charge kicks in one transient) and the device noise of frozen bias points, shaped by the sampled loop's 1 - H. The ring at ten times the first cut (0.81 mW at tt) gives -101.6 dBc/Hz at 1 MHz and 1.47 ps at tt, the rule's prediction for 1.5 ps (CI run of 405f31e).
   * - DR35
     - The plan gave the flow a few CPU minutes; a trial of the stock flow took 42, and a layout fault reruns it.
     - minor
     - The flow's row in the plan at 40 CPU minutes; the layout fault chosen so that the flow bench reports it before detailed routing.
     - Open: the CPU total that ``.ci/run`` prints once the flow is in CI; the flow is not built yet (``flow`` and ``fault_layout`` in ``signoff/pending``).
   * - DR36
     - The DAC's unit, 2 fins of 40 nm at about 0.5 uA, sits in weak inversion with a current sigma near 33%; the modulator's own sequence through such a DAC puts the quantisation noise back in band.
     - serious
     - Units sized to a current sigma of at most about 3%, with the master matched to them; the DAC's mismatch residue in the noise budget.
     - Mismatch bench ``dac_mc`` at tt, row ``dac_mismatch_jitter``: 0.50 ps worst and 0.19 ps median over 30 seeds with units of 12 fins at 2.4 um (a unit's current sigma 0.92% against its own DAC), against 13.40 and 5.47 ps with the 2-fin 40 nm units (``signoff sim`` on 578eb1d and 285e5a8; failure note on DAC units in weak inversion). Over the same seeds the gain error against the pump has a sigma of 2.2% (-4.98% at worst) since the UP source and its replica went to 160 nm (6.8% before; failure note on the UP source's mismatch). The noise budget leaves the mismatch residue to this bench, since benches share no result; the median seed would add under 0.01 ps in root-sum-square to its 2.49 ps at tt.
   * - DR37
     - With the DAC 3% low and a leakage offset, divider edges with p near -2 fall before their reference edge, outside a window that opens at that edge.
     - minor
     - None needed in the logic: the window test already leaves out every edge whose p is below -1.5.
     - Logic bench case with the DAC model 3% low and 300 nA into Cs at N = 11.28, where p reaches -1.92 (at N = 11.25 it reaches only about -1.75, and no edge fell early): 5 of 8,538 edges in lock fell before their reference edge, each with p at -1.88 or below; lock declared at 164.6 us and never dropped (real-number model with the plan's typical values).
   * - DR38
     - A series switch cannot isolate the forcing network within 2% of R1/8: at 8 to 10 Ohm and a gate drive near threshold at ss it needs several times the drivers' width and leaks as much.
     - serious
     - Join the forcing network to Cs, which ``sample`` joins to C2 during calibration; keep the off drivers stacked.
     - Forced bench: forcing resistance within 0.37% of R1/8 and forced step within 0.33% of Icp R1/8 at tt, ss and ff, within 0.26% at the fast-hot crossing (rows ``forcing_resistance`` and ``forced_step``); ``reference_spur`` as in DR31.
   * - DR39
     - The plan's CPU shares with the flow add to about 217 CPU minutes, and the faults' reruns to about 245, above what two cores give in 120 minutes.
     - serious
     - CI planned for eight cores; the two-core case open in ``ci_cpu_budget``; costs compared by Newton iterations times devices; the DAC's mismatch run on operating points.
     - Open: the CPU total with the flow in CI (``ci_cpu_budget`` in ``signoff/pending``). The DAC's mismatch bench runs operating points only (434 operating points, 117 CPU seconds at tt on 578eb1d).
   * - DR40
     - The filter resistors' line was budgeted from the first plan's values; 4kT (R1 + R3) at the measured lock gain of 1.47 GHz/V gives 1.7 ps against the plan's 0.6.
     - serious
     - The line restated at 1.2 ps, by halving the loop's impedance or lowering Kvco where the band overlap allows.
     - Noise budget by source (model bench, CI run of 405f31e): the filter resistors give 1.65 ps at tt at the lock gain of 1.50 GHz/V, above the 1.2 ps line, and the total is 2.49 ps against 3.5 ps. The loop's impedance stays as it was: the DAC's unit left weak inversion by its length, not by a larger Icp, and the total holds without the halving.
   * - DR41
     - The largest trimmed pump current is about 160 uA, not 130; the ring's power line is 2.5 mW with the diode's quarter; the local gain at lock stays within about 12% of the trim's.
     - minor
     - Restated in the plan.
     - Lock bench: ``power_mw`` 1.16 mW at tt (``signoff sim`` on 0a6c99e). Model bench: bandwidth at each lock point's own gain 3.90 to 4.05 MHz at tt (``signoff sim`` on 0a6c99e; 3.80 to 4.07 MHz over corners in the CI run of 7bf83bc). Open: the crossing runs of the pump bench (``crossings`` in ``signoff/pending``).
   * - DR42
     - The replica loop puts the noise of ``vbn`` and of its own devices on the UP source's gate: 17.0 pA/sqrt(Hz) at 1 MHz at the tt lock code with the bias cell, an in-band floor near -100 dBc/Hz.
     - serious
     - Filter ``vbp``, and ``vbn`` with it, until the amplifier's and the bias chain's noise lie below the UP source's own from 100 kHz up.
     - Pump bench, row ``pump_noise_floor``: 3.03 pA/sqrt(Hz) at 1 MHz and -114.8 dBc/Hz at tt, -115.9 at ss and -114.2 at ff, 95.7% of the power at tt from the UP source itself (``signoff sim`` on 31fd7d7; failure note on pump noise through the UP gate). At 100 kHz the amplifier's and bias chain's part is 1.2 pA/sqrt(Hz) against the UP source's 3.3, and the new 100 kOhm resistor's own noise brings the total to 7.0 (by hand at tt). The noise budget's pump and DAC lines, from ``.noise`` of the transistor cells at the lock point, give 0.71 and 0.67 ps at tt (CI run of 405f31e), 0.98 ps together against the plan's 0.6 ps, set by the UP source and the DAC's own units.
   * - DR43
     - The sampler's kT/C, about 0.056 fC rms a cycle, white at the reference rate, was missing from the budget; ``.noise`` at an operating point cannot see it.
     - minor
     - A line of its own in the budget, from the formula with the corner's capacitors.
     - Noise budget, sampling switch line: 0.46, 0.54 and 0.39 ps at tt, ss and ff (model bench, CI run of 405f31e).

Sixth review
------------

The sixth review read a clean CI run of 464bd3b, its netlists, decks and logs, and runs of the osc bench at tt with the temperature moved to -40 and 125 °C, at ss at -40 °C and at ff at 125 °C; the revised plan then went to a second independent reviewer. DR44, DR51, DR52 and DR54 to DR56 concern holding lock after calibration and are built; DR45 to DR50 and DR53 concern the pump's settling at each code change, the crossings and the doubled wire loads, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR44
     - At a fixed band and control voltage the ring drifts by about a quarter from -40 to 125 °C; a loop calibrated at one temperature leaves its band within about 60 °C, and nothing calibrates again.
     - serious
     - A slow tracking path (``track``: C1 against the trim level, integrated onto ``vtrack``, a second starving control of the ring), held during calibration and released at the close; calibration restarts by itself on a held end flag or on lost lock.
     - Track bench, rows ``track_reach_up`` and ``track_reach_down``; model bench, rows ``temperature_hold`` and ``temperature_flags`` from the slow model's ramp; logic bench restart cases and row ``relock_us``; the noise budget's tracking line (figures: datasheet, Tracking path).
   * - DR45
     - Lock is declared while UP, DN and the DAC still settle from the trim's code step; the DAC is about 13% off the pump at lock.
     - serious
     - Switches across the pump's bias-filter resistors, closed after every code change for as long as the UP gate's slew needs.
     - Open: not built (``pump_settling`` in ``signoff/pending``).
   * - DR46
     - Five blocks stop at the specification's crossings.
     - serious
     - Show each case with a run that gets past the failure, mend what fails, keep each case as a row at its crossing.
     - Open: the ``crossing_*`` rows of ``signoff/pending``.
   * - DR47
     - ``quadrature_mismatch`` and the lock bench at ff fail at twice the wire load.
     - serious
     - Resize for margin at twice the load; mend the front-end run.
     - Open: ``wire_loads_doubled`` in ``signoff/pending``.
   * - DR48
     - The DAC code's margin after ``load`` is misstated at the smallest modulus.
     - minor
     - The datasheet states the margin at modulus 6.
     - Open.
   * - DR49
     - ``band_cover_low`` is read at 0.2 V, below the lowest level that calibration reaches.
     - minor
     - None in the row; the datasheet gives the margin at the lowest reachable level.
     - Open.
   * - DR50
     - The DAC bench holds ``out`` with an ideal source, so its tail step is zero by construction.
     - minor
     - None needed; the lock bench prints the DAC's charge against the pump's in each cycle.
     - Lock bench at every corner (cycle charges in its figures).
   * - DR51
     - Past the end of the tracking reach nothing restarts, and the reach was sized at the wrong voltage.
     - serious
     - Reach sized at level 42 and at the lock voltage with margin; ``track`` flags ``vtrack`` near either end; a flag held for the flag time restarts calibration with its own status bit.
     - Track bench, reach against the drift measured in the same bench at the lock voltage and level 42 (where the starved ring's drift changes sign near the lock voltage, the reach is counted in the drift's direction); logic bench cases for the flag restart and the restart turned off.
   * - DR52
     - A temperature ramp cannot run in the full real-number model: one leg would take 4 to 7 CPU hours.
     - serious
     - Two time scales: a slow model with the main loop as a static map and ``track`` stepped in milliseconds; the full model's sampled loop at the slow model's states at -40, 25 and 125 °C; hold, release and restart in the logic bench with an accelerated drift.
     - Model bench, rows ``temperature_hold``, ``temperature_flags``, ``temperature_bandwidth`` and ``temperature_peaking``. Row ``temperature_snapshot_lock``: the full real-number model with the real logic, started in lock at the six snapshot states, holds lock at every corner. ``temperature_bandwidth`` and ``temperature_peaking`` are unmet and open with five recorded attempts, the last of which meets both in the model but needs a level floor of 26 in the logic and a bias cell whose pump reference rises about 1.2 times over the range.
   * - DR53
     - A 1 us bypass is too short for the UP gate's slew at the smallest current.
     - serious
     - The bypass lasts as long as the slew; lock qualification starts when it opens.
     - Open: not built (``pump_settling`` in ``signoff/pending``).
   * - DR54
     - Holding C1 at the level does not hold the ring's gain over temperature, and the loop settles at the level, not at the lock point the trim's correction aimed at.
     - minor
     - The trim takes the gain at the level; bandwidth and peaking shown at the temperature ends.
     - Model bench, rows ``temperature_bandwidth`` and ``temperature_peaking``. On the fully starved ring the gain at the tracked state falls less than the pump's reference rises, so the bandwidth at 125 °C after a calibration at -40 °C is above 5 MHz at tt (``temperature_bandwidth`` in ``signoff/pending``; failure note on the bandwidth at the hot end).
   * - DR55
     - A restart with the trimmed code in place would scale the preset as if counted there.
     - minor
     - A restart reloads the preset pump code before the trim.
     - Logic bench, restart case: the preset 47 is in use at the second trim and the code is 28 after it (ideal 27.9).
   * - DR56
     - Two figures of the tracking section were wrong: a copy of the forcing network draws 21 uA, and the offset figure mixed sigma and three sigma.
     - minor
     - The reference is a 100 kOhm binary-weighted resistor network with gated drivers (96 transistors in the cell); its error is under 15 uV, and offset and leakage together are under about 2 mV at three sigma.
     - Track bench: supply current with hold low and high, input offset sigma from the pair's area, leakage over gm (rows ``track_offset`` and ``track_leakage``).
   * - DR57
     - At slow devices a target just past two bands' midpoint lies below the nearer, faster band's floor.
     - serious
     - Band search keeps the fastest band at or below the target.
     - Bench ``calibration``, rows ``sweep_*``; logic bench straddle case.
