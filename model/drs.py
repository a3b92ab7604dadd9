# Dynamic range scaling

import argparse
import dataclasses
import sys

import numpy as np
import scipy.linalg

CLOCK_HZ = 5.12e6
PERIOD_S = 1.0 / CLOCK_HZ
FULL_SCALE_V = 0.6
VMAX_V = 0.80
BAND_HZ = 20e3
K1 = 1.5
K2 = 1.0
BLANKED_BITS = 32

# Resistors and trim
# Rf2 sets the level of both feedforward resistors and Rf1 follows from the
# weights. Both sit at 0.65 of the first cut's values, which holds the sum
# node's pole under DEFAULT_SUM_NS once their sidewall capacitance counts.
RIN_OHM = 100e3
RI2_OHM = 400e3
RF2_OHM = 65e3
DAC_RON_OHM = 1e3
TRIM_FIXED = 0.78
TRIM_UNIT = 0.036
TRIM_NOMINAL_CODE = 6

# res_high_po at w = 0.35 um, tt, fitted from two lengths
POLY_OHM_PER_UM = 995.0
POLY_HEAD_OHM = 963.0
MIM_F_PER_UM2 = 2e-15

# Worst-corner delays of the built loop
DEFAULT_DELAY_NS = 8.4
DEFAULT_OTA1_MHZ = 25.0
DEFAULT_OTA2_MHZ = 15.0
# Carry the worst sum-node pole of the sumpole bench, 2.04 ns at fast devices
# with high poly and MIM, rounded up. The locked corners read at most 1.81 ns.
DEFAULT_SUM_NS = 2.1

TONES_HZ = (1000.0, 3125.0, 6250.0, 10000.0, 15625.0)
PHASES = (0.0, 0.5 * np.pi, np.pi, 1.5 * np.pi)
UNSTABLE_STATE = 50.0


@dataclasses.dataclass(frozen=True)
class Loop:
    """CIFF loop in units of full scale, time in clock periods."""

    a1: float = 1.0
    a2: float = 1.0
    delay: float = 0.0
    ota1_hz: float | None = None
    ota2_hz: float | None = None
    sum_s: float | None = None

    def matrices(self):
        """Return A, B for input and B for the DAC over states x1 y1 x2 y2 q."""
        a = np.zeros((5, 5))
        bu = np.zeros(5)
        bv = np.zeros(5)

        # first integrator and its OTA lag
        bu[0], bv[0] = self.a1, -self.a1
        if self.ota1_hz:
            w1 = 2 * np.pi * self.ota1_hz * PERIOD_S
            a[1, 0], a[1, 1] = w1, -w1
        else:
            bu[1], bv[1] = self.a1, -self.a1

        # second integrator and its OTA lag
        a[2, 1] = self.a2 / self.a1
        if self.ota2_hz:
            w2 = 2 * np.pi * self.ota2_hz * PERIOD_S
            a[3, 2], a[3, 3] = w2, -w2
        else:
            a[3, 1] = self.a2 / self.a1

        # feedforward sum and its pole
        g1, g2 = K1 / self.a1, K2 / self.a2
        if self.sum_s:
            ws = PERIOD_S / self.sum_s
            a[4, 1], a[4, 3], a[4, 4] = ws * g1, ws * g2, -ws
        else:
            a[4] = g1 * a[1] + g2 * a[3]
            bu[4] = g1 * bu[1] + g2 * bu[3]
            bv[4] = g1 * bv[1] + g2 * bv[3]
        return a, bu, bv

    def scaled(self, a1, a2):
        return dataclasses.replace(self, a1=a1, a2=a2)


@dataclasses.dataclass
class Run:
    bits: np.ndarray
    peak1: np.ndarray
    peak2: np.ndarray
    stable: np.ndarray


def _step(a, bv, length):
    """Exact response over one interval with the DAC held."""
    n = a.shape[0]
    augmented = np.zeros((n + 1, n + 1))
    augmented[:n, :n] = a
    augmented[:n, n] = bv
    m = scipy.linalg.expm(augmented * length)
    return m[:n, :n], m[:n, n]


