"""Transient settings of the read decks"""

import dataclasses


class NumericsError(Exception):
    pass


# Every arc and stage value of a setting must lie this close to the finest run, the larger of the two
STEP_SHARE = 0.01
STEP_FLOOR_NS = 0.002

# ngspice's own defaults
RELTOL = 1e-3
TRTOL = 7.0
XMU = 0.5
METHODS = ("gear", "trap")


@dataclasses.dataclass(frozen=True)
class Setting:
    """Step limit, integration method and tolerances of one read transient."""

    max_step_ns: float
    method: str = "gear"
    reltol: float = RELTOL
    trtol: float = TRTOL
    xmu: float = XMU

    def __post_init__(self):
        if not self.max_step_ns > 0:
            raise NumericsError(f"step limit {self.max_step_ns} ns is not positive")
        if self.method not in METHODS:
            raise NumericsError(f"integration method {self.method} is not one of {', '.join(METHODS)}")
        if not (self.reltol > 0 and self.trtol > 0):
            raise NumericsError(f"tolerances reltol {self.reltol} and trtol {self.trtol} must be positive")
        if not 0 < self.xmu <= 0.5:
            raise NumericsError(f"xmu {self.xmu} lies outside 0 to 0.5")

    @property
    def name(self):
        text = f"{self.method} {self.max_step_ns:g} ns"
        if self.reltol != RELTOL:
            text += f" reltol {self.reltol:g}"
        if self.trtol != TRTOL:
            text += f" trtol {self.trtol:g}"
        if self.xmu != XMU:
            text += f" xmu {self.xmu:g}"
        return text

    @property
    def label(self):
        """Run-folder name."""
        return self.name.replace(" ns", "ns").replace(" ", "_")

    def options(self):
        return f"method={self.method} reltol={self.reltol:g} trtol={self.trtol:g} xmu={self.xmu:g}"

    def tran(self, stop_ns):
        """The .tran card; the print step equals the step limit, so the limit is the one stated."""
        return f".tran {self.max_step_ns:g}n {stop_ns:.6g}n 0 {self.max_step_ns:g}n"

    def as_dict(self):
        return dataclasses.asdict(self) | {"name": self.name}


# The study's reference run, the settings that it tries against that run, and a run of the reference's own step at
# a tighter tolerance, which the reference must agree with. Trapezoidal integration is no candidate, although it
# agreed with the reference on the study deck at 0.01 ns: at that step it stopped with 'Timestep too small' on an
# address source at the end of a 2 ns clock ramp in the characterisation decks of tt and ff, and at tt also with
# xmu 0.49.
FINEST = Setting(0.005)
CANDIDATES = (
    Setting(0.05), Setting(0.02), Setting(0.01), Setting(0.0075),
    Setting(0.05, trtol=1.0),
    Setting(0.05, reltol=1e-4), Setting(0.02, reltol=1e-4), Setting(0.01, reltol=1e-4),
)
FINEST_CHECK = Setting(0.005, reltol=1e-4)

# The chain study's reference at a clock slew whose chamfer segment is as long as the finest step limit: at 0.04 ns
# (a 0.005 ns segment) the 0.005 ns runs of the every-case chain stopped with 'Timestep too small' at a chamfer's
# first point at tt, ss and ff (runs of 2026-12-25), and a 0.004 ns run of the same deck at ff passed that point.
# The 0.005 ns pair runs there as candidates.
FINER = Setting(0.004)
FINER_CHECK = Setting(0.004, reltol=1e-4)

# Chosen by the step study of each corner (doc/step_study.rst). At ss the tables' own decks stopped with 'Timestep
# too small' at gear 0.0075 ns (0.3 ns clock slew) and at gear 0.01 ns with reltol 1e-4 (2.0 ns), so the tighter
# reltol runs there at 0.0075 ns.
READ_SETTINGS = {
    "tt_025C_1v80": Setting(0.0075),
    "ss_100C_1v60": Setting(0.0075, reltol=1e-4),
    "ff_n40C_1v95": Setting(0.0075),
}


