import math
import re
from dataclasses import dataclass

ELECTRON = 1.602176634e-19
FIRST_CODE = 0
MIDDLE_CODE = 16
LAST_CODE = 31
MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.M)


@dataclass
class Pixel:
    """What a trim search measures on one pixel, in volts and volts per femtocoulomb."""
    gain: float
    switch_first: float
    switch_middle: float
    switch_last: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
        if self.gain <= 0:
            raise ValueError(f"gain must be positive, not {self.gain}")
        if self.step == 0:
            raise ValueError("the trim DAC has no step")

    @property
    def step(self):
        return (self.switch_last - self.switch_first) / (LAST_CODE - FIRST_CODE)

    def switch_level(self, code):
        return self.switch_middle + (code - MIDDLE_CODE) * self.step


def threshold_electrons(threshold, switch_level, gain):
    """Charge that just fires the comparator, for a global threshold and a pixel's switching level."""
    return (threshold - switch_level) / gain * 1e-15 / ELECTRON


def ideal_code(pixel, threshold, target_fc):
    """Unrounded code that puts the pixel's threshold at the target charge."""
    wanted = threshold - target_fc * pixel.gain
    return MIDDLE_CODE + (wanted - pixel.switch_middle) / pixel.step


def chosen_code(ideal):
    return min(LAST_CODE, max(FIRST_CODE, math.floor(ideal + 0.5)))


def range_margin(ideal):
    """Codes to spare between the ideal code and the nearer end of the DAC."""
    return min(ideal - (FIRST_CODE - 0.5), (LAST_CODE + 0.5) - ideal)


def code_reach(ideal, sigmas=4, judged_sigmas=3):
    """Ideal code with its distance from the DAC centre stretched, so that a judge of the mean
    plus and minus judged_sigmas standard deviations holds sigmas of them inside the DAC."""
    centre = (FIRST_CODE + LAST_CODE) / 2
    return centre + (ideal - centre) * sigmas / judged_sigmas


def mismatch_free(header):
    """The simulation header with device mismatch switched off.

    The header must hold exactly one line that switches mismatch on, because a header
    that says it another way would keep its mismatch in the nominal run."""
    text, count = MISMATCH_ON.subn(".param MC_MM_SWITCH=0", header)
    if count != 1:
        raise ValueError(f"expected one '.param MC_MM_SWITCH=1' line in the header, found {count}")
    return text