def simulate(loop, amplitudes, tones_hz, phases, count, substeps=4):
    """Run a batch of sine inputs through the loop from reset.

    The DAC pulse is integrated exactly, and so is the sine, through the
    loop's own steady-state response to it. Peaks of the OTA outputs are
    taken at the substeps after the blanked bits.
    """
    amplitudes = np.asarray(amplitudes, float)
    tones_hz = np.broadcast_to(np.asarray(tones_hz, float), amplitudes.shape)
    phases = np.broadcast_to(np.asarray(phases, float), amplitudes.shape)
    batch = amplitudes.size
    a, bu, bv = loop.matrices()

    # sine response of the loop
    theta = 2 * np.pi * tones_hz * PERIOD_S
    gain = np.stack([np.linalg.solve(1j * t * np.eye(5) - a, bu) for t in theta])
    gain = gain * amplitudes[:, None]

    # interval maps
    delay = loop.delay
    phi_delay, gamma_delay = _step(a, bv, delay) if delay > 0 else (np.eye(5), np.zeros(5))
    sub = (1.0 - delay) / substeps
    phi_sub, gamma_sub = _step(a, bv, sub)
    offsets = delay + sub * np.arange(1, substeps + 1)
    rotation_sub = np.exp(1j * np.outer(theta, offsets))
    rotation_delay = np.exp(1j * theta * delay)
    rotation_period = np.exp(1j * theta)

    state = np.zeros((batch, 5))
    phasor = np.exp(1j * phases).astype(complex)
    homogeneous = state - np.imag(gain * phasor[:, None])
    previous = np.full(batch, -1.0)
    bits = np.zeros((batch, count), dtype=np.int8)
    peak1 = np.zeros(batch)
    peak2 = np.zeros(batch)
    stable = np.ones(batch, dtype=bool)

    for n in range(count):
        # decide at the clock edge
        q = homogeneous[:, 4] + np.imag(gain[:, 4] * phasor)
        decision = np.where(q > 0, 1.0, -1.0)
        bits[:, n] = decision > 0
        counted = n >= BLANKED_BITS

        # hold the old DAC level for the loop delay
        if delay > 0:
            homogeneous = homogeneous @ phi_delay.T + previous[:, None] * gamma_delay
            if counted:
                state = homogeneous + np.imag(gain * (phasor * rotation_delay)[:, None])
                peak1 = np.maximum(peak1, np.abs(state[:, 1]))
                peak2 = np.maximum(peak2, np.abs(state[:, 3]))

        # apply the new DAC level to the end of the period
        for k in range(substeps):
            homogeneous = homogeneous @ phi_sub.T + decision[:, None] * gamma_sub
            if counted:
                state = homogeneous + np.imag(gain * (phasor * rotation_sub[:, k])[:, None])
                peak1 = np.maximum(peak1, np.abs(state[:, 1]))
                peak2 = np.maximum(peak2, np.abs(state[:, 3]))

        # flag a run whose states run away
        end = homogeneous + np.imag(gain * (phasor * rotation_sub[:, -1])[:, None])
        stable &= np.all(np.abs(end) < UNSTABLE_STATE, axis=1)

        previous = decision
        phasor = phasor * rotation_period

    return Run(bits=bits, peak1=peak1, peak2=peak2, stable=stable)


def sqnr_db(bits, tone_hz):
    from meas.sndr import sndr_db

    return sndr_db(bits, CLOCK_HZ, tone_hz, BAND_HZ)


def coherent_tone(tone_hz, count):
    """Move a tone to the nearest bin centre of a record."""
    resolution = CLOCK_HZ / count
    return max(1, round(tone_hz / resolution)) * resolution


def stable_limit(loop, count=65536, tone_hz=3125.0, low_dbfs=-12.0):
    """Largest sine, in 0.5 dB steps, whose SQNR stays within 6 dB of the peak."""
    levels = np.arange(low_dbfs, 0.01, 0.5)
    tone = coherent_tone(tone_hz, count)
    run = simulate(loop, 10 ** (levels / 20), tone, 0.0, count)
    sqnr = np.array([sqnr_db(bits, tone) if ok else -np.inf for bits, ok in zip(run.bits, run.stable)])
    best = int(np.argmax(sqnr))
    limit = best
    while limit + 1 < levels.size and run.stable[limit + 1] and sqnr[limit + 1] >= sqnr[best] - 6.0:
        limit += 1
    return levels[limit], levels, sqnr, run.stable


