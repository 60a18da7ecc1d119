import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import noise_common  # noqa: E402
import spice_run  # noqa: E402
from pump import largest_shares, logged_value, read_contributions, read_spectrum  # noqa: E402

CELLS = ("bias", "ckbuf", "cp", "qnc_dac", "loop_filter")
CONTRIBUTIONS_AT = 1e6
SPECTRUM = (10e3, 100e6)
PUMP_PERIODS = 2
DAC_PERIODS = 1
# code 128 sinks 128 / 64 of the pump current; below a quarter of the pump's the DAC is not firing into
# out. A faulty DAC that fires at another weight still gives its noise, so nothing tighter is asked.
DAC_FIRING = 0.25
LOCK_TOLERANCE = 1e-3
# reference source floor: an assumption of the plan, not a figure of any run
REFERENCE_FLOOR_DBC = -150.0
SHARES = 5
LINES = ("pump", "dac", "filter resistors", "sampling switch", "reference")
SAMPLED_LINES = ("pump", "dac", "sampling switch", "reference")
FRONT_OUTPUTS = ("pump_noise.txt", "pump_contributions.raw", "dac_noise.txt", "dac_contributions.raw")
FILTER_OUTPUTS = ("open_noise.txt", "open_contributions.raw", "closed_noise.txt", "closed_contributions.raw")


def check_cells(info):
    netlist = Path(info.get("netlist") or "")
    if not netlist.is_file():
        raise RuntimeError(f"no cell netlist at '{netlist}'")
    text = netlist.read_text().lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
    if missing:
        raise RuntimeError(f"the cell netlist {netlist} holds no {', '.join(missing)}")


def run(info, workdir, cost, code, lock_voltage, ratio=loop_model.TYPICAL_RATIO):
    """Noise at the lock point (pump code, lock voltage): the pump's and the DAC's current density into the
    held filter input (A^2/Hz), the filter's voltage density at vctrl (V^2/Hz) weighted over a reference
    cycle of ratio oscillator periods, the UP and DAC currents, and the largest shares at 1 MHz."""
    if not 1 <= code <= 255 or int(code) != code:
        raise ValueError(f"pump code {code} outside 1 to 255")
    if not 0 < lock_voltage < info["vdd"]:
        raise ValueError(f"lock voltage {lock_voltage} V outside the supply")
    if not ratio > 1:
        raise ValueError(f"ratio {ratio} must exceed 1")
    check_cells(info)
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)

    spice_run.write_setup(folder, info, "front_noise_setup.sp", pump_code=int(code), lock_voltage=lock_voltage)
    _, log, _ = spice_run.run(spice_run.BENCHES / "front_noise.sp", folder, "front_noise", FRONT_OUTPUTS,
                              cost=False)
    cpu, _ = spice_run.op_cost(log)
    cost["cpu_s"] = cost.get("cpu_s", 0.0) + cpu
    spectra = read_front(folder, log)

    spice_run.write_setup(folder, info, "filter_noise_setup.sp", lock_voltage=lock_voltage)
    _, log, _ = spice_run.run(spice_run.BENCHES / "filter_noise.sp", folder, "filter_noise", FILTER_OUTPUTS,
                              cost=False)
    cpu, _ = spice_run.op_cost(log)
    cost["cpu_s"] = cost.get("cpu_s", 0.0) + cpu
    spectra.update(read_filter(folder, log, lock_voltage, ratio))
    return spectra


def read_source(folder, name):
    """Frequency and density squared of one noise run, with its total and each device's density at 1 MHz."""
    frequency, density = read_spectrum(Path(folder) / f"{name}_noise.txt")
    if abs(frequency[0] / SPECTRUM[0] - 1) > 1e-6 or abs(frequency[-1] / SPECTRUM[1] - 1) > 1e-6:
        raise RuntimeError(f"{name} spectrum spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"expected {SPECTRUM[0]:.4g} to {SPECTRUM[1]:.4g}")
    at, total, densities = read_contributions(Path(folder) / f"{name}_contributions.raw")
    if abs(at / CONTRIBUTIONS_AT - 1) > 1e-6:
        raise RuntimeError(f"{name} contributions at {at:.6g} Hz, expected {CONTRIBUTIONS_AT:.6g}")
    # the single point and the sweep come from the same operating point
    swept = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))
    if abs(swept / total - 1) > 0.01:
        raise RuntimeError(f"{name}: the spectrum gives {swept:.4g} at 1 MHz, the contributions {total:.4g}")
    return frequency, density ** 2, total, densities


