import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
RING = ROOT / 'spice' / 'ring.sp'
CONTROL_LOW = 0.20
CONTROL_HIGH = 0.42
CONTROL_CENTRE = 0.31
CENTRE_GHZ = 1.125
TARGET_GHZ = (0.995, 1.25)
BITS = 6
RAMP = 50e-12
FIRST_SETTLE = 1.2
SETTLE = 0.8
MEASURE = 2.3
ATTEMPTS = 4


class SimulationError(RuntimeError):
    pass


def deck(band, levels, period, maximum_step, vdd, header, netlist, waveform):
    bits = [(band >> bit) & 1 for bit in range(BITS - 1, -1, -1)]
    segments = []
    time = 0.0
    points = [f'0 {levels[0]}']
    for index, level in enumerate(levels):
        settle = FIRST_SETTLE if index == 0 else SETTLE
        if index:
            points.append(f'{time:.4e} {levels[index - 1]}')
            points.append(f'{time + RAMP:.4e} {level}')
        start = time + settle * period
        stop = start + MEASURE * period
        segments.append((level, start, stop))
        time = stop
    lines = [
        f'osc band {band}',
        f'.include {header}',
        f'.include {netlist}',
        f'.include {RING}',
        f'Vring vdd_ring 0 {vdd}',
        f'Vbuffer vdd_buffer 0 {vdd}',
        f'Vlogic vdd_logic 0 {vdd}',
        f'Vcontrol vctrl 0 pwl({" ".join(points)})',
    ]
    # the ring only terminates iref_ring, so a plain 10 uA stands in for the bias cell
    lines.append('Ireference vdd_logic iref_ring 10u')
    # band bits are static, so 200 Ohm stands in for the band-line buffers
    for position, bit in zip(range(BITS - 1, -1, -1), bits):
        lines.append(f'Vband{position} bandsource{position} 0 {vdd if bit else 0}')
        lines.append(f'Rband{position} bandsource{position} band{position} 200')
        lines.append(f'Cband{position} band{position} 0 {{cwire}}')
    nodes = ' '.join(f'p{k}' for k in range(8))
    bands = ' '.join(f'band{k}' for k in range(BITS - 1, -1, -1))
    lines.append(f'xring vdd_ring 0 vctrl iref_ring {bands} {nodes} ring')
    # one buffer per node, each loaded by a kit inverter standing for a flop clock pin
    for k in range(8):
        lines.append(f'xbuffer{k} vdd_buffer 0 p{k} out{k} ckbuf')
        lines.append(f'xload{k} 0 vdd_logic out{k} load{k} INVx1_ASAP7_75t_L')
        lines.append(f'Cload{k} load{k} 0 {{1f*cscale}}')
    high, low = vdd, 0.0
    start = {0: high, 1: high, 2: vdd / 2, 3: low, 4: low, 5: low, 6: vdd / 2, 7: high}
    # start the band lines at their level too, because charging the switch gates at t = 0 aborts the run
    start_nodes = [f'v(p{k})={value:.4f}' for k, value in start.items()]
    start_nodes += [f'v(band{position})={vdd if bit else 0:.4f}' for position, bit in zip(range(BITS - 1, -1, -1), bits)]
    lines.append('.ic ' + ' '.join(start_nodes))
    lines += [
        '.control',
        'option method=trap',
        f'tran {maximum_step / 2:.3e} {time:.4e} 0 {maximum_step:.3e} uic',
        f'wrdata {waveform} v(p0)-v(p4) i(Vring) i(Vbuffer)',
        'echo osc_done',
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n', segments, time


def simulate(workdir, name, band, levels, period, environment, maximum_step=None):
    if maximum_step is None:
        maximum_step = min(max(period / 100, 4e-12), 12e-12)
    problems = []
    for attempt in range(ATTEMPTS):
        waveform = workdir / f'{name}.data'
        text, segments, stop = deck(band, levels, period, maximum_step, environment['vdd'],
                                    environment['header'], environment['netlist'], waveform)
        path = workdir / f'{name}.sp'
        path.write_text(text)
        waveform.unlink(missing_ok=True)
        result = subprocess.run(['ngspice', '-b', path.name], cwd=workdir, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / f'{name}.log').write_text(log)

        # an aborted ASAP7 run can exit 0, so the log and the data decide
        failed = (result.returncode != 0 or 'osc_done' not in log or 'aborted' in log
                  or 'Timestep too small' in log or not waveform.exists())
        if not failed:
            time, columns = measure.read_waveform(waveform)
            failed = time[-1] < 0.999 * stop
        if failed:
            (workdir / f'{name}.failed{attempt + 1}.log').write_text(log)
            problems.append(f'attempt {attempt + 1}: simulation failed with a {maximum_step:.1e} s step')
            maximum_step /= 3
            continue

        # a band slower than its guess leaves too few cycles, so the next attempt runs longer
        try:
            frequencies = [measure.frequency(time, columns[:, 0], start, finish) for _, start, finish in segments]
        except ValueError as error:
            problems.append(f'attempt {attempt + 1}: {error}')
            period *= 1.6
            continue
        break
    else:
        raise SimulationError(f'{name}: ' + '; '.join(problems) + f', see {name}.log')
    currents = []
    for _, start, finish in segments:
        window = (time >= start) & (time <= finish)
        duration = time[window][-1] - time[window][0]
        ring = -np.trapezoid(columns[window, 1], time[window]) / duration
        buffer = -np.trapezoid(columns[window, 2], time[window]) / duration
        currents.append((ring, buffer))
    return frequencies, currents


def main():
    workdir = pathlib.Path(os.environ['SIGNOFF_DIR'])
    environment = {
        'vdd': float(os.environ['SIGNOFF_VDD']),
        'header': os.environ['SIGNOFF_HEADER'],
        'netlist': os.environ['SIGNOFF_NETLIST'],
    }
    pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
    (workdir / '.spiceinit').write_text(f'set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n')

    # every band at both control ends, each band starting from the last one's period
    # band 0 is the fastest at every corner, so a long first guess only costs cycles
    period = 1e-9
    step = 5e-12
    bands = []
    rows = []
    for band in range(2 ** BITS):
        (low, high), _ = simulate(workdir, f'band{band:02d}', band, [CONTROL_LOW, CONTROL_HIGH], period,
                                  environment, step)
        step = None
        bands.append((low, high))
        rows.append((band, CONTROL_LOW, CONTROL_HIGH, f'{low / 1e9:.6f}', f'{high / 1e9:.6f}'))
        period = 1.05 / low
    measure.write_tuning(workdir / 'tuning.csv', rows,
                         ['band', 'vctrl_low_v', 'vctrl_high_v', 'f_low_ghz', 'f_high_ghz'])

    cover_low, cover_high, worst, (first, last) = measure.coverage(bands, CENTRE_GHZ * 1e9)
    target = [code for code in range(first, last)
              if min(bands[code][1], bands[code + 1][1]) >= TARGET_GHZ[0] * 1e9
              and max(bands[code][0], bands[code + 1][0]) <= TARGET_GHZ[1] * 1e9]
    worst_target = min((measure.overlap(bands[code], bands[code + 1]) for code in target), default=-math.inf)
    spans = [(high - low) / (0.5 * (high + low)) for low, high in bands]
    steps = [abs(math.log(bands[code][0] / bands[code + 1][0])) for code in range(len(bands) - 1)]

    # gain at the centre of the control range in the band nearest the centre frequency
    nominal = min(range(len(bands)), key=lambda code: abs(math.log(math.sqrt(bands[code][0] * bands[code][1])
                                                                  / (CENTRE_GHZ * 1e9))))
    levels = [CONTROL_CENTRE - 0.01, CONTROL_CENTRE, CONTROL_CENTRE + 0.01]
    frequencies, currents = simulate(workdir, 'nominal', nominal, levels, 1.05 / bands[nominal][0], environment)
    kvco = (frequencies[2] - frequencies[0]) / (levels[2] - levels[0])

    print(f'cover_low_ghz = {cover_low / 1e9:.4f}')
    print(f'cover_high_ghz = {cover_high / 1e9:.4f}')
    print(f'overlap_pct = {100 * worst:.3f}')
    print(f'overlap_target_pct = {100 * worst_target:.3f}')
    print(f'cover_first_band = {first}')
    print(f'cover_last_band = {last}')
    print(f'band0_low_ghz = {bands[0][0] / 1e9:.4f}')
    print(f'band0_high_ghz = {bands[0][1] / 1e9:.4f}')
    print(f'band63_low_ghz = {bands[-1][0] / 1e9:.4f}')
    print(f'band63_high_ghz = {bands[-1][1] / 1e9:.4f}')
    print(f'span_min_pct = {100 * min(spans):.3f}')
    print(f'step_max_pct = {100 * max(steps):.3f}')
    print(f'band_nominal = {nominal}')
    print(f'f_nominal_ghz = {frequencies[1] / 1e9:.4f}')
    print(f'kvco_mhz_per_v = {kvco / 1e6:.1f}')
    print(f'ring_current_ua = {currents[1][0] * 1e6:.2f}')
    print(f'buffer_current_ua = {currents[1][1] * 1e6:.2f}')


if __name__ == '__main__':
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f'osc: {error}', file=sys.stderr)
        sys.exit(1)
