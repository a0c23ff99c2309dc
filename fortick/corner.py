# ------------------------------------------------------------------------------
# corner.py   Corner names in the kit's spelling
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

EXPECTED_FORM = (
    "PROCESS_TEMPC_VvVV, for example tt_025C_1v80 or ff_n40C_1v56: "
    "process one of " + ", ".join(PROCESSES) + ", temperature of zero or more "
    "in three digits (025C, 105C), below zero as n and its digits (n40C), "
    "voltage as a digit, v and two digits (1v62)"
)

PATTERN = re.compile(
    r"(?P<process>[a-z]{2})_"
    r"(?:(?P<positive>\d{3})|n(?P<negative>[1-9]\d*))C_"
    r"(?P<volts>\d)v(?P<hundredths>\d{2})"
)


class CornerNameError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temp: int
    vdd: float

    @property
    def name(self):
        return format_name(self.process, self.temp, self.vdd)

    def __str__(self):
        return self.name


def parse(name):
    match = PATTERN.fullmatch(name)
    if not match or match["process"] not in PROCESSES:
        raise CornerNameError(f"corner name {name!r} is not of the form {EXPECTED_FORM}")

    if match["positive"] is not None:
        temp = int(match["positive"])
    else:
        temp = -int(match["negative"])

    vdd = int(match["volts"]) + int(match["hundredths"]) / 100.0
    return Corner(match["process"], temp, round(vdd, 2))


def format_name(process, temp, vdd):
    if process not in PROCESSES:
        raise CornerNameError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if temp != int(temp):
        raise CornerNameError(f"temperature {temp} C is not a whole number of degrees")

    temp = int(temp)
    if temp >= 0:
        if temp > 999:
            raise CornerNameError(f"temperature {temp} C has more than three digits")
        temp_text = f"{temp:03d}"
    else:
        temp_text = f"n{-temp}"

    hundredths = round(vdd * 100)
    if abs(hundredths - vdd * 100) > 1e-6 or not 0 <= hundredths < 1000:
        raise CornerNameError(f"supply {vdd} V can't be written as a digit and two decimals")
    return f"{process}_{temp_text}C_{hundredths // 100}v{hundredths % 100:02d}"
