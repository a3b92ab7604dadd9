# First-integrator replay

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np
import scipy.linalg

from meas.bitstream import BitstreamError, read_wrdata, sample_bits
from meas.edges import dac_delays
from meas.figures import FigureError, figure, read_figures
from model import drs

PERIOD_S = drs.PERIOD_S
EDGE0_S = 100e-9
RELEASE_EDGE = 12
FIRST_EDGE = 44
COUNT = 512
TONE_HZ = 10e3
LEVEL = 10 ** (-3 / 20)
STEP_S = 0.5e-9
DAC_AGREEMENT = 0.9

RELEASE_S = EDGE0_S + RELEASE_EDGE * PERIOD_S
FIRST_S = EDGE0_S + FIRST_EDGE * PERIOD_S
LAST_S = FIRST_S + COUNT * PERIOD_S


@dataclasses.dataclass
class Record:
    """A replay bench's record from release on, with its bits and DAC read from the waveforms."""

    time: np.ndarray
    vin: np.ndarray
    dac: np.ndarray
    out1: np.ndarray
    bits: np.ndarray
    periods: int
    delay_ns: float
    level_v: float
    sign: float


def first_integrator(a1, ota1_hz, gain=None):
    """Return A and the drive vector of the model's first integrator, time in periods.

    The states are x1, the integrator, and y1, the OTA output behind its
    single pole: x1' = a1 (u - d) - 2 a1 y1 / gain and y1' = w1 (x1 - y1).
    The leak counts Rin and Rdac, which load the summing node alike. A gain
    of None is an ideal amplifier.
    """
    w1 = 2 * np.pi * ota1_hz * PERIOD_S
    leak = 0.0 if gain is None else 2.0 * a1 / gain
    a = np.array([[0.0, -leak], [w1, -w1]])
    b = np.array([a1, 0.0])
    return a, b


def ramp_step(a, b, length):
    """Exact map over one step of a drive that moves linearly.

    Returns Phi, G0 and G1 with x(end) = Phi x + G0 d(start) + G1 d(end).
    """
    n = a.shape[0]
    augmented = np.zeros((n + 2, n + 2))
    augmented[:n, :n] = a
    augmented[:n, n] = b
    augmented[n, n + 1] = 1.0
    m = scipy.linalg.expm(augmented * length)
    constant, slope = m[:n, n], m[:n, n + 1] / length
    return m[:n, :n], constant - slope, slope


def replay(a, b, grid, drive_start, drive_end, start, clip=None):
    """Integrate the first integrator over a grid of steps, each with its drive at both ends.

    Both states are held within plus and minus clip after each step, when given.
    """
    steps = np.diff(grid)
    cache = {}
    state = np.array(start, dtype=float)
    output = np.empty(grid.size)
    output[0] = state[1]
    for k, length in enumerate(steps):
        key = round(length, 9)
        if key not in cache:
            cache[key] = ramp_step(a, b, length)
        phi, g0, g1 = cache[key]
        state = phi @ state + g0 * drive_start[k] + g1 * drive_end[k]
        if clip is not None:
            state = np.clip(state, -clip, clip)
        output[k + 1] = state[1]
    return output


def period_grid(delay):
    """Step ends within one period, in periods: the DAC edge and steps of about STEP_S."""
    before = max(1, int(np.ceil(delay * PERIOD_S / STEP_S)))
    after = max(1, int(np.ceil((1.0 - delay) * PERIOD_S / STEP_S)))
    return np.concatenate([np.linspace(0.0, delay, before + 1)[:-1], np.linspace(delay, 1.0, after + 1)[:-1]])


def window_peak(time, value, first=FIRST_S, last=LAST_S):
    inside = (time >= first) & (time <= last)
    if not inside.any():
        raise BitstreamError("the record does not reach the measured window")
    return float(np.max(np.abs(value[inside])))


def read_record(path):
    """Read replay.txt and take the bits, the DAC delay and level, and the DAC's sign against BIT."""
    time, (vin, dac, clock, bit, out1) = read_wrdata(path, 5)
    periods = int((time[-1] - RELEASE_S) / PERIOD_S)
    if RELEASE_S + periods * PERIOD_S < LAST_S:
        raise BitstreamError(f"the record ends at {time[-1]:.6g} s, before the window ends at {LAST_S:.6g} s")

    # Take each period's bit mid-period, from the one before release
    bits = sample_bits(time, bit, RELEASE_S - PERIOD_S / 2, PERIOD_S, periods + 1)

    # Measure the DAC delay and level, and the DAC's sign against BIT
    delays, _ = dac_delays(time, clock, dac, skip_before=RELEASE_S)
    middles = RELEASE_S - PERIOD_S / 2 + PERIOD_S * np.arange(bits.size)
    levels = np.interp(middles, time, dac) * (2.0 * bits - 1.0)
    sign = float(np.sign(np.mean(levels)))
    agreeing = np.mean(np.sign(levels) == sign)
    if agreeing < DAC_AGREEMENT:
        raise BitstreamError(f"the DAC follows BIT with one sign at only {agreeing:.0%} of the periods")
    return Record(time=time, vin=vin, dac=dac, out1=out1, bits=bits, periods=periods,
                  delay_ns=float(np.mean(delays)) * 1e9, level_v=float(np.mean(np.abs(levels))), sign=sign)


