# ------------------------------------------------------------------------------
# sequence.py   Input sequences that set a known cell state
# ------------------------------------------------------------------------------

from fortick.spice import Stimulus, StimulusError


class Schedule:
    """PWL sources for a group of input pins, driven from one timeline."""

    def __init__(self, vdd, initial, nets=None, suffix=""):
        nets = nets or {}
        self.sources = {
            pin: Stimulus(f"{pin.lower()}{suffix}", nets.get(pin, pin.lower() + suffix), vdd, level)
            for pin, level in initial.items()
        }

    def net(self, pin):
        return self.sources[pin].node

    def at(self, mid, ramp_time, **levels):
        for pin, level in levels.items():
            if pin not in self.sources:
                raise StimulusError(f"no source for pin {pin}")
            self.sources[pin].ramp(mid, level, ramp_time)

    def lines(self):
        return [source.line() for source in self.sources.values()]


def flop_load(schedule, start, step, ramp_time, stored, clock="CLK", data="D"):
    """Clock the value stored into a flop; returns the time of the next free step."""
    schedule.at(start, ramp_time, **{data: stored})
    schedule.at(start + step, ramp_time, **{clock: 1})
    return start + 2 * step
