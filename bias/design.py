import functools
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from bias import optimum as opt

# FILTER TARGETS
CUTOFF = 10e6  # Hz
CAPACITANCE = 1e-12  # F per output, MIM plus gates
CAP_FACTOR = {"ss": 1.115, "ff": 0.885}  # cap high and cap low corners
WINDOW = (1.0, 1.6)  # VC (V)
SWING = 0.2  # peak differential input of 400 mVpp (V)
LIMIT = 0.01  # n on DIS2 and DIS3, a sine HD3 of 0.25 %, 12 dB under the thd row

# MISMATCH
NFET_PAIR_SIGMA = 12.5e-3  # V um, sigma(dV_GS) of a pair times sqrt(W L)
PFET_PAIR_SIGMA = 18.5e-3  # V um


@dataclass(frozen=True)
class Device:
    process: str
    temp: float
    k0: float  # A/V^2 of the fitted device, K0 = mu C_ox W / (2 L)
    vth: float  # V
    theta: float  # 1/V
    aspect: float  # W/L of the fitted device

    def law(self):
        return opt.Law(self.theta, "exact")

    def k0_at(self, aspect):
        return self.k0 / self.aspect * aspect


def capacitance(process):
    return CAPACITANCE * CAP_FACTOR.get(process, 1.0)


def target_transconductance(process):
    return 2.0 * math.pi * CUTOFF * capacitance(process)


def transconductance(device, aspect, vc):
    """gm of one balanced quad with every gate at VC, in S."""
    x = vc - device.vth
    if x <= 0.0:
        return 0.0
    return 2.0 * device.law().first(x) * device.k0_at(aspect)


def quad_current(device, aspect, vc):
    x = vc - device.vth
    if x <= 0.0:
        return 0.0
    return 4.0 * device.law().current(x) * device.k0_at(aspect)


def cutoff(device, aspect, vc):
    return transconductance(device, aspect, vc) / (2.0 * math.pi * capacitance(device.process))


@dataclass(frozen=True)
class Setting:
    device: Device
    aspect: float
    vc: float  # VC of the 10 MHz setting (V)
    overdrive: float  # V
    quad_current: float  # A
    fc_low: float  # Hz at the bottom of the window
    fc_high: float  # Hz at the top
    point: opt.Point  # ratios at the swing

    @property
    def tune_ratio(self):
        return self.fc_high / self.fc_low if self.fc_low > 0.0 else math.inf

    def gac_pdiss(self, vdd):
        """Quad transconductance over the quad's own power, in S/W."""
        return target_transconductance(self.device.process) / (self.quad_current * vdd)


def setting(device, aspect, common_mode, limit=LIMIT, swing=SWING):
    gm = target_transconductance(device.process)
    law = device.law()
    x = opt.overdrive_for(law, gm / device.k0_at(aspect))
    problem = opt.Problem(law, swing=swing, limit=limit, common_mode=common_mode)
    return Setting(
        device=device,
        aspect=aspect,
        vc=device.vth + x,
        overdrive=x,
        quad_current=quad_current(device, aspect, device.vth + x),
        fc_low=cutoff(device, aspect, WINDOW[0]),
        fc_high=cutoff(device, aspect, WINDOW[1]),
        point=opt.evaluate(problem, x, x),
    )


# The study asks for the same corner several times, and each answer is 17 SLSQP runs.
@functools.lru_cache(maxsize=None)
def minimum_overdrive(device, common_mode, limit=LIMIT, swing=SWING):
    """The constrained optimum: the least balanced X that meets n at this corner."""
    problem = opt.Problem(device.law(), swing=swing, limit=limit, common_mode=common_mode)
    result = opt.solve(problem)
    if not result.feasible:
        raise ValueError(f"{device.process} {device.temp:g} C: {result.message}")
    return result


# ASPECT-RATIO LIMITS

def aspect_limits(devices, common_mode, limit=LIMIT, swing=SWING):
    """Range of W/L that meets tune_low, tune_high and the ratio limit at every device.

    tune_high sets the least W/L (the slowest corner must still reach 10 MHz at
    the top of the window). tune_low and the ratios set the greatest (the
    fastest corner must stay below 10 MHz at the bottom, and its overdrive at
    the setting must not fall under the constrained optimum).
    """
    least = 0.0
    greatest = math.inf
    limiting = {"least": None, "greatest": None}
    for device in devices:
        unit = setting(device, 1.0, common_mode, limit, swing)
        need_high = CUTOFF / unit.fc_high if unit.fc_high > 0.0 else math.inf
        if need_high > least:
            least, limiting["least"] = need_high, (device, "tune_high")
        if unit.fc_low > 0.0:
            allow_low = CUTOFF / unit.fc_low
            if allow_low < greatest:
                greatest, limiting["greatest"] = allow_low, (device, "tune_low")
        x_min = minimum_overdrive(device, common_mode, limit, swing).point.x1
        allow_ratio = (target_transconductance(device.process) / device.k0_at(1.0)) / (2.0 * device.law().first(x_min))
        if allow_ratio < greatest:
            greatest, limiting["greatest"] = allow_ratio, (device, "ratios")
    return least, greatest, limiting


def feedforward_error_for(device, aspect, hd3_db, cmfb_ratio, swing=SWING):
    """Feedforward error at which the model's sine HD3 reaches a given level, at this corner."""

    def gap(error):
        point = setting(device, aspect, opt.CommonMode(error, cmfb_ratio), swing=swing).point
        return opt.decibels(opt.sine_harmonics(point)[1]) - hd3_db

    if gap(1.0) < 0.0:
        raise ValueError(f"HD3 of {hd3_db} dB is not reached even without feedforward")
    if gap(1e-6) > 0.0:
        raise ValueError(f"HD3 of {hd3_db} dB is exceeded with no feedforward error")
    return brentq(gap, 1e-6, 1.0, xtol=1e-9)


def worst(settings, key, greatest=False):
    """The setting with the least (or greatest) key, the first one on a tie."""
    chosen = None
    for item in settings:
        value = key(item)
        if chosen is None or (value > key(chosen) if greatest else value < key(chosen)):
            chosen = item
    return chosen


# OFFSET

def quad_offset_sigma(width, length):
    """Input offset sigma of one quad: two pairs in parallel, in V."""
    return NFET_PAIR_SIGMA / math.sqrt(width * length) / math.sqrt(2.0)


def load_offset_sigma(load_area, overdrive_ratio):
    """Load-pair offset referred to the input, X / V_ov,p times its sigma, in V."""
    return overdrive_ratio * PFET_PAIR_SIGMA / math.sqrt(load_area)


def filter_offset_3sigma(width, length, load_area=200.0, overdrive_ratio=1.0):
    """3 sigma input offset of the filter; gm1 and gm2 add at DC, in V."""
    per_transconductor = math.hypot(quad_offset_sigma(width, length), load_offset_sigma(load_area, overdrive_ratio))
    return 3.0 * math.sqrt(2.0) * per_transconductor
