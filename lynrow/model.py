"""Behavioural model of the Lynrow column: charge in, comparator decisions and bin out.

A charge Q collected over a frame moves the pixel node down by dV_pix, found from

    Q + I_dark * t_frame / q = (1/q) * integral of (C_diode + C_share(v) + C_read) dv over [V_reset - dV_pix, V_reset]

C_share is the pixel's own share of the node with the row selected, and C_read what it adds as
the follower's source moves from its idle level to the column when the row is selected.

The follower moves the column by dV_col = F(V_reset) - F(V_reset - dV_pix). The CDS stage moves OUT
down from VREF by its gain, the capacitor ratio less its loop error,

    OUT = VREF + V_az - A * dV_col + R(Q),    A = (Cs / Cf) * (1 - e_loop)

where V_az is the auto-zero residue and R the amplify residue left at the decision. Comparator k
reads high when OUT < T_k + V_os,k. Over a sleep the held bias droops and the amplifier comes back
at r times its current. Its settling rate follows the current, so the part of the residue that a
step leaves, a fraction e of the step, grows to e ** r of it. Noise is Gaussian: the read noise in
electrons at the input, and each comparator's own in volts at its input.
"""

import json
import math
import pathlib

import numpy as np
from scipy import integrate, interpolate, optimize

from lynrow.design import ELECTRON, THRESHOLDS_E

COMPARATORS = 7
SECTIONS = {
    "pixel": ("diode_f", "reset_v", "levels_v", "share_f", "read_share_f", "column_v", "dark_a"),
    "cds": ("unit_ratio", "gain", "az_residue_v", "charges_e", "residue_v"),
    "ladder": ("vref_v", "taps_v"),
    "comparators": ("offsets_v", "noise_v"),
    "hold": ("current_ratio", "sleep_s"),
    "noise": ("read_e",),
}


class ModelError(ValueError):
    """A parameter file that is missing, garbled or out of its physical range."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _numbers(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where}: expected a list of numbers")
    result = [_number(item, where) for item in value]
    if length is not None and len(result) != length:
        raise ModelError(f"{where}: expected {length} values, found {len(result)}")
    return result


class Parameters:
    """Block figures at one corner, checked on entry."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("parameters: expected a table of sections")
        self.corner = str(data.get("corner", "unnamed"))
        for section, keys in SECTIONS.items():
            if section not in data or not isinstance(data[section], dict):
                raise ModelError(f"parameters: section {section} is missing")
            for key in keys:
                if key not in data[section]:
                    raise ModelError(f"parameters: {section}.{key} is missing")
        pixel, cds, ladder = data["pixel"], data["cds"], data["ladder"]
        comparators, hold, noise = data["comparators"], data["hold"], data["noise"]

        self.diode_f = _number(pixel["diode_f"], "pixel.diode_f")
        self.reset_v = _number(pixel["reset_v"], "pixel.reset_v")
        self.levels_v = np.array(_numbers(pixel["levels_v"], "pixel.levels_v"))
        self.share_f = np.array(_numbers(pixel["share_f"], "pixel.share_f", len(self.levels_v)))
        self.read_share_f = _number(pixel["read_share_f"], "pixel.read_share_f")
        self.column_v = np.array(_numbers(pixel["column_v"], "pixel.column_v", len(self.levels_v)))
        self.dark_a = _number(pixel["dark_a"], "pixel.dark_a")
        self.unit_ratio = _number(cds["unit_ratio"], "cds.unit_ratio")
        self.gain = _number(cds["gain"], "cds.gain")
        self.az_residue_v = _number(cds["az_residue_v"], "cds.az_residue_v")
        self.residue_charges_e = np.array(_numbers(cds["charges_e"], "cds.charges_e"))
        self.residue_v = np.array(_numbers(cds["residue_v"], "cds.residue_v", len(self.residue_charges_e)))
        self.vref_v = _number(ladder["vref_v"], "ladder.vref_v")
        self.taps_v = np.array(_numbers(ladder["taps_v"], "ladder.taps_v", COMPARATORS))
        self.offsets_v = np.array(_numbers(comparators["offsets_v"], "comparators.offsets_v", COMPARATORS))
        self.comparator_noise_v = _number(comparators["noise_v"], "comparators.noise_v")
        self.current_ratio = _number(hold["current_ratio"], "hold.current_ratio")
        self.sleep_s = _number(hold["sleep_s"], "hold.sleep_s")
        self.read_noise_e = _number(noise["read_e"], "noise.read_e")
        self._check()

    def _check(self):
        if self.diode_f <= 0 or np.any(self.share_f < 0):
            raise ModelError("parameters: node capacitances must be positive")
        if np.any(np.diff(self.levels_v) >= 0) or self.levels_v[0] < self.reset_v - 1e-9:
            raise ModelError("parameters: pixel levels must fall from the reset level")
        if np.any(np.diff(self.column_v) >= 0):
            raise ModelError("parameters: the follower output must fall with its gate")
        if not 0 < self.gain <= self.unit_ratio * 1.05:
            raise ModelError(f"parameters: CDS gain {self.gain} does not fit the ratio {self.unit_ratio}")
        if np.any(np.diff(self.residue_charges_e) <= 0):
            raise ModelError("parameters: residue charges must rise")
        if np.any(np.diff(self.taps_v) >= 0) or np.any(self.taps_v >= self.vref_v):
            raise ModelError("parameters: taps must fall from VREF in threshold order")
        if not 0 < self.current_ratio < 2:
            raise ModelError(f"parameters: amplifier current ratio {self.current_ratio} after a sleep")
        if self.dark_a < 0 or self.read_noise_e < 0 or self.comparator_noise_v < 0:
            raise ModelError("parameters: leakage and noise must not be negative")

    @property
    def loop_error(self):
        return 1.0 - self.gain / self.unit_ratio

    def to_dict(self):
        return {
            "corner": self.corner,
            "pixel": {"diode_f": self.diode_f, "reset_v": self.reset_v, "levels_v": self.levels_v.tolist(),
                      "share_f": self.share_f.tolist(), "read_share_f": self.read_share_f,
                      "column_v": self.column_v.tolist(),
                      "dark_a": self.dark_a},
            "cds": {"unit_ratio": self.unit_ratio, "gain": self.gain, "az_residue_v": self.az_residue_v,
                    "charges_e": self.residue_charges_e.tolist(), "residue_v": self.residue_v.tolist()},
            "ladder": {"vref_v": self.vref_v, "taps_v": self.taps_v.tolist()},
            "comparators": {"offsets_v": self.offsets_v.tolist(), "noise_v": self.comparator_noise_v},
            "hold": {"current_ratio": self.current_ratio, "sleep_s": self.sleep_s},
            "noise": {"read_e": self.read_noise_e},
        }