def worst_peaks(loop, level_dbfs, count=8192):
    """Worst OTA output peaks over five tones and four start phases."""
    tones, phases = np.meshgrid(TONES_HZ, PHASES, indexing="ij")
    amplitude = np.full(tones.size, 10 ** (level_dbfs / 20))
    run = simulate(loop, amplitude, tones.ravel(), phases.ravel(), count)
    if not run.stable.all():
        raise RuntimeError(f"loop unstable at {level_dbfs:.1f} dBFS")
    per_tone1 = run.peak1.reshape(tones.shape).max(axis=1)
    per_tone2 = run.peak2.reshape(tones.shape).max(axis=1)
    return per_tone1, per_tone2


@dataclasses.dataclass
class Design:
    p1: float
    p2: float
    a1: float
    a2: float
    rin: float
    rdac: float
    c1: float
    ri2: float
    c2: float
    rf1: float
    rf2: float

    def lines(self):
        trim = [TRIM_UNIT * 2**k for k in range(4)]
        rows = [
            ("P1 (worst first-state peak, FS)", f"{self.p1:.4f}"),
            ("P2 (worst second-state peak, FS)", f"{self.p2:.4f}"),
            ("a1 = Ts/(Rin C1)", f"{self.a1:.5f}"),
            ("a2 = a1 Ts/(Ri2 C2)", f"{self.a2:.5f}"),
            ("Rin per side", f"{self.rin / 1e3:.2f} kOhm, l = {poly_length(self.rin):.2f} um"),
            ("Rdac per side", f"{self.rdac / 1e3:.2f} kOhm, l = {poly_length(self.rdac):.2f} um"),
            ("C1 nominal per side", f"{self.c1 * 1e12:.4f} pF"),
            ("Ri2 per side", f"{self.ri2 / 1e3:.2f} kOhm, l = {poly_length(self.ri2):.2f} um"),
            ("C2 nominal per side", f"{self.c2 * 1e12:.4f} pF"),
            ("Rf1 per side", f"{self.rf1 / 1e3:.2f} kOhm, l = {poly_length(self.rf1):.2f} um"),
            ("Rf2 per side", f"{self.rf2 / 1e3:.2f} kOhm, l = {poly_length(self.rf2):.2f} um"),
            ("Rin C1", f"{self.rin * self.c1 * 1e6:.4f} us"),
            ("Ri2 C2", f"{self.ri2 * self.c2 * 1e6:.4f} us"),
        ]
        for name, c in (("C1", self.c1), ("C2", self.c2)):
            rows.append((f"{name} fixed part", f"{TRIM_FIXED * c * 1e12:.4f} pF"))
            rows.append((f"{name} trim units", ", ".join(f"{u * c * 1e15:.1f} fF" for u in trim)))
        return rows


def poly_length(ohms):
    return (ohms - POLY_HEAD_OHM) / POLY_OHM_PER_UM


def design(p1, p2):
    """Scale the first state to 0.8 Vmax and the second to Vmax."""
    a1 = 0.8 * VMAX_V / (FULL_SCALE_V * p1)
    a2 = VMAX_V / (FULL_SCALE_V * p2)
    c1 = PERIOD_S / (a1 * RIN_OHM)
    c2 = PERIOD_S * a1 / (a2 * RI2_OHM)
    rf1 = RF2_OHM * (K2 / a2) / (K1 / a1)
    return Design(p1, p2, a1, a2, RIN_OHM, RIN_OHM - DAC_RON_OHM, c1, RI2_OHM, c2, rf1, RF2_OHM)


def scale(loop, limit_dbfs, peak_count=8192):
    """Design on the larger of the stable-limit and -3 dBFS worst peaks."""
    peaks = [worst_peaks(loop, level, peak_count) for level in (limit_dbfs, -3.0)]
    p1 = max(peak[0].max() for peak in peaks)
    p2 = max(peak[1].max() for peak in peaks)
    return design(p1, p2)


def default_design():
    """The design that the cells carry, from the default loop as built."""
    loop = built_loop(DEFAULT_DELAY_NS, DEFAULT_OTA1_MHZ, DEFAULT_OTA2_MHZ, DEFAULT_SUM_NS)
    limit = stable_limit(loop)[0]
    return scale(loop, limit)


