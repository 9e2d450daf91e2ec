"""Phase noise and jitter of the loop."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid

JITTER_LOW = 10e3
JITTER_HIGH = 40e6
LABEL = "estimate from device noise and simulated sensitivities"


@dataclass
class Source:
    """One noise source, as a one-sided density against offset frequency.

    A ring-referred source is a frequency noise of the free-running ring,
    S_f in Hz^2/Hz. An input-referred source is a phase noise at the PFD input,
    S_phi in rad^2/Hz.
    """
    name: str
    offsets: np.ndarray
    density: np.ndarray
    referred: str

    def __post_init__(self):
        self.offsets = np.asarray(self.offsets, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.referred not in ("ring", "input"):
            raise ValueError(f"{self.name}: referred must be 'ring' or 'input', "
                             f"not {self.referred!r}")
        if self.offsets.ndim != 1 or self.offsets.shape != self.density.shape:
            raise ValueError(f"{self.name}: offsets and density must be 1-D and of equal length")
        if self.offsets.size < 2:
            raise ValueError(f"{self.name}: need at least two points")
        if not (np.all(np.isfinite(self.offsets)) and np.all(np.isfinite(self.density))):
            raise ValueError(f"{self.name}: a point is not finite")
        if np.any(np.diff(self.offsets) <= 0) or self.offsets[0] <= 0:
            raise ValueError(f"{self.name}: offsets must be positive and increasing")
        if np.any(self.density < 0):
            raise ValueError(f"{self.name}: a density is negative")

    def at(self, offsets):
        """Density at `offsets`, interpolated in log-log and held flat beyond the ends."""
        x = np.log(np.clip(offsets, self.offsets[0], self.offsets[-1]))
        floor = 1e-300
        return np.exp(np.interp(x, np.log(self.offsets), np.log(self.density + floor)))


def type2_loop(crossover, zero, pole):
    """Open-loop gain G(f) = K (1 + s/wz) / (s^2 (1 + s/wp)), unity at the crossover."""
    def shape(frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s / (2 * np.pi * zero)) / (s * s * (1 + s / (2 * np.pi * pole)))

    gain = 1 / abs(shape(crossover))
    return lambda frequency: gain * shape(frequency)


def output_density(source, offsets, open_loop, n_div):
    """Phase noise of the closed loop's output from one source, rad^2/Hz.

    A ring-referred source is high-passed by 1/(1 + G) and an input-referred
    one low-passed by N G/(1 + G).
    """
    offsets = np.asarray(offsets, dtype=float)
    gain = np.asarray(open_loop(offsets), dtype=complex)
    if gain.shape != offsets.shape or not np.all(np.isfinite(gain)):
        raise ValueError("open_loop must give a finite gain at every offset")
    if source.referred == "ring":
        return source.at(offsets) / offsets ** 2 * np.abs(1 / (1 + gain)) ** 2
    return source.at(offsets) * np.abs(n_div * gain / (1 + gain)) ** 2


def rms_jitter(offsets, density, carrier, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS jitter in s from a one-sided phase noise density in rad^2/Hz.

    The density is integrated from `low` to `high` in log-log interpolation.
    """
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2:
        raise ValueError("offsets and density must be 1-D and of equal length")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > low or offsets[-1] < high:
        raise ValueError("offsets must increase and span the integration band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")

    grid = np.geomspace(low, high, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density + 1e-300)))
    variance = trapezoid(values, grid)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def free_running(source, offsets):
    """Phase noise of the free-running ring from a ring-referred source, rad^2/Hz."""
    if source.referred != "ring":
        raise ValueError(f"{source.name}: an input-referred source has no free-running phase noise")
    offsets = np.asarray(offsets, dtype=float)
    return source.at(offsets) / offsets ** 2


def ssb_dbc(offsets, density, at):
    """Single-sideband phase noise L = S_phi / 2 at `at`, in dBc/Hz."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < offsets[0]) or np.any(at > offsets[-1]):
        raise ValueError("offset outside the phase noise grid")
    value = np.exp(np.interp(np.log(at), np.log(offsets), np.log(density + 1e-300)))
    return 10 * np.log10(value / 2)


def figure_of_merit(l_dbc, carrier, power_w, offset=1e6):
    """Oscillator figure of merit L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    if carrier <= 0 or power_w <= 0 or offset <= 0:
        raise ValueError("carrier, power and offset must be positive")
    return l_dbc - 20 * np.log10(carrier / offset) + 10 * np.log10(power_w / 1e-3)


def offset_grid(low=1e3, high=1e8, per_decade=40):
    decades = np.log10(high / low)
    return np.geomspace(low, high, int(round(decades * per_decade)) + 1)


def jitter_by_source(sources, open_loop, n_div, carrier, offsets=None):
    """Output phase noise and jitter of each source, and of their sum.

    Returns (offsets, {name: density}, {name: jitter in s}), with the sum
    under "total".
    """
    if not sources:
        raise ValueError("no noise source")
    if offsets is None:
        offsets = offset_grid()
    densities = {}
    for source in sources:
        if source.name in densities or source.name == "total":
            raise ValueError(f"source name {source.name!r} is used twice")
        densities[source.name] = output_density(source, offsets, open_loop, n_div)
    densities["total"] = np.sum([densities[source.name] for source in sources], axis=0)
    jitter = {name: rms_jitter(offsets, density, carrier) for name, density in densities.items()}
    return offsets, densities, jitter


def jitter_table(jitter):
    """Markdown table of the jitter of each source, largest first."""
    rows = ["| Source | Jitter (ps rms) |", "|---|---|"]
    names = sorted((name for name in jitter if name != "total"), key=lambda name: -jitter[name])
    rows += [f"| {name} | {1e12 * jitter[name]:.2f} |" for name in names]
    rows.append(f"| total | {1e12 * jitter['total']:.2f} |")
    return "\n".join(rows) + "\n"


def plot_phase_noise(path, offsets, densities, carrier, title):
    """Single-sideband phase noise L(f) = S_phi / 2 of each source, in dBc/Hz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    colours = plt.get_cmap("tab20").colors
    for index, (name, density) in enumerate(densities.items()):
        if name == "total":
            style = {"color": "black", "linewidth": 2}
        else:
            style = {"color": colours[2 * index % 20 + index // 10 % 2], "linewidth": 1}
        axes.semilogx(offsets, 10 * np.log10(density / 2 + 1e-300), label=name, **style)
    axes.axvspan(JITTER_LOW, JITTER_HIGH, color="0.93", zorder=0)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"{title}\n{carrier / 1e9:.2f} GHz, {LABEL}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    low = max(-200, np.floor(np.min(10 * np.log10(densities["total"] / 2)) / 10) * 10 - 40)
    axes.set_ylim(low, None)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