def step_grid(record, delay_ns):
    """Step ends from release in periods, split at each DAC edge, and the same in seconds."""
    delay = delay_ns * 1e-9 / PERIOD_S
    offsets = period_grid(delay)
    grid = (np.arange(record.periods)[:, None] + offsets[None, :]).ravel()
    grid = np.append(grid, float(record.periods))
    return grid, RELEASE_S + grid * PERIOD_S


def bit_drive(record, grid, delay_ns):
    """The DAC of each step in full-scale units of the model, from the bits, at unit level.

    The first integrator inverts, so the transistor's first state reads
    minus full scale times the model's, and a DAC output of minus full scale
    is the model's +1.
    """
    delay = delay_ns * 1e-9 / PERIOD_S
    period = np.minimum(np.floor(grid[:-1] + 1e-9).astype(int), record.periods - 1)
    after_edge = (grid[:-1] - period) >= delay - 1e-9
    held = np.where(after_edge, record.bits[period + 1], record.bits[period])
    return -record.sign * (2.0 * held - 1.0)


def input_drive(record, grid_s):
    """The recorded input at the step ends, in full-scale units."""
    return np.interp(grid_s, record.time, record.vin) / drs.FULL_SCALE_V


def start_state(record):
    """Both model states at release, from the transistor's first state."""
    return np.full(2, -np.interp(RELEASE_S, record.time, record.out1) / drs.FULL_SCALE_V)


def model_peak(record, tau1_s, gain_db, ugf_mhz, delay_ns, dac_fs, clip_v):
    """Replay the record's input and bits through the model's first integrator with block parameters.

    Returns the first-state peak in volts over the window, and the rms
    difference from the transistor's first state in volts.
    """
    a, b = first_integrator(PERIOD_S / tau1_s, ugf_mhz * 1e6, 10 ** (gain_db / 20))
    grid, grid_s = step_grid(record, delay_ns)
    u = input_drive(record, grid_s)
    v = bit_drive(record, grid, delay_ns) * dac_fs
    y = replay(a, b, grid, u[:-1] - v, u[1:] - v, start_state(record), clip_v / drs.FULL_SCALE_V)
    return window_peak(grid_s, y * drs.FULL_SCALE_V), window_rms(record, grid_s, y)


def window_rms(record, grid_s, y):
    inside = (grid_s >= FIRST_S) & (grid_s <= LAST_S)
    measured = np.interp(grid_s[inside], record.time, record.out1)
    difference = -y[inside] * drs.FULL_SCALE_V - measured
    return float(np.sqrt(np.mean(difference**2)))


def closed_loop(loop, phases, count):
    """First-state peaks in volts of the model's closed loop, one per start phase."""
    run = drs.simulate(loop, np.full(phases.size, LEVEL), TONE_HZ, phases, count)
    if not run.stable.all():
        raise RuntimeError("the closed-loop model ran away")
    return run.peak1 * drs.FULL_SCALE_V


