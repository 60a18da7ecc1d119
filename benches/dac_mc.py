import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from dac_measure import (BAND, CASES, DIRECT_CODES, MeasurementError, bit_currents,  # noqa: E402
                         compression_shape, dac_mismatch_jitter_ps, fit_compression, gain_error_pct, line_fit,
                         linearity,
                         per_code, read_currents, residue_units, seed_currents, superposition_units,
                         worst_and_median)
from loop_model import REFERENCE_HZ, Loop, closed_loop  # noqa: E402
from modulator import codes_at  # noqa: E402
from pump import worst  # noqa: E402
from spine_mc import NetlistError, devices, mismatch, netlist_lines, write_mismatch  # noqa: E402

SEEDS = range(1, 31)
NOMINAL = 0
# tt lock point in the CI run of 60425a4: pump code 32, lock voltage 0.289 V, ring gain 1,469 MHz/V
PUMP_CODE = 32
LOCK_VOLTAGE = 0.289
LOCK_GAIN = 1.469e9
RATIO = 11.25
OSCILLATOR_PERIOD = 1 / (RATIO * REFERENCE_HZ)
SETTLE_CYCLES = 1024
SEQUENCE_CYCLES = 1 << 16
# The bits' sum leaves out the tail node's drop with total current, which lowers every bit's current
# by a share that grows with the total. Without mismatch at tt the direct points fall short of the sum
# by 0.57 units at code 255, as the square of the total current, and through the sequence and the
# loop model that shape gives 0.35 ps for each unit at code 255. Each seed's charge per code therefore
# carries the compression fitted to its direct points. A direct point that the fitted charge misses by
# more than 0.05 units, about 0.02 ps in that shape, fails the bench, because the compression then
# follows some other law.
FIT_MISS_BOUND = 0.05


def seed_figures(currents, codes, transfer):
    """Figures of one seed from its currents: the DAC current at an operating point stands in for its
    charge, which is that current for the one oscillator period that the retimer gates the pulse to."""
    pump, dac = seed_currents(currents)
    compression = fit_compression(dac)
    values = per_code(dac, compression)
    dnl, inl = linearity(values)
    residue = residue_units(values, pump)
    return {"pump_ua": 1e6 * pump,
            "unit_ua": 1e6 * bit_currents(dac)[0],
            "unit_ratio": bit_currents(dac)[0] / line_fit(values)[0],
            "dnl_lsb": worst(dnl),
            "inl_lsb": worst(inl),
            "gain_error_pct": gain_error_pct(values, pump),
            "superposition_units": worst(superposition_units(dac, pump)),
            "compression_units": compression * compression_shape(255) * 64 / pump,
            "fit_miss_units": worst(superposition_units(dac, pump, compression)),
            "jitter_ps": dac_mismatch_jitter_ps(residue, codes, OSCILLATOR_PERIOD, REFERENCE_HZ, transfer, BAND)}


def summary(seeds):
    """Worst and median jitter, worst DNL, INL and gain error, bit 0's current sigma against its own DAC's
    fitted unit, and the spread of bit 0's current, which also holds the pump's code legs and mirrors."""
    jitter, median = worst_and_median([seed["jitter_ps"] for seed in seeds])
    units = np.array([seed["unit_ua"] for seed in seeds])
    ratios = np.array([seed["unit_ratio"] for seed in seeds])
    return {"dac_mismatch_jitter_ps": jitter,
            "dac_mismatch_jitter_median_ps": median,
            "dnl_lsb": worst([seed["dnl_lsb"] for seed in seeds]),
            "inl_lsb": worst([seed["inl_lsb"] for seed in seeds]),
            "gain_error_pct": worst([seed["gain_error_pct"] for seed in seeds]),
            "unit_sigma_pct": 100 * ratios.std(ddof=1) / ratios.mean(),
            "unit_current_spread_pct": 100 * units.std(ddof=1) / units.mean(),
            "superposition_units": worst([seed["superposition_units"] for seed in seeds]),
            "fit_miss_units": worst([seed["fit_miss_units"] for seed in seeds])}


def main():
    info = spice_run.corner()
    folder = spice_run.run_folder("dac_mc")
    if not info["sigma_vt"] > 0:
        print("dac_mc: sigma_vt must be positive", file=sys.stderr)
        return 1
    try:
        spice_run.write_setup(folder, info, "dac_mc_setup.sp", pump_code=PUMP_CODE, lock=LOCK_VOLTAGE,
                              seeds=len(SEEDS))
        deck = spice_run.BENCHES / "dac_mc.sp"
        found = devices(netlist_lines(deck, folder, {str(Path(info["header"]).resolve())}))
        write_mismatch(folder, [(name, 0.0) for name, _, _ in found], NOMINAL, NOMINAL)
        for seed in SEEDS:
            write_mismatch(folder, mismatch(found, info["sigma_vt"], seed), seed, seed)
        indices = [NOMINAL, *SEEDS]
        outputs = [f"currents{index}.txt" for index in indices]
        _, log, _ = spice_run.run(deck, folder, "dac_mc", outputs, cost=False)
        cpu, iterations = spice_run.op_cost(log)

        codes = codes_at(RATIO, SEQUENCE_CYCLES, SETTLE_CYCLES)
        loop = Loop(kvco=LOCK_GAIN, ratio=RATIO)
        figures = {index: seed_figures(read_currents(folder / f"currents{index}.txt"), codes,
                                       lambda frequencies: closed_loop(loop, frequencies))
                   for index in indices}
        result = summary([figures[seed] for seed in SEEDS])
    except (MeasurementError, NetlistError, spice_run.SimulationError, ValueError) as error:
        print(f"dac_mc: {error}", file=sys.stderr)
        return 1

    for seed in SEEDS:
        print(f"seed{seed}_jitter_ps = {figures[seed]['jitter_ps']:.4f}")
        print(f"seed{seed}_gain_error_pct = {figures[seed]['gain_error_pct']:.4f}")
    for name, value in figures[NOMINAL].items():
        print(f"nominal_{name} = {value:.6g}")
    lines = [*result.items(), ("devices", len(found)), ("operating_points", len(indices) * len(CASES)),
             ("cpu_s", cpu), ("time_points", 0), ("newton_iterations", iterations)]
    if spice_run.print_figures(lines, "dac_mc"):
        return 1
    miss = max(abs(seed["fit_miss_units"]) for seed in figures.values())
    if miss > FIT_MISS_BOUND:
        print(f"dac_mc: the charge per code misses a direct point at codes {DIRECT_CODES} by {miss:.3f} units, "
              f"above {FIT_MISS_BOUND}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
