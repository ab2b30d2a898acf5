"""Figures of a whole-converter run read from its waveform file."""

import dataclasses

import numpy as np

from . import codeavg
from .wave import MeasureError, column, read_wrdata

# CF over Cs as drawn, 400 fF over 100 fF
CF_OVER_CS = 4.0
LEAST_HOLD = 5e-9
# an amplifier output this close to a rail has no gain left, whatever SUM reads
RAIL_MARGIN = 0.1
# largest virtual-ground error at a hold: the amplifier's offset and finite gain stay well inside it, and
# 10 mV on the five plates then on SUM moves a 256-decision code by at most 0.02 %FS
SUM_BOUND = 10e-3


@dataclasses.dataclass(frozen=True)
class Version:
    paths: int
    clock: str
    frame_clock: str
    least_hold: float


# the 16-path clock rises every 5 ns, so a hold there needs a longer gap between rises than at 800 MHz
VERSIONS = {8: Version(8, "v(clk800)", "v(ck100)", LEAST_HOLD), 16: Version(16, "v(clk200)", "v(ckf)", 10e-9)}


@dataclasses.dataclass
class Conversion:
    vin: float
    vref: float
    windows: list
    code: float
    decisions: int
    frame_codes: list
    power_mw: float
    timing: dict
    int_range: tuple
    departures: np.ndarray
    paths: int = codeavg.PATHS

    @property
    def ideal(self):
        return self.paths * self.vin / self.vref

    @property
    def error_pct(self):
        return 100 * (self.code - self.ideal) / self.paths

    def offset_mv(self, nominal):
        """Input-referred offset against a nominal input, in mV."""
        return 1e3 * (self.code * self.vref / self.paths - nominal)

    def departure_mv(self):
        """Mean and worst (largest in size, with its sign) virtual-ground error as the paths leave SUM, in mV."""
        if len(self.departures) == 0:
            raise MeasureError("no path left SUM inside the windows")
        worst = self.departures[np.argmax(np.abs(self.departures))]
        return 1e3 * float(np.mean(self.departures)), 1e3 * float(worst)

    def window_mv(self):
        """Spread of the windows' corrected codes, input-referred, in mV."""
        codes = [code for code, _ in self.windows]
        return 1e3 * (max(codes) - min(codes)) * self.vref / self.paths