def chosen(settings, corner, what, study):
    try:
        return settings[corner]
    except KeyError:
        raise NumericsError(f"no {what} for corner {corner}; run the {study.replace('-', ' ')} there "
                            f"(drat {study}) and name its choice in drat/numerics.py") from None


def read_setting(corner):
    return chosen(READ_SETTINGS, corner, "transient setting", "step-study")


@dataclasses.dataclass(frozen=True)
class CaptureSetting(Setting):
    """A read transient's setting with the spacing of the ramps' PWL points, for the capture decks.

    ngspice steps at every PWL point, so a ramp's points set the step along it, while the step limit bounds the
    step everywhere else. Where points_ns is not given it equals the step limit.
    """

    points_ns: float = None

    def __post_init__(self):
        super().__post_init__()
        if self.points_ns is None:
            object.__setattr__(self, "points_ns", self.max_step_ns)
        if not 0 < self.points_ns <= self.max_step_ns:
            raise NumericsError(f"ramp points each {self.points_ns} ns must be positive and no further apart than "
                                f"the step limit {self.max_step_ns} ns")
        if self.xmu != XMU:
            raise NumericsError("the capture decks keep ngspice's xmu")

    @property
    def name(self):
        text = super().name
        if self.points_ns != self.max_step_ns:
            text = text.replace(f"{self.max_step_ns:g} ns", f"{self.max_step_ns:g} ns points {self.points_ns:g} ns", 1)
        return text

    def options(self):
        """The .option words after klu; ngspice's default tolerances are left unwritten."""
        words = [f"method={self.method}"]
        if self.reltol != RELTOL:
            words.append(f"reltol={self.reltol:g}")
        if self.trtol != TRTOL:
            words.append(f"trtol={self.trtol:g}")
        return " ".join(words)


# The capture decks' setting before the capture study: ramp points each 0.05 ns and a 0.5 ns step limit
CAPTURE_BEFORE_STUDY = CaptureSetting(0.5, points_ns=0.05)

# The capture study's reference run, the settings it tries against it, and the reference's step at a tenfold
# tighter reltol, which the reference must agree with
CAPTURE_FINEST = CaptureSetting(0.0025)
CAPTURE_CANDIDATES = (
    CAPTURE_BEFORE_STUDY,
    CaptureSetting(0.5, points_ns=0.05, trtol=1.0),
    CaptureSetting(0.5, points_ns=0.01),
    CaptureSetting(0.05), CaptureSetting(0.02), CaptureSetting(0.01), CaptureSetting(0.005),
    CaptureSetting(0.02, reltol=1e-4), CaptureSetting(0.01, reltol=1e-4),
    CaptureSetting(0.05, trtol=1.0), CaptureSetting(0.02, trtol=1.0),
)
CAPTURE_FINEST_CHECK = CaptureSetting(0.0025, reltol=1e-4)

# The setting of every capture deck (setup and hold search, settled clock-to-Q, constraint replay) of a corner
CAPTURE_SETTINGS = {
    "tt_025C_1v80": CAPTURE_BEFORE_STUDY,
    "ss_100C_1v60": CAPTURE_BEFORE_STUDY,
    "ff_n40C_1v95": CAPTURE_BEFORE_STUDY,
}


def capture_setting(corner):
    return chosen(CAPTURE_SETTINGS, corner, "capture setting", "capture-study")


# The capacitance deck's step limit of a corner, chosen by the capacitance study (doc/step_study.rst), and the
# steps that the study tries against the finest
CAPACITANCE_STEPS_NS = {
    "tt_025C_1v80": 0.005,
    "ss_100C_1v60": 0.01,
    "ff_n40C_1v95": 0.005,
}
CAPACITANCE_FINEST_NS = 0.0025
CAPACITANCE_CANDIDATES_NS = (0.04, 0.02, 0.01, 0.005)


def capacitance_step(corner):
    return chosen(CAPACITANCE_STEPS_NS, corner, "capacitance step", "capacitance-study")