def main(argv=None):
    parser = argparse.ArgumentParser(description="Replay a transistor swing run through drs.py's first-integrator equation")
    parser.add_argument("--run", required=True, help="run folder of the replay bench, holding replay.txt and run.log")
    parser.add_argument("--ota1-run", help="run folder of the ota1 bench at the same corner, for OTA1's unity gain")
    parser.add_argument("--ota1-mhz", type=float, help="OTA1's unity gain in MHz, in place of --ota1-run")
    parser.add_argument("--phases", type=int, default=32, help="start phases of the closed-loop model")
    args = parser.parse_args(argv)
    if (args.ota1_run is None) == (args.ota1_mhz is None):
        parser.error("give one of --ota1-run and --ota1-mhz")

    try:
        # Read the bench's figures and the OTA's unity gain
        run = Path(args.run)
        bench = read_figures(run / "run.log")
        code1 = figure(bench, "t1_code", "the replay bench")
        code2 = figure(bench, "t2_code", "the replay bench")
        rc1_error = figure(bench, "rc1_error_pct", "the replay bench")
        rc2_error = figure(bench, "rc2_error_pct", "the replay bench")
        bench_peak = figure(bench, "int1_peak_v", "the replay bench")
        ota1_mhz = args.ota1_mhz
        if ota1_mhz is None:
            ota1_mhz = figure(read_figures(Path(args.ota1_run) / "run.log"), "ugf_mhz", "the ota1 bench")

        # Read the record
        print(f"replay: reading {run / 'replay.txt'}", flush=True)
        record = read_record(run / "replay.txt")
        print(f"replay: {record.bits.size} bits from edge {RELEASE_EDGE - 1}, codes {code1:.0f} and {code2:.0f}", flush=True)
        print(f"replay: DAC edge {record.delay_ns:.3f} ns after CLK, level {record.level_v:.5f} V, "
              f"sign {record.sign:+.0f} against BIT", flush=True)
    except (BitstreamError, FigureError, ValueError) as error:
        print(f"replay: error: {error}", file=sys.stderr)
        return 1

    # Set the model's first integrator at the chosen code
    design = drs.default_design()
    a1 = design.a1 / (1 + rc1_error / 100)
    a2 = a1 * (design.a2 / design.a1) / (1 + rc2_error / 100)
    a, b = first_integrator(a1, ota1_mhz * 1e6)
    print(f"replay: a1 {a1:.5f} (design {design.a1:.5f}, RC error {rc1_error:+.3f} %), OTA1 pole {ota1_mhz:.2f} MHz", flush=True)

    # Build the step grid from release, split at each DAC edge
    grid, grid_s = step_grid(record, record.delay_ns)
    u = input_drive(record, grid_s)
    v_bits = bit_drive(record, grid, record.delay_ns)
    dac_fs = record.level_v * (drs.RIN_OHM / design.rdac) / drs.FULL_SCALE_V
    v_dac = -np.interp(grid_s, record.time, record.dac) * (drs.RIN_OHM / design.rdac) / drs.FULL_SCALE_V
    start = start_state(record)
    print(f"replay: DAC level {dac_fs:.5f} of full scale through Rdac, against 1 in drs.py", flush=True)

    # Replay with the bits at the measured and unit DAC levels, and with the recorded DAC
    print(f"replay: integrating {grid.size - 1} steps from release, three ways", flush=True)
    drives = {
        "replay_bits": v_bits * dac_fs,
        "replay_unit_dac": v_bits,
        "replay_dac": None,
    }
    transistor = window_peak(record.time, record.out1)
    if abs(transistor - bench_peak) > 1e-4:
        print(f"replay: error: the record's peak {transistor:.5f} V differs from the bench's {bench_peak:.5f} V", file=sys.stderr)
        return 1
    replayed = {}
    for name, v in drives.items():
        if v is None:
            y = replay(a, b, grid, u[:-1] - v_dac[:-1], u[1:] - v_dac[1:], start)
        else:
            y = replay(a, b, grid, u[:-1] - v, u[1:] - v, start)
        replayed[name] = (window_peak(grid_s, y * drs.FULL_SCALE_V), window_rms(record, grid_s, y))
        print(f"replay: {name}: peak {replayed[name][0]:.4f} V, rms difference from the transistors {replayed[name][1] * 1e3:.2f} mV", flush=True)

    # Run the closed-loop model over start phases
    phases = np.linspace(0, 2 * np.pi, args.phases, endpoint=False)
    bench_phase = 2 * np.pi * TONE_HZ * RELEASE_S
    count = FIRST_EDGE - RELEASE_EDGE + COUNT
    built = drs.built_loop(drs.DEFAULT_DELAY_NS, drs.DEFAULT_OTA1_MHZ, drs.DEFAULT_OTA2_MHZ, drs.DEFAULT_SUM_NS)
    measured = drs.built_loop(record.delay_ns, ota1_mhz, drs.DEFAULT_OTA2_MHZ, drs.DEFAULT_SUM_NS)
    print(f"replay: closed loop over {args.phases} start phases, {COUNT} bits after {FIRST_EDGE - RELEASE_EDGE} blanked", flush=True)
    rows = (
        ("built_loop", built.scaled(design.a1, design.a2)),
        ("measured_loop", measured.scaled(a1, a2)),
    )
    closed = {}
    for name, loop in rows:
        peaks = closed_loop(loop, phases, count)
        own = closed_loop(loop, np.array([bench_phase]), count)[0]
        closed[name] = (peaks, own)

    print(f"transistor_peak_v = {transistor:.4f}")
    for name, (peak, rms) in replayed.items():
        print(f"{name}_peak_v = {peak:.4f}")
        print(f"{name}_err_pct = {100 * (peak / transistor - 1):.2f}")
        print(f"{name}_rms_mv = {rms * 1e3:.2f}")
    for name, (peaks, own) in closed.items():
        print(f"{name}_min_v = {peaks.min():.4f}")
        print(f"{name}_median_v = {np.median(peaks):.4f}")
        print(f"{name}_max_v = {peaks.max():.4f}")
        print(f"{name}_bench_phase_v = {own:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