def read_front(folder, log):
    up_current = logged_value(log, "up_current")
    dac_current = logged_value(log, "dac_current")
    if up_current <= 0 or dac_current <= 0:
        raise ValueError(f"UP current {up_current:.4g} A and DAC current {dac_current:.4g} A must both be "
                         "positive: a source is off or reversed")
    if dac_current < DAC_FIRING * up_current:
        raise ValueError(f"DAC current {dac_current:.4g} A against UP {up_current:.4g} A: the DAC is not firing")
    frequency, pump_density, pump_total, pump_devices = read_source(folder, "pump")
    dac_frequency, dac_density, dac_total, dac_devices = read_source(folder, "dac")
    same_grid(frequency, dac_frequency)
    return {"frequency": frequency, "pump": pump_density, "dac": dac_density,
            "up_current": up_current, "dac_current": dac_current,
            "pump_shares": largest_shares(pump_total, pump_devices, SHARES),
            "dac_shares": largest_shares(dac_total, dac_devices, SHARES),
            "pump_bias_share": group_share(pump_total, pump_devices, "xbias."),
            "dac_bias_share": group_share(dac_total, dac_devices, "xbias.")}


def read_filter(folder, log, lock_voltage, ratio):
    """Filter voltage density at vctrl weighted over a reference cycle: closed for one oscillator period of
    ratio, open for the rest; the shares at 1 MHz weighted the same way."""
    for name in ("in_volts", "vctrl_volts"):
        value = logged_value(log, name)
        if abs(value - lock_voltage) > LOCK_TOLERANCE:
            raise RuntimeError(f"{name} = {value:.4f} V, not held at the lock voltage {lock_voltage:.4f} V")
    frequency, open_density, open_total, open_devices = read_source(folder, "open")
    closed_frequency, closed_density, closed_total, closed_devices = read_source(folder, "closed")
    same_grid(frequency, closed_frequency)
    if set(open_devices) != set(closed_devices):
        raise RuntimeError("the filter's open and closed runs name different devices")
    closed_weight = 1 / ratio
    open_weight = 1 - closed_weight
    weighted = {name: math.sqrt(closed_weight * closed_devices[name] ** 2 + open_weight * open_devices[name] ** 2)
                for name in open_devices}
    total = math.sqrt(closed_weight * closed_total ** 2 + open_weight * open_total ** 2)
    return {"filter": closed_weight * closed_density + open_weight * open_density,
            "filter_open": open_density, "filter_closed": closed_density,
            "filter_shares": largest_shares(total, weighted, SHARES),
            "filter_open_shares": largest_shares(open_total, open_devices, SHARES),
            "filter_closed_shares": largest_shares(closed_total, closed_devices, SHARES)}


def same_grid(first, second):
    if first.shape != second.shape or np.any(np.abs(first / second - 1) > 1e-9):
        raise RuntimeError("the noise runs' frequencies differ")


def group_share(total, densities, prefix):
    """Share in percent of the noise power of every device under one instance."""
    return 100 * sum(value ** 2 for name, value in densities.items()
                     if name.split(".", 1)[-1].startswith(prefix)) / total ** 2


