"""Frame timing of sample_hold's benches, in ns at 50 % of each edge."""

import dataclasses

from . import DesignError

HOLD_NS = 11.1
TRACK_NS = 1.2
GAP_NS = 0.1
LEAD_NS = 0.1                    # ph1e falls this long before ph1
EDGE_NS = 0.0625                 # linear, 50 ps from 10 to 90 %
RST_NS = 6.2


@dataclasses.dataclass
class Frame:
    name: str
    vind: float                  # differential input, V
    vin_cm: float
    track_ns: float
    hold_ns: float
    start: float = 0.0           # ph1 rises
    hold_start: float = 0.0      # ph2 rises

    @property
    def track_end(self):
        return self.start + self.track_ns

    @property
    def hold_end(self):
        return self.hold_start + self.hold_ns

    @property
    def final_ns(self):
        """The hold's end, read just before ph2 starts to fall, as read_ns is read with ph2 high."""
        return self.hold_end - EDGE_NS / 2

    @property
    def read_ns(self):
        """HOLD_NS into the hold: the value that the hold's own end, when stretched, is the final of."""
        return self.hold_start + HOLD_NS


@dataclasses.dataclass
class Schedule:
    frames: list
    rst: tuple
    gap_ns: float = GAP_NS

    @property
    def end_ns(self):
        return self.frames[-1].hold_end + GAP_NS

    def spans(self, clock):
        if clock == "ph1":
            return [(f.start, f.track_end) for f in self.frames]
        if clock == "ph1e":
            return [(f.start, f.track_end - LEAD_NS) for f in self.frames]
        if clock == "ph2":
            return [(f.hold_start, f.hold_end) for f in self.frames]
        if clock == "rst":
            return [self.rst]
        raise DesignError(f"no clock {clock}")

    def inputs(self):
        """(time, vind, vin_cm) of each frame's input, set in the gap before its track."""
        return [(f.start - GAP_NS / 2, f.vind, f.vin_cm) for f in self.frames]

    def frame(self, name):
        return next(f for f in self.frames if f.name == name)


def schedule(frames, setup_ns=2 * RST_NS, rst_ns=RST_NS):
    """frames: (name, vind, vin_cm, track_ns, hold_ns), the first a set-up frame from the operating point whose
    track lasts setup_ns with rst high for its first rst_ns. Frames follow each other with GAP_NS between phases."""
    if not frames:
        raise DesignError("a schedule needs at least its set-up frame")
    if rst_ns > setup_ns - LEAD_NS:
        raise DesignError(f"rst ({rst_ns:g} ns) must fall within the set-up track ({setup_ns:g} ns)")
    placed, t = [], 0.0
    for index, (name, vind, vin_cm, track_ns, hold_ns) in enumerate(frames):
        track = setup_ns if index == 0 else track_ns
        if min(track, hold_ns) <= LEAD_NS:
            raise DesignError(f"frame {name}: track and hold must be longer than {LEAD_NS:g} ns")
        frame = Frame(name, vind, vin_cm, track, hold_ns, start=t, hold_start=t + track + GAP_NS)
        placed.append(frame)
        t = frame.hold_end + GAP_NS
    if len({f.name for f in placed}) != len(placed):
        raise DesignError("frame names must differ")
    return Schedule(placed, (0.0, rst_ns))
