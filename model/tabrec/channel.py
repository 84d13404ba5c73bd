# ------------------------------------------------------------------------------
# channel.py    Channel pulse response from S21 and ngspice output
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np


def trapezoid_spectrum(freq, amplitude, delay, rise, flat):
    """Fourier transform of ngspice PULSE(0 amplitude delay rise rise flat).

    A box of width flat + rise convolved with a unit-area box of width rise.
    """
    freq = np.asarray(freq, dtype=float)
    if rise <= 0 or flat < 0:
        raise ValueError("pulse needs a positive rise and a flat top of zero or more")
    width = flat + rise
    centre = delay + rise + flat / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * rise)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_response(freq, s21, spectrum):
    """Output for an input of the given spectrum, by inverse FFT of S21 times it.

    freq runs from DC in even steps; time runs over one period 1/step.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    spectrum = np.asarray(spectrum, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or s21.shape != freq.shape or spectrum.shape != freq.shape:
        raise ValueError("frequency, S21 and spectrum need one matching row each")
    if not (np.all(np.isfinite(s21)) and np.all(np.isfinite(spectrum))):
        raise ValueError("S21 or spectrum holds a value that is not finite")

    step = freq[1] - freq[0]
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("frequency must start at DC in even steps")

    points = 2 * (freq.size - 1)
    dt = 1 / (points * step)
    time = dt * np.arange(points)
    return time, np.fft.irfft(s21 * spectrum, points) / dt


def worst_deviation(reference_time, reference, time, signal):
    """Largest |signal - reference| at the reference's times, over the reference's peak."""
    reference_time = np.asarray(reference_time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if reference.size < 2 or reference.shape != reference_time.shape or signal.shape != time.shape:
        raise ValueError("each waveform needs matching time and value arrays")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(reference_time) <= 0):
        raise ValueError("waveform times must rise")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds a value that is not finite")
    if reference_time[0] < time[0] or reference_time[-1] > time[-1]:
        raise ValueError("reference reaches outside the signal's time span")

    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference is zero everywhere")
    return np.max(np.abs(np.interp(reference_time, time, signal) - reference)) / peak


def loss_db(gain):
    """Loss in dB of a complex or real gain."""
    gain = np.abs(np.asarray(gain, dtype=complex))
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("gain must be finite and non-zero")
    return -20 * np.log10(gain)


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers") from error
    if table.ndim != 2 or table.shape[1] != count:
        raise ValueError(f"{path} does not hold {count} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    return table.T


def run_ngspice(deck, folder, timeout=300):
    """Run a deck in batch mode in folder; raise if ngspice reports an error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed in {folder}: " + (failed[0] if failed else f"exit {result.returncode}"))
    return log
