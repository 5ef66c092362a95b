"""Equivalent noise charge of a transimpedance stage from one ngspice .noise and .ac run."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from bigrid.sizing import ngspice
from bigrid.sizing.ngspice import SimulationError

ELECTRON = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K
TAU = 25e-9  # CR-RC^2 time constant, peaking at 2 tau
ORDER = 2

SWEEP = "dec 20 1k 1g"  # default grid, the same for .noise and .ac

# A grid must reach below 0.003/(2 pi tau) and above 100/(2 pi tau), which is
# 19 kHz and 637 MHz at 25 ns. Below the lower bound a white parallel noise
# loses more than 0.5 % of its shaped power.
LOWEST_START = 0.003
HIGHEST_STOP = 100.0

# The time window of the peak search is 1/f_start, and the number of bins is
# capped so that a grid starting at a few Hz still runs in a fraction of a second.
MAX_BINS = 2 ** 21
NOISE_POINTS_PER_DECADE = 400
DC_PHASE_LIMIT = 0.1  # rad, transfer phase at f_start off 0 or pi

NOISE_FILE = "noise.dat"
AC_FILE = "ac.dat"
NOISE_COLUMN = "onoise_spectrum"
PLOT_PREFIX = re.compile(r"^(noise|ac)\d+\.")
PAIRS = ((re.compile(r"^vr\((.+)\)$"), "vi({})"), (re.compile(r"^real\((.+)\)$"), "imag({})"))

# The chain weights OUTV and takes the 1 e peak through the amplifier, whose
# poles lengthen the shaping; the input figure refers the noise to IN through
# |Z_T| and takes the shaper's own peak, so CR-RC^2 acts on the charge alone.
TIE = 1e-9  # relative; a flat Z_T gives the two figures equal to rounding
CHAIN = "chain"
INPUT = "input"
KINDS = (CHAIN, INPUT)


# CLOSED FORMS

def peak_per_charge(n=ORDER):
    return n ** n * math.exp(-n) / math.factorial(n)


def _white_integral(n):
    return math.comb(2 * n, n) / 4 ** (n + 1)


def enc_parallel(i_n2, tau, n=ORDER):
    """ENC (e rms) of a white parallel noise i_n2 (A^2/Hz) behind CR-RC^n.

    ENC^2 = F_i i_n2 tau / q^2 with F_i = e^2n (2n)! / (4^(n+1) n^2n), 3 e^4/128 = 1.280 for n = 2.
    """
    return math.sqrt(i_n2 * tau * _white_integral(n)) / (peak_per_charge(n) * ELECTRON)


def enc_series(e_n2, c_total, tau, n=ORDER):
    """ENC (e rms) of a white series noise e_n2 (V^2/Hz) on c_total behind CR-RC^n.

    ENC^2 = F_v e_n2 C^2 / (tau q^2) with F_v = F_i / (2n - 1), e^4/128 = 0.4265 for n = 2.
    """
    power = e_n2 * c_total ** 2 / tau * _white_integral(n) / (2 * n - 1)
    return math.sqrt(power) / (peak_per_charge(n) * ELECTRON)


def enc_flicker(k_f, c_total, n=ORDER):
    """ENC (e rms) of a series 1/f noise k_f/f (V^2/Hz) on c_total behind CR-RC^n.

    ENC^2 = F_vf k_f C^2 / q^2 with F_vf = (n!)^2 e^2n / (2n n^2n), e^4/16 = 3.412 for n = 2.
    """
    return math.sqrt(k_f * c_total ** 2 / (2 * n)) / (peak_per_charge(n) * ELECTRON)


# WEIGHTING ON OUTV

def weight_charge(freq, tau=TAU):
    """CR-RC^2 on the charge signal, seen on OUTV, which follows the current."""
    return 1.0 / (1.0 + 2j * np.pi * freq * tau) ** 3


def weight_direct(freq, tau=TAU):
    """CR-RC^2 applied to OUTV itself."""
    s_tau = 2j * np.pi * freq * tau
    return s_tau / (1.0 + s_tau) ** 3


# NUMERIC ENC

@dataclass(frozen=True)
class Enc:
    enc_chain_e: float
    enc_input_e: float
    enc_direct_e: float
    noise_v: float  # shaped rms on OUTV
    peak_v: float  # shaped peak of 1 e on OUTV
    noise_input_a: float  # shaped rms of the input-referred current
    peak_input_a: float  # shaped peak of 1 e at IN, no amplifier
    noise_direct_v: float
    peak_direct_v: float

    @property
    def row_kind(self):
        """The larger figure, CHAIN or INPUT; a tie within rounding goes to INPUT."""
        if not (math.isfinite(self.enc_chain_e) and math.isfinite(self.enc_input_e)):
            raise ValueError(f"the row needs both ENC figures, chain {self.enc_chain_e:g} "
                             f"and input {self.enc_input_e:g}")
        return CHAIN if self.enc_chain_e > self.enc_input_e * (1 + TIE) else INPUT

    @property
    def enc_e(self):
        """The row's figure, the larger of the two."""
        return self.enc_chain_e if self.row_kind == CHAIN else self.enc_input_e