def load(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ModelError(f"{path}: parameter file is missing") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: parameter file is garbled ({error})") from error
    return Parameters(data)


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")


class Column:
    """One column at one corner."""

    def __init__(self, parameters):
        self.p = parameters
        p = parameters
        order = np.argsort(p.levels_v)
        self._share = interpolate.interp1d(p.levels_v[order], p.share_f[order], fill_value="extrapolate")
        self._follower = interpolate.interp1d(p.levels_v[order], p.column_v[order], kind="cubic",
                                              fill_value="extrapolate")
        self._span = p.reset_v - p.levels_v[-1]
        if self._span <= 0:
            raise ModelError("parameters: the pixel levels do not reach below the reset level")

    # pixel
    def node_charge_e(self, step_v):
        """Charge that moves the pixel node down by step_v from its reset level."""
        if step_v <= 0:
            return 0.0
        low = self.p.reset_v - step_v
        share, _ = integrate.quad(lambda v: float(self._share(v)), low, self.p.reset_v)
        return ((self.p.diode_f + self.p.read_share_f) * step_v + share) / ELECTRON

    def dark_e(self, frame_s):
        return self.p.dark_a * frame_s / ELECTRON

    def pixel_step_v(self, charge_e, frame_s=0.0):
        total = charge_e + self.dark_e(frame_s)
        if total <= 0:
            return 0.0
        high = self._span
        if self.node_charge_e(high) < total:
            raise ModelError(f"a charge of {total:.0f} e- swings the pixel past its tabulated range")
        return optimize.brentq(lambda step: self.node_charge_e(step) - total, 0.0, high, xtol=1e-9)

    def column_step_v(self, pixel_step_v):
        return float(self._follower(self.p.reset_v) - self._follower(self.p.reset_v - pixel_step_v))

    # cds stage
    def residue_v(self, charge_e, after_sleep=False):
        p = self.p
        residue = float(np.interp(charge_e, p.residue_charges_e, p.residue_v))
        if not after_sleep or p.current_ratio == 1.0:
            return residue
        step = p.gain * self.column_step_v(self.pixel_step_v(charge_e))
        still = float(np.interp(0.0, p.residue_charges_e, p.residue_v))
        moving = residue - still
        if step <= 0 or moving == 0.0:
            return residue
        fraction = min(abs(moving) / step, 1.0)
        return still + math.copysign(fraction ** p.current_ratio * step, moving)

    def out_v(self, charge_e, frame_s=0.0, after_sleep=False):
        p = self.p
        column = self.column_step_v(self.pixel_step_v(charge_e, frame_s))
        return p.vref_v + p.az_residue_v - p.gain * column + self.residue_v(charge_e, after_sleep)

    def decisions(self, charge_e, frame_s=0.0, after_sleep=False, comparator_noise=None):
        """Comparator outputs, q1 first; comparator_noise adds volts at each input."""
        out = self.out_v(charge_e, frame_s, after_sleep)
        trip = self.p.taps_v + self.p.offsets_v
        if comparator_noise is not None:
            trip = trip + comparator_noise
        return [bool(out < level) for level in trip]

    def charge_at_e(self, level_v, frame_s=0.0, after_sleep=False, name="a comparator"):
        """Charge at which OUT falls to level_v; 0 where it already lies below."""
        top = self.node_charge_e(self._span) - self.dark_e(frame_s)

        def margin(charge):
            return self.out_v(charge, frame_s, after_sleep) - level_v

        if margin(0.0) <= 0:
            return 0.0
        if margin(top) > 0:
            raise ModelError(f"{name} does not turn within the pixel's range")
        return optimize.brentq(margin, 0.0, top, xtol=0.01)

    def transitions_e(self, frame_s=0.0, after_sleep=False):
        """Charge at which each comparator turns high."""
        return [self.charge_at_e(self.p.taps_v[k] + self.p.offsets_v[k], frame_s, after_sleep, f"comparator {k + 1}")
                for k in range(COMPARATORS)]

    def out_slope_v_per_e(self, charge_e, frame_s=0.0):
        delta = max(1.0, 0.01 * charge_e)
        return (self.out_v(charge_e + delta, frame_s) - self.out_v(max(charge_e - delta, 0.0), frame_s)) / (
            charge_e + delta - max(charge_e - delta, 0.0))


def encode(decisions):
    """Bin of seven decisions with a lone bubble removed by the majority of each level and its
    two neighbours, the ends of the ladder taken as 1 below and 0 above."""
    if len(decisions) != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} decisions")
    ladder = [True] + [bool(value) for value in decisions] + [False]
    level = 0
    for k in range(1, COMPARATORS + 1):
        if ladder[k - 1] + ladder[k] + ladder[k + 1] >= 2:
            level = k
    return level