def frame_codes(chosen, paths=codeavg.PATHS):
    """Path-sum codes as the logic forms them: the first half of the bits (D0 to D3 of eight) captured at one
    frame-clock rise and the second half at the fall after it."""
    early_paths, late_paths = set(range(paths // 2)), set(range(paths // 2, paths))
    captured = {}
    for decision in chosen:
        captured.setdefault(decision.capture, []).append(decision)
    times = sorted(captured)
    codes = []
    for first, second in zip(times[:-1], times[1:]):
        early, late = captured[first], captured[second]
        if {decision.path for decision in early} == early_paths and {decision.path for decision in late} == late_paths:
            codes.append(sum(decision.value for decision in early + late))
    return codes


def departures(time, phases, error, level, start, stop):
    """The virtual-ground error at each rise of a phase between two times: there the path's SUM switch opens."""
    found = [codeavg.value_at(time, error, when)
             for phase in phases for when in codeavg.crossings(time, phase, level, rising=True) if start < when < stop]
    return np.array(found)


def supply_power(time, table, start, stop):
    """Mean power from the supplies, the reference and the bias source between two times, in mW."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples in the power window")
    vdd, vref = column(table, "v(vdda_s)"), column(table, "v(vref_s)")
    drawn = -vdd * (column(table, "i(vvdda)") + column(table, "i(vvddd)")) - vref * column(table, "i(vvref)")
    drawn = drawn + 20e-6 * column(table, "v(ibias)")
    span = time[inside]
    return 1e3 * np.trapezoid(drawn[inside], span) / (span[-1] - span[0])


def analyse(path, paths=codeavg.PATHS):
    if paths not in VERSIONS:
        raise MeasureError(f"no converter with {paths} paths (there are {', '.join(map(str, VERSIONS))})")
    version = VERSIONS[paths]
    table = read_wrdata(path)
    time = column(table, "time")
    vdd = float(np.median(column(table, "v(vdda_s)")))
    vref = float(np.median(column(table, "v(vref_s)")))
    vin = float(np.median(column(table, "v(vin_s)")))
    level = vdd / 2
    integrator = column(table, "v(xdut.int)")
    # the charge on CF is CF times INT less SUM, so a drift of the virtual ground between holds drops out
    across = integrator - column(table, "v(xdut.sum)")
    ground_error = column(table, "v(xdut.sum)") - column(table, "v(xdut.vcm)")
    phases = [column(table, f"v(xdut.p{path})") for path in range(paths)]
    bits = [column(table, f"v(d{path})") for path in range(paths)]
    frame_clock = column(table, version.frame_clock)

    reads, edges = codeavg.hold_reads(time, column(table, version.clock), level, version.least_hold)
    if len(reads) < 2:
        raise MeasureError("the run has no window between two clock holds")
    held = [codeavg.value_at(time, integrator, read) for read in reads]
    # the charge balance needs the virtual ground held at each hold, which SUM_BOUND checks directly; INT
    # itself may sit beyond the amplifier's nominal range there, since its gain falls off gradually
    if not all(RAIL_MARGIN < volts < vdd - RAIL_MARGIN for volts in held):
        raise MeasureError(f"the integrator is at a rail at a hold ({', '.join(f'{v:.3f}' for v in held)} V), "
                           "so the charge balance does not hold")
    unsettled = [codeavg.value_at(time, ground_error, read) for read in reads]
    if not all(abs(volts) <= SUM_BOUND for volts in unsettled):
        raise MeasureError(f"SUM is off VCM by more than {SUM_BOUND * 1e3:g} mV at a hold "
                           f"({', '.join(f'{1e3 * v:.2f}' for v in unsettled)} mV), so the charge balance does not hold")
    chosen = codeavg.decisions(time, phases, bits, frame_clock, level, reads, paths)
    windows = codeavg.corrected_codes(time, across, chosen, reads, vref, CF_OVER_CS, paths)
    inside = [decision for decision in chosen if reads[0] < decision.strobe < reads[-1]]
    code = codeavg.window_code(inside, codeavg.value_at(time, across, reads[0]),
                               codeavg.value_at(time, across, reads[-1]), vref, CF_OVER_CS, paths)
    if len(inside) != len(edges[(edges > reads[0]) & (edges < reads[-1])]):
        raise MeasureError(f"{len(inside)} decisions for {len(edges)} clock edges: a strobe was missed or doubled")

    first_window = edges[(edges > reads[0]) & (edges < reads[1])]
    power = supply_power(time, table, first_window[0], first_window[-1])
    running = (time > reads[0]) & (time < reads[-1])
    return Conversion(vin, vref, windows, code, len(inside), frame_codes(chosen, paths), power,
                      codeavg.setup_hold(time, bits, frame_clock, level, chosen, paths),
                      (float(integrator[running].min()), float(integrator[running].max())),
                      departures(time, phases, ground_error, level, reads[0], reads[-1]), paths)


def report(result):
    """The figures every conversion prints."""
    lines = [f"code = {result.code:.6f}", f"ideal_code = {result.ideal:.6f}", f"decisions = {result.decisions}"]
    lines += [f"code_w{number} = {code:.6f}" for number, (code, _) in enumerate(result.windows, 1)]
    lines += [f"window_spread_mv = {result.window_mv():.4f}"]
    lines += [f"int_min = {result.int_range[0]:.4f}", f"int_max = {result.int_range[1]:.4f}"]
    mean, worst = result.departure_mv()
    lines += [f"departure_mean_mv = {mean:.3f}", f"departure_worst_mv = {worst:.3f}"]
    for path, (setup, hold) in result.timing.items():
        lines += [f"setup_ns_d{path} = {setup * 1e9:.3f}", f"hold_ns_d{path} = {hold * 1e9:.3f}"]
    return lines
