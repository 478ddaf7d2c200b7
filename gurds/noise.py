"""Input-referred noise of the ota"""

from pathlib import Path

import numpy as np

from gurds import characterize, spice

WHITE_BAND_HZ = (1e6, 10e6)
FLICKER_HZ = 10e3
MINIMUM_POINTS = 5


class NoiseError(RuntimeError):
    pass


def read_density(path, name="density"):
    """Frequency in Hz and density in V/sqrt(Hz) of a file that wrdata wrote from a .noise plot."""
    figure = "input-referred noise density"
    rows = spice.read_wrdata(path, ("frequency", name), NoiseError, "no .noise result", f", so no {figure}",
                             "a frequency and a density")
    if len(rows) < MINIMUM_POINTS:
        raise NoiseError(f"{path}: {len(rows)} rows, fewer than {MINIMUM_POINTS}, so no {figure}")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: the frequency is not positive and rising at every row, so no {figure}")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: a density is not positive, so no {figure}")
    return frequency, density


def hertz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value:.4g} Hz"


def covered(frequency, low, high, source, figure):
    if frequency[0] > low or frequency[-1] < high:
        raise NoiseError(f"{source}: {figure}: the record runs from {hertz(frequency[0])} to "
                         f"{hertz(frequency[-1])}, not over {hertz(low)} to {hertz(high)}")


def density_at(frequency, density, at, source="the record", figure="noise density"):
    """Density at one frequency, interpolated on log frequency and log density."""
    covered(frequency, at, at, source, figure)
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high, source="the record", figure="noise density"):
    """Rms density over a band, the square root of the power density averaged on a linear frequency axis."""
    covered(frequency, low, high, source, figure)
    inside = (frequency > low) & (frequency < high)
    edges = [density_at(frequency, density, at, source, figure) for at in (low, high)]
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate(([edges[0]], density[inside], [edges[1]])) ** 2
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


def figures(path):
    """White density over WHITE_BAND_HZ and flicker density at FLICKER_HZ, in nV/sqrt(Hz)."""
    frequency, density = read_density(path)
    covered(frequency, FLICKER_HZ, WHITE_BAND_HZ[1], path, "white and flicker noise")
    white = band_rms(frequency, density, *WHITE_BAND_HZ, path, "white noise")
    flicker = density_at(frequency, density, FLICKER_HZ, path, "flicker noise")
    return {"white_nv": 1e9 * white, "flicker_nv": 1e9 * flicker}


def run(corner, netlist, data, folder):
    """Render, run and read ota_noise at one corner."""
    text = characterize.deck("ota_noise.sp.j2", corner, netlist, **spice.bench_values(data))
    characterize.simulate(text, folder)
    return figures(Path(folder) / "noise.txt")
