"""Codes for the lane: the tail-capacitor level table, the code words and their DAC scales."""

import dataclasses

# TUNING LEVEL TABLE
# A replica integrator gives V/VFS = 0.5 * RC_nominal / RC. The bank in units of C for each code:
# 0000..0111 is 2C/3 plus C/6, C/12 and C/24, 1000..1111 is C plus C/2, C/4 and C/8.
BANK = [2 / 3 + n / 24 for n in range(8)] + [1 + n / 8 for n in range(8)]
FLAG_HIGH = 0.95
FLAG_LOW = 0.315

RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}   # ohm/sq at the kit's corners, for scaling the resistor in benches


def thresholds():
    """Level at which the search moves from code n to n + 1: where the two codes give equal and opposite tau errors."""
    return [(BANK[n] + BANK[n + 1]) / 4 for n in range(15)]


def level(rc_ratio):
    """Held level as a fraction of full scale for an RC that is rc_ratio times nominal."""
    if not rc_ratio > 0:
        raise ValueError(f"RC ratio must be positive, not {rc_ratio}")
    return 0.5 / rc_ratio


def search(held):
    """The 4-bit successive-approximation result and the out-of-range flag for a held level.

    Each step compares the level with the threshold below the code under trial, so the result is the
    highest code whose lower threshold the level exceeds. A flagged level takes the end code.
    """
    edges = thresholds()
    if held > FLAG_HIGH:
        return 15, True
    if held < FLAG_LOW:
        return 0, True
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if held > edges[trial - 1]:
            code = trial
    return code, False


def tau_error(rc_ratio, code):
    """Relative error of the tuned time constant."""
    return rc_ratio * BANK[code] - 1.0


def bits(code, width):
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> index) & 1 for index in range(width)]


# DFE CODES
DAC_FULL_SCALE_V = 0.024  # threshold of one unit trim_dac at code 63
TRIM_SCALE = 4            # the offset trims are four unit DACs wide
H1_SCALE = 4              # and so are the h1 DACs


def offset_binary(volts, full_scale):
    """The 6-bit offset-binary code whose threshold (2k - 63)/63 * full_scale is nearest to `volts`."""
    code = int(round((volts / full_scale * 63 + 63) / 2))
    return min(max(code, 0), 63)


SAMPLERS = ("ep", "em", "op", "om", "er")


@dataclasses.dataclass
class Codes:
    trim: dict
    h1: int
    dlev: int
    tail: int
    rc: int
    sel_force: int = 0
    cal_zero: int = 0
    bias_en: int = 1

    def sources(self, vdd_cmos):
        """DC sources at CMOS levels, standing for the logic's static code outputs."""
        lines = []

        def drive(net, bit):
            lines.append(f"V{net} {net} 0 {vdd_cmos if bit else 0}")

        for sampler, code in self.trim.items():
            for index, bit in enumerate(bits(code, 6)):
                drive(f"tr{sampler}{index}", bit)
        for name, code in (("h1", self.h1), ("dlev", self.dlev), ("tail", self.tail)):
            for index, bit in enumerate(bits(code, 6)):
                drive(f"{name}{index}", bit)
        for index, bit in enumerate(bits(self.rc, 4)):
            drive(f"rc{index}", bit)
        for index, bit in enumerate(bits(self.sel_force, 2)):
            drive(f"sf{index}", bit)
        drive("cal_zero", self.cal_zero)
        drive("bias_en", self.bias_en)
        return lines
