"""SNR and offset extractors for the low-light records and the datasheet.

Every standard deviation here is the sample standard deviation (ddof=1),
because the records and the mismatch runs are samples of a population.
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from . import levels, rawfile

DDOF = 1  # sample standard deviation
RECORD_HEADER = ("level", "sample", "v1", "v2", "dc")


class MeasureError(ValueError):
    pass


# SNR EXTRACTOR

@dataclasses.dataclass
class LevelNoise:
    photocurrent: float  # A
    samples: int
    mean_swing: float  # V, v2 - v1 with its sign
    swing_snr: float
    mean_dc: float  # V
    dc_noise: float  # V


def _values(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name}: at least 2 samples are needed, {values.size} given")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: a sample is not a finite number")
    return values


def sigma(name, values):
    """Sample standard deviation of at least 2 finite values."""
    return float(np.std(_values(name, values), ddof=DDOF))


def level_noise(v1, v2, dc, photocurrent=0.0):
    """Swing SNR and DC-level noise of the samples of one level.

    The swing SNR is |mean swing| over its standard deviation, so the mean
    swing carries the sign. Samples without spread raise MeasureError,
    because an SNR of infinity would pass any limit.
    """
    v1 = _values("v1", v1)
    v2 = _values("v2", v2)
    dc = _values("dc", dc)
    if not v1.size == v2.size == dc.size:
        raise MeasureError(f"v1, v2 and dc have {v1.size}, {v2.size} and {dc.size} samples")
    swing = v2 - v1
    swing_sigma = sigma("swing", swing)
    if swing_sigma == 0:
        raise MeasureError(f"level {photocurrent:g} A: the swing has no spread, so no SNR")
    return LevelNoise(
        photocurrent=float(photocurrent),
        samples=int(swing.size),
        mean_swing=float(swing.mean()),
        swing_snr=float(abs(swing.mean()) / swing_sigma),
        mean_dc=float(dc.mean()),
        dc_noise=sigma("dc", dc),
    )


def read_records(path):
    """Per-level noise of a record file of the real-number model, in file order.

    The file is comma-separated text. Its first line is exactly
    level,sample,v1,v2,dc and every further line holds one sample: the
    photocurrent in A, the sample index (0, 1, ... within its level, each
    once), then v1, v2 and the DC level in V. Every level has the same
    number of samples, at least 2, and the last line ends with a newline.
    Blank lines and lines starting with # are skipped. Anything else
    raises MeasureError naming the file and the line.
    """
    with open(path) as handle:
        text = handle.read()
    if not text:
        raise MeasureError(f"{path}: empty record file")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line has no end, the file is cut")

    header = None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = tuple(fields)
            if header != RECORD_HEADER:
                raise MeasureError(f"{path}:{number}: header is {line!r}, "
                                   f"not {','.join(RECORD_HEADER)}")
            continue
        if len(fields) != len(RECORD_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"{len(RECORD_HEADER)} expected")
        try:
            level, v1, v2, dc = (float(fields[index]) for index in (0, 2, 3, 4))
            sample = int(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in {line!r}") from None
        if not all(math.isfinite(value) for value in (level, v1, v2, dc)):
            raise MeasureError(f"{path}:{number}: a value is not a finite number")
        samples = found.setdefault(level, {})
        if sample in samples:
            raise MeasureError(f"{path}:{number}: sample {sample} of level {level:g} A repeated")
        samples[sample] = (v1, v2, dc)

    if not found:
        raise MeasureError(f"{path}: no samples")
    counts = {level: len(samples) for level, samples in found.items()}
    expected = max(counts.values())
    for level, samples in found.items():
        if sorted(samples) != list(range(expected)):
            raise MeasureError(f"{path}: level {level:g} A has samples {sorted(samples)}, "
                               f"not 0 to {expected - 1}")
    result = []
    for level, samples in found.items():
        v1, v2, dc = zip(*(samples[index] for index in range(expected)))
        try:
            result.append(level_noise(v1, v2, dc, level))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return result


# DC LEVEL THROUGH THE RESET'S MEMORY
# The loop of "CMOS-Based Active Pixel for Low-Light-Level Detection" (Appendix):
# v2 = F(v1) + n2 after the reset, v1' = G(v2) + n1 after the integration, with
# alpha = dF/dv and beta = dG/dv at the steady level, and the DC level (v1 + v2)/2
# of one row.

def _loop_slopes(alpha, beta):
    for name, value in (("alpha", alpha), ("beta", beta)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    if not abs(alpha * beta) < 1:
        raise MeasureError(f"alpha beta = {alpha * beta:.6g} leaves the loop without a stationary noise")


def dc_noise_appendix(alpha, beta, integration_var, reset_var):
    """Variance of the DC level by equation 18 of the Appendix, as printed there."""
    _loop_slopes(alpha, beta)
    loop = alpha ** 2 * beta ** 2
    return 0.25 * (integration_var * (loop + alpha ** 2) + reset_var * (loop + beta ** 2)) / (1 - loop)


def dc_noise_loop(alpha, beta, integration_var, reset_var):
    """Stationary variance of the DC level of one row, the v1-v2 correlation kept.

    var(v1) = (s1 + beta^2 s2) / (1 - alpha^2 beta^2), and v2 = alpha v1 + n2, so
    var((v1 + v2)/2) = ((1 + alpha)^2 var(v1) + s2) / 4.
    """
    _loop_slopes(alpha, beta)
    first = (integration_var + beta ** 2 * reset_var) / (1 - alpha ** 2 * beta ** 2)
    return 0.25 * ((1 + alpha) ** 2 * first + reset_var)


def snr_crossing(currents, dc_snr, swing_snr):
    """Photocurrent below which the DC level's SNR exceeds the swing's.

    The currents must rise. The crossing is interpolated on the log of the
    current and of the SNR ratio at the first level where the swing catches
    up. None means that the DC level wins at every level, and a swing that
    wins already at the lowest level gives the lowest current.
    """
    currents = _values("currents", currents)
    dc_snr = _values("dc_snr", dc_snr)
    swing_snr = _values("swing_snr", swing_snr)
    if not currents.size == dc_snr.size == swing_snr.size:
        raise MeasureError("currents and SNRs differ in length")
    if np.any(np.diff(currents) <= 0) or np.any(currents <= 0):
        raise MeasureError("the currents must be positive and rise")
    if np.any(dc_snr <= 0) or np.any(swing_snr <= 0):
        raise MeasureError("an SNR is not positive")
    ratio = np.log(dc_snr / swing_snr)
    if ratio[0] <= 0:
        return float(currents[0])
    for index in range(1, ratio.size):
        if ratio[index] <= 0:
            low, high = np.log(currents[index - 1]), np.log(currents[index])
            share = ratio[index - 1] / (ratio[index - 1] - ratio[index])
            return float(np.exp(low + share * (high - low)))
    return None


# OFFSET EXTRACTOR

@dataclasses.dataclass
class Spread:
    worst: float  # largest magnitude, sign kept
    mean: float
    sigma: float
    count: int


def dark_offset(path, vdd, count=1, dark=0, prefix=""):
    """DC-level output offset of the dark row of a column run's raw file, in V.

    The run must hold exactly count rows. The offset is out_dc less the
    mean of the column at the s1 and s2 openings (levels.Row.dc_error).
    """
    try:
        _, found = levels.raw_rows(path, vdd, count, prefix)
    except rawfile.RawError as error:
        raise MeasureError(str(error)) from None
    except KeyError as error:
        raise MeasureError(f"{path}: no waveform {error}") from None
    except levels.LevelError as error:
        message = str(error)
        if not message.startswith(str(path)):
            message = f"{path}: {message}"
        raise MeasureError(message) from None
    return found[dark].dc_error


def spread(offsets):
    """Worst, mean and sigma of per-column offsets.

    Of two offsets of equal magnitude the positive one is the worst, so that
    the worst does not depend on the order of the columns.
    """
    values = _values("offsets", offsets)
    worst = max(values, key=lambda value: (abs(value), value))
    return Spread(float(worst), float(values.mean()), sigma("offsets", values), int(values.size))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gritta.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    records = commands.add_parser("records", help="swing SNR and DC-level noise per level")
    records.add_argument("file")
    offsets = commands.add_parser("offsets", help="dark-row offset of each column run")
    offsets.add_argument("files", nargs="+")
    offsets.add_argument("--vdd", type=float, default=1.8)
    offsets.add_argument("--rows", type=int, default=1, help="rows in each run")
    offsets.add_argument("--prefix", default="", help="instance path of the phases, such as xcol.")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "records":
            print(f"{'level (A)':>12} {'swing (mV)':>11} {'SNR':>9} {'DC (V)':>9} {'DC noise (uV)':>14}")
            for level in read_records(arguments.file):
                print(f"{level.photocurrent:12.4g} {level.mean_swing * 1e3:11.4f} {level.swing_snr:9.3f} "
                      f"{level.mean_dc:9.5f} {level.dc_noise * 1e6:14.2f}")
        else:
            values = []
            for path in arguments.files:
                values.append(dark_offset(path, arguments.vdd, arguments.rows, prefix=arguments.prefix))
                print(f"{values[-1] * 1e3:10.4f} mV  {path}")
            if len(values) >= 2:
                result = spread(values)
                print(f"worst {result.worst * 1e3:.4f} mV, mean {result.mean * 1e3:.4f} mV, "
                      f"sigma {result.sigma * 1e3:.4f} mV over {result.count} columns")
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
