# ============================================================================
# curve_files.py  Noise and supply-rejection curves of a column run
# ============================================================================

import math
import re
import tomllib
from pathlib import Path

import rows_file

NOISE_FIGURES = {1: "vin_uv_g1", 2: "vin_uv_g2", 4: "vin_uv_g4", 8: "vin_uv"}
PSR_FIELDS = ("frequency_hz", "hold_db", "cds_worst_db", "cds_g8_db")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def corner_names(limits_path):
    """Corners of a limits file, in its order."""
    try:
        corners = tomllib.loads(Path(limits_path).read_text())["corner"]
        names = [corner["name"] for corner in corners]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{limits_path}: no corner names ({error})")
    if not names:
        raise ValueError(f"{limits_path}: no corners")
    return names


def noise_by_gain(log):
    """Input-referred noise in uV rms at gains 1, 2, 4 and 8, from the log of a noise run."""
    wanted = {name: gain for gain, name in NOISE_FIGURES.items()}
    noise = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        gain = wanted[name]
        if gain in noise:
            raise ValueError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{log}: {name} is not a number")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{log}: {name} = {text} is not a positive noise")
        noise[gain] = value
    missing = [NOISE_FIGURES[gain] for gain in NOISE_FIGURES if gain not in noise]
    if missing:
        raise ValueError(f"{log}: {', '.join(missing)} missing")
    return dict(sorted(noise.items()))


def psr_curve(path):
    """Rows of the curve file that psr_ac.sp writes, at rising frequencies."""
    rows = rows_file.read_rows(path, PSR_FIELDS)
    frequencies = [row["frequency_hz"] for row in rows]
    if len(rows) < 2 or frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not rise from above zero")
    return rows


# The sampled term has no frequency, so the curve is the worst of the other two.
def rejection(rows, cds_field="cds_worst_db"):
    """Frequencies and the lower of the hold and CDS rejections at each."""
    return [row["frequency_hz"] for row in rows], [min(row["hold_db"], row[cds_field]) for row in rows]