@dataclass(frozen=True)
class DeviceEnc:
    enc_e: float
    share: float  # of the total shaped noise power


def _check_grid(freq, tau):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise ValueError("the frequency grid needs at least two points")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0:
        raise ValueError("the frequency grid must be finite and positive")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"the frequency grid is not increasing at point {where} ({freq[where]:g} Hz)")
    start = LOWEST_START / (2 * np.pi * tau)
    stop = HIGHEST_STOP / (2 * np.pi * tau)
    if freq[0] > start:
        raise ValueError(f"the grid starts at {freq[0]:g} Hz, above {start:.3g} Hz, so the shaped noise is cut")
    if freq[-1] < stop:
        raise ValueError(f"the grid stops at {freq[-1]:g} Hz, below {stop:.3g} Hz, so the shaper is cut")
    return freq


def _check_trace(freq, values, name, complex_values=False):
    values = np.asarray(values, dtype=complex if complex_values else float)
    if values.shape != freq.shape:
        raise ValueError(f"{name} has {values.size} points, the grid {freq.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _density_on(fine, freq, density):
    # Log-log interpolation is exact for a power law, and a density with a
    # zero (a silent device) falls back to linear interpolation in log f.
    if np.all(density > 0):
        return np.exp(np.interp(np.log(fine), np.log(freq), np.log(density)))
    return np.interp(np.log(fine), np.log(freq), density)


def _noise_grid(freq):
    decades = math.log10(freq[-1] / freq[0])
    count = max(int(math.ceil(decades * NOISE_POINTS_PER_DECADE)), 2) + 1
    return np.geomspace(freq[0], freq[-1], count)


def _shaped_power(freq, density, weight2, fine):
    """Integral of |W|^2 S over the grid, with S = density^2 (V^2/Hz or A^2/Hz)."""
    integrand = weight2 * _density_on(fine, freq, density) ** 2 * fine
    return float(np.trapezoid(integrand, np.log(fine)))


def _magnitude(transfer):
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ValueError("the transfer is zero at some frequency")
    return magnitude


def _shaped_peaks(freq, transfer, weights, tau):
    """Peak over time of the response to a 1 e impulse at IN, one per weighting."""
    magnitude = _magnitude(transfer)
    phase = np.unwrap(np.angle(transfer))
    phase_dc = math.pi * round(phase[0] / math.pi)
    if abs(phase[0] - phase_dc) > DC_PHASE_LIMIT:
        raise ValueError(f"the transfer phase at {freq[0]:g} Hz is {phase[0]:.3f} rad, not flat, "
                         "so the grid must start lower")

    # linear bins from DC
    step = max(freq[0], freq[-1] / MAX_BINS)
    bins = int(freq[-1] // step)
    linear = np.arange(bins + 1) * step
    log_f = np.log(np.maximum(linear, freq[0]))
    mag = np.exp(np.interp(log_f, np.log(freq), np.log(magnitude)))
    arg = np.interp(log_f, np.log(freq), phase)
    below = linear < freq[0]
    arg[below] = phase_dc + (phase[0] - phase_dc) * linear[below] / freq[0]
    spectrum = ELECTRON * mag * np.exp(1j * arg)

    peaks = []
    for weight in weights:
        wave = np.fft.irfft(spectrum * weight(linear, tau), n=2 * bins) * (2 * bins * step)
        peaks.append(float(np.max(np.abs(wave))))
    return peaks


def _input_peak(freq, tau):
    # on the same bins as the chain's peak, so that both figures share one discretisation
    peak, = _shaped_peaks(freq, np.ones(freq.size), (weight_charge,), tau)
    return peak


def enc_from_data(freq, onoise, transfer, tau=TAU):
    """ENC (e rms) from the output noise density (V/sqrt(Hz)) and the transfer IN to OUTV (ohm)."""
    freq = _check_grid(freq, tau)
    onoise = _check_trace(freq, onoise, "the noise density")
    transfer = _check_trace(freq, transfer, "the transfer", complex_values=True)
    if np.any(onoise < 0):
        raise ValueError("the noise density is negative")

    fine = _noise_grid(freq)
    weight2 = np.abs(weight_charge(fine, tau)) ** 2
    peak, peak_direct = _shaped_peaks(freq, transfer, (weight_charge, weight_direct), tau)
    peak_input = _input_peak(freq, tau)
    noise = math.sqrt(_shaped_power(freq, onoise, weight2, fine))
    noise_direct = math.sqrt(_shaped_power(freq, onoise, np.abs(weight_direct(fine, tau)) ** 2, fine))
    noise_input = math.sqrt(_shaped_power(freq, onoise / _magnitude(transfer), weight2, fine))
    return Enc(enc_chain_e=noise / peak, enc_input_e=noise_input / peak_input,
               enc_direct_e=noise_direct / peak_direct, noise_v=noise, peak_v=peak,
               noise_input_a=noise_input, peak_input_a=peak_input,
               noise_direct_v=noise_direct, peak_direct_v=peak_direct)


def enc_by_device(freq, spectra_by_name, transfer, tau=TAU, onoise=None, tolerance=0.01, kind=CHAIN):
    """ENC of each device's output noise density and its share of the total power, largest first.

    kind is CHAIN or INPUT, the figure that the split adds up to (Enc.row_kind names the larger).
    With onoise the shares are of its power, and the devices must add up to it within tolerance.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown ENC kind {kind!r}, not {' or '.join(KINDS)}")
    freq = _check_grid(freq, tau)
    transfer = _check_trace(freq, transfer, "the transfer", complex_values=True)
    if not spectra_by_name:
        raise ValueError("no device noise spectra")

    fine = _noise_grid(freq)
    weight2 = np.abs(weight_charge(fine, tau)) ** 2
    if kind == CHAIN:
        peak, = _shaped_peaks(freq, transfer, (weight_charge,), tau)
        refer = np.ones(freq.size)
    else:
        peak = _input_peak(freq, tau)
        refer = 1 / _magnitude(transfer)
    powers = {}
    for name, density in spectra_by_name.items():
        density = _check_trace(freq, density, f"the noise of {name}")
        if np.any(density < 0):
            raise ValueError(f"the noise density of {name} is negative")
        powers[name] = _shaped_power(freq, density * refer, weight2, fine)

    total = sum(powers.values())
    if onoise is not None:
        measured = _shaped_power(freq, _check_trace(freq, onoise, "the noise density") * refer, weight2, fine)
        if abs(total / measured - 1) > tolerance:
            raise ValueError(f"the devices add up to {total / measured:.4f} of the total noise power, "
                             f"outside {tolerance:.0%}")
        total = measured
    if total <= 0:
        raise ValueError("the total noise power is zero")
    ordered = sorted(powers, key=powers.get, reverse=True)
    return {name: DeviceEnc(enc_e=math.sqrt(powers[name]) / peak, share=powers[name] / total)
            for name in ordered}


# READING A RUN

@dataclass
class Run:
    freq: np.ndarray
    onoise: np.ndarray
    transfer: np.ndarray
    devices: dict = field(default_factory=dict)  # output noise density of each device
    paths: tuple = ()


def read_columns(path):
    """Every column of a wrdata file, with ngspice's plot prefixes taken off the names."""
    return [(PLOT_PREFIX.sub("", name), values) for name, values in ngspice.read_wrdata(path)]


def _files(source):
    if isinstance(source, (list, tuple)):
        return [os.fspath(path) for path in source]
    source = os.fspath(source)
    if os.path.isdir(source):
        return [os.path.join(source, NOISE_FILE), os.path.join(source, AC_FILE)]
    return [source]


def _transfer_columns(columns, output):
    pairs = []
    for name in columns:
        for pattern, imaginary in PAIRS:
            match = pattern.match(name)
            if match and imaginary.format(match.group(1)) in columns:
                pairs.append((match.group(1), name, imaginary.format(match.group(1))))
    if output is not None:
        pairs = [pair for pair in pairs if pair[0] == output]
    if not pairs:
        wanted = f" for {output}" if output else ""
        raise SimulationError(f"no AC transfer columns{wanted} (vr(N) with vi(N), or real(X) with imag(X))")
    if len(pairs) > 1:
        raise SimulationError(f"several AC transfers ({', '.join(pair[0] for pair in pairs)}); name the output")
    return pairs[0][1:]


def _device_columns(columns):
    # ngspice 45 names a device's total onoise_<r> or onoise.<m...> and its
    # sources by appending _<source> or .<source>, so a column whose name less
    # its last part is another column is a source, not a device.
    devices = {}
    for name in columns:
        if not name.startswith(("onoise_", "onoise.")) or name == NOISE_COLUMN:
            continue
        if any(separator in name and name.rsplit(separator, 1)[0] in columns for separator in "._"):
            continue
        devices[re.sub(r"^onoise[._]", "", name)] = columns[name]
    return devices


def read_run(source, output=None):
    """The noise and AC data of a run: a folder holding noise.dat and ac.dat, one file or a list of files.

    The files hold onoise_spectrum (with the devices' onoise columns) and one pair vr(N), vi(N) or
    real(X), imag(X), and every frequency column among them must be the same grid.
    """
    paths = _files(source)
    columns = {}
    grids = []
    for path in paths:
        for name, values in read_columns(path):
            if name == "frequency":
                grids.append((path, values))
                continue
            if name in columns and not np.array_equal(columns[name], values):
                raise SimulationError(f"{path}: column {name} appears twice with different values")
            columns[name] = values

    if not grids:
        raise SimulationError(f"{', '.join(paths)}: no frequency column")
    freq = grids[0][1]
    for path, grid in grids[1:]:
        if grid.shape != freq.shape or not np.allclose(grid, freq, rtol=1e-9, atol=0):
            raise SimulationError(f"{path}: the noise and AC frequency grids differ")
    if freq[0] <= 0:
        raise SimulationError(f"{grids[0][0]}: the frequency grid starts at {freq[0]:g} Hz")
    falls = np.flatnonzero(np.diff(freq) <= 0)
    if falls.size:
        where = falls[0]
        raise SimulationError(f"{grids[0][0]}: the frequency grid is not increasing "
                              f"({freq[where + 1]:g} Hz after {freq[where]:g} Hz)")

    if NOISE_COLUMN not in columns:
        raise SimulationError(f"{', '.join(paths)}: no {NOISE_COLUMN} column (the .noise output density)")
    real, imaginary = _transfer_columns(columns, output)
    return Run(freq=freq, onoise=columns[NOISE_COLUMN],
               transfer=columns[real] + 1j * columns[imaginary],
               devices=_device_columns(columns), paths=tuple(paths))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.sizing.enc",
                                     description="ENC of a .noise and .ac run on the CR-RC^2 shaper; enc_e is "
                                                 "the larger of the chain and input-referred figures")
    parser.add_argument("source", nargs="+", help="run folder (noise.dat, ac.dat) or wrdata files")
    parser.add_argument("--output", help="AC output when the files hold several, as named inside vr() or real()")
    parser.add_argument("--tau", type=float, default=TAU, help="shaper time constant in s")
    parser.add_argument("--devices", action="store_true", help="also print the ENC of each device, split on enc_e")
    arguments = parser.parse_args(argv)

    source = arguments.source[0] if len(arguments.source) == 1 else arguments.source
    try:
        run = read_run(source, arguments.output)
        result = enc_from_data(run.freq, run.onoise, run.transfer, arguments.tau)
        devices = {}
        if arguments.devices:
            devices = enc_by_device(run.freq, run.devices, run.transfer, arguments.tau, onoise=run.onoise,
                                    kind=result.row_kind)
    except (SimulationError, ValueError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1

    print(f"enc_chain_e = {result.enc_chain_e:.2f}")
    print(f"enc_input_e = {result.enc_input_e:.2f}")
    print(f"enc_e = {result.enc_e:.2f}")
    print(f"enc_direct_e = {result.enc_direct_e:.2f}")
    for name, device in devices.items():
        print(f"device {name} enc_e {device.enc_e:.2f} share {device.share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