def on_grid(spectrum_frequency, density, frequencies):
    """A density interpolated log-log onto frequencies, which must lie inside its span."""
    spectrum_frequency = np.asarray(spectrum_frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if spectrum_frequency.shape != density.shape or spectrum_frequency.size < 2:
        raise ValueError("need one density per frequency")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ValueError("density not positive and finite")
    if frequencies.min() < spectrum_frequency[0] * (1 - 1e-9) or frequencies.max() > spectrum_frequency[-1] * (1 + 1e-9):
        raise ValueError(f"grid {frequencies.min():.4g} to {frequencies.max():.4g} Hz outside the spectrum, "
                         f"{spectrum_frequency[0]:.4g} to {spectrum_frequency[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(frequencies), np.log(spectrum_frequency), np.log(density)))


def charge_line(loop, frequencies, current_density, periods):
    """L(f) from a current noise density (A^2/Hz) that flows into Cs for periods of the oscillator each
    reference cycle: one charge a cycle of variance S_i tau / 2, one-sided density S_i tau / f_ref."""
    tau = periods * loop.oscillator_period
    return noise_common.charge_ssb(loop, frequencies, np.asarray(current_density) * tau / loop.reference)


def filter_line(loop, frequencies, voltage_density):
    """L(f) from a voltage noise density on vctrl (V^2/Hz): frequency noise Kvco^2 S_v, phase S_v (Kvco/f)^2,
    half of it in each sideband, shaped by 1 - H."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (np.asarray(voltage_density) * (loop.kvco / frequencies) ** 2 / 2
            * noise_common.oscillator_shaping(loop, frequencies))


def switch_charge(loop, temperature_c):
    """RMS charge that each share leaves on Cs: kT/C of Cs in series with C2."""
    cs, c2, _, _ = loop.capacitors()
    return math.sqrt(noise_common.BOLTZMANN * noise_common.kelvin(temperature_c) * cs * c2 / (cs + c2))


def switch_line(loop, frequencies, temperature_c):
    charge = switch_charge(loop, temperature_c)
    return noise_common.charge_ssb(loop, frequencies, 2 * charge ** 2 / loop.reference)


def reference_line(loop, frequencies, floor_dbc=REFERENCE_FLOOR_DBC):
    """The reference's floor at the output, N^2 |H|^2, zero above half the reference rate."""
    frequencies = np.asarray(frequencies, dtype=float)
    ssb = np.zeros_like(frequencies)
    low = frequencies <= noise_common.SAMPLED_TOP
    ssb[low] = (10 ** (floor_dbc / 10) * loop.ratio ** 2
                * np.abs(loop_model.closed_loop(loop, frequencies[low])) ** 2)
    return ssb


def lines(loop, frequencies, spectra, temperature_c):
    """Single-sideband phase noise L(f) at the output, rad^2/Hz, of each front-end source on frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    measured = spectra["frequency"]
    return {"pump": charge_line(loop, frequencies, on_grid(measured, spectra["pump"], frequencies), PUMP_PERIODS),
            "dac": charge_line(loop, frequencies, on_grid(measured, spectra["dac"], frequencies), DAC_PERIODS),
            "filter resistors": filter_line(loop, frequencies, on_grid(measured, spectra["filter"], frequencies)),
            "sampling switch": switch_line(loop, frequencies, temperature_c),
            "reference": reference_line(loop, frequencies)}


def jitter(loop, frequencies, found):
    """RMS jitter in ps of each line from 1 MHz: the sampled lines to half the reference rate, the filter's
    to 100 MHz."""
    output = loop.ratio * loop.reference
    return {name: noise_common.jitter_ps(frequencies, ssb, output,
                                         noise_common.SAMPLED_TOP if name in SAMPLED_LINES else noise_common.BAND[1])
            for name, ssb in found.items()}


def header_temperature(info):
    if info.get("temperature") is not None:
        return info["temperature"]
    found = re.findall(r"(?mi)^\.temp\s+(\S+)", Path(info["header"] or "").read_text())
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} .temp lines in the kit header, expected one")
    return float(found[0])


def main():
    if len(sys.argv) not in (4, 5):
        raise ValueError("usage: noise_front.py pump_code lock_voltage kvco [ratio]")
    info = spice_run.corner()
    code = int(sys.argv[1])
    lock_voltage = float(sys.argv[2])
    kvco = float(sys.argv[3])
    ratio = float(sys.argv[4]) if len(sys.argv) == 5 else loop_model.TYPICAL_RATIO
    temperature_c = header_temperature(info)
    cost = {}
    spectra = run(info, spice_run.run_folder("noise_front"), cost, code, lock_voltage, ratio)
    loop = loop_model.Loop(kvco=kvco, ratio=ratio, icp=spectra["up_current"])
    frequencies = noise_common.grid()
    found = lines(loop, frequencies, spectra, temperature_c)
    print(f"up_ua = {1e6 * spectra['up_current']:.3f}")
    print(f"dac_ua = {1e6 * spectra['dac_current']:.3f}")
    print(f"temperature_c = {temperature_c:g}")
    for name in ("pump", "dac", "filter"):
        at = on_grid(spectra["frequency"], spectra[name], [CONTRIBUTIONS_AT])[0]
        unit = "v" if name == "filter" else "a"
        print(f"{name}_density_1mhz_{unit}2_hz = {at:.4g}")
        shares = ", ".join(f"{device} {share:.1f}%" for device, share in spectra[f"{name}_shares"])
        print(f"{name} noise power at 1 MHz by device: {shares}")
    for state in ("open", "closed"):
        shares = ", ".join(f"{device} {share:.2f}%" for device, share in spectra[f"filter_{state}_shares"])
        print(f"filter noise power at 1 MHz by device, switch {state}: {shares}")
    print(f"pump_bias_share_pct = {spectra['pump_bias_share']:.2g}")
    print(f"dac_bias_share_pct = {spectra['dac_bias_share']:.2g}")
    for name, value in jitter(loop, frequencies, found).items():
        at = noise_common.dbc(np.interp(CONTRIBUTIONS_AT, frequencies, found[name]))
        print(f"{name}: {value:.3f} ps, {at:.1f} dBc/Hz at 1 MHz")
    print(f"cpu_s_noise = {cost['cpu_s']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, IndexError, spice_run.SimulationError) as error:
        print(f"front-end noise failed: {error}", file=sys.stderr)
        sys.exit(1)