def built_loop(delay_ns, ota1_mhz, ota2_mhz, sum_ns):
    return Loop(delay=delay_ns * 1e-9 / PERIOD_S, ota1_hz=ota1_mhz * 1e6, ota2_hz=ota2_mhz * 1e6, sum_s=sum_ns * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dynamic range scaling of the second-order CIFF loop")
    parser.add_argument("--delay-ns", type=float, default=DEFAULT_DELAY_NS, help="comparator clock to DAC edge, worst corner")
    parser.add_argument("--ota1-mhz", type=float, default=DEFAULT_OTA1_MHZ, help="OTA1 loaded unity gain, worst corner")
    parser.add_argument("--ota2-mhz", type=float, default=DEFAULT_OTA2_MHZ, help="OTA2 loaded unity gain, worst corner")
    parser.add_argument("--sum-ns", type=float, default=DEFAULT_SUM_NS, help="sum node time constant")
    parser.add_argument("--count", type=int, default=65536, help="samples in the stable-limit search")
    parser.add_argument("--peak-count", type=int, default=8192, help="samples in each peak run")
    parser.add_argument("--records", type=int, default=16, help="short records for the SQNR spread")
    parser.add_argument("--record-bits", type=int, default=8192, help="bits in each short record, with the tone in bin 5")
    args = parser.parse_args(argv)

    ideal = Loop()
    built = built_loop(args.delay_ns, args.ota1_mhz, args.ota2_mhz, args.sum_ns)
    print("Assumed loop as built")
    print(f"  DAC delay after the clock  {args.delay_ns:.2f} ns ({built.delay * 100:.2f} % of Ts)")
    print(f"  OTA1 single pole           {args.ota1_mhz:.1f} MHz")
    print(f"  OTA2 single pole           {args.ota2_mhz:.1f} MHz")
    print(f"  sum node pole              {args.sum_ns:.2f} ns")
    sys.stdout.flush()

    # find the stable limit of the loop as built
    print(f"Searching the stable limit over {args.count} samples")
    limit, levels, sqnr, stable = stable_limit(built, count=args.count)
    for level, value, ok in zip(levels, sqnr, stable):
        flag = "" if ok else "  unstable"
        print(f"  {level:6.1f} dBFS  SQNR {value:6.1f} dB{flag}")
    print(f"  stable limit {limit:.1f} dBFS, peak SQNR {np.max(sqnr):.1f} dB")
    sys.stdout.flush()

    # take the worst peaks with delays off and on
    print(f"Worst peaks over {len(PHASES)} start phases, {args.peak_count} samples, after {BLANKED_BITS} bits (FS units)")
    for name, loop in (("ideal", ideal), ("built", built)):
        for level in (limit, -3.0):
            p1, p2 = worst_peaks(loop, level, args.peak_count)
            for tone, v1, v2 in zip(TONES_HZ, p1, p2):
                print(f"  {name:5s} {level:5.1f} dBFS {tone:8.0f} Hz  P1 {v1:.3f}  P2 {v2:.3f}")
    result = scale(built, limit, args.peak_count)
    print("Scaling on the larger of the stable-limit and -3 dBFS peaks of the built loop")
    for name, value in result.lines():
        print(f"  {name:34s} {value}")
    sys.stdout.flush()

    # check the scaled loop lands where intended
    scaled = built.scaled(result.a1, result.a2)
    s1, s2 = worst_peaks(scaled, -3.0, args.peak_count)
    print(f"Scaled loop at -3 dBFS: first state {s1.max() * FULL_SCALE_V:.3f} V, second {s2.max() * FULL_SCALE_V:.3f} V")

    # read the SQNR spread of short records
    tone = coherent_tone(5 * CLOCK_HZ / args.record_bits, args.record_bits)
    level = 10 ** (-3 / 20)
    phases = np.linspace(0, 2 * np.pi, args.records, endpoint=False)
    run = simulate(built, np.full(args.records, level), tone, phases, args.record_bits + 256)
    values = np.array([sqnr_db(bits[256:], tone) for bits in run.bits])
    long_run = simulate(built, [level], coherent_tone(tone, 65536), 0.0, 65536 + 256)
    long_value = sqnr_db(long_run.bits[0][256:], coherent_tone(tone, 65536))
    print(f"SQNR at -3 dBFS, {tone:.0f} Hz, built loop: 65536 bits {long_value:.1f} dB")
    print(
        f"  {args.records} records of {args.record_bits} bits: min {values.min():.1f}, median {np.median(values):.1f}, "
        f"max {values.max():.1f}, sigma {values.std():.2f} dB"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