def bins(column, charges_e, seed, frame_s=0.0, after_sleep=False):
    """Bin of each hit with read noise and comparator noise, from a fixed seed. Transitions are
    found once and each hit is compared with them, since OUT falls monotonically with charge."""
    generator = np.random.default_rng(seed)
    charges = np.asarray(charges_e, dtype=float)
    transitions = np.array(column.transitions_e(frame_s, after_sleep))
    slopes = np.array([abs(column.out_slope_v_per_e(value, frame_s)) for value in transitions])
    noisy = charges + generator.normal(0.0, column.p.read_noise_e, charges.size)
    comparator = generator.normal(0.0, column.p.comparator_noise_v, (charges.size, COMPARATORS)) / slopes
    high = noisy[:, None] > transitions[None, :] + comparator
    return np.array([encode(row) for row in high])


# peak of scipy's standard landau, whose scale differs from Landau's own by a constant
LANDAU_PEAK = -0.4293145


def landau_charges(most_probable_e, width_e, count, seed):
    """Charges of a Landau-shaped spectrum; width_e is scipy's landau scale."""
    from scipy.stats import landau

    location = most_probable_e - LANDAU_PEAK * width_e
    values = landau.rvs(loc=location, scale=width_e, size=count, random_state=np.random.default_rng(seed))
    return np.clip(values, 0.0, None)


def target_errors_pct(transitions):
    return [100.0 * (value / target - 1.0) for value, target in zip(transitions, THRESHOLDS_E)]
