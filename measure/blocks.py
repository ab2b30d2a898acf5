"""Block simulations at the corner whose figures set the real-number model's parameters."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .switchres import figures as switch_figures
from .switchres import read_table as switch_table
from .wave import MeasureError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|cannot open")
PRINTED = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
BOLTZMANN = 1.380649e-23

# comparator input steps against VTH, in mV, largest first and alternating so that no strobe follows its own sign
OFFSET_STEPS_MV = (8, -8, 4, -4, 2, -2, 1, -1, 0.5, -0.5, 0.25, -0.25)


def corner_files():
    header, netlist = (Path(os.environ.get(f"SIGNOFF_{key}", "")) for key in ("HEADER", "NETLIST"))
    if not header.is_file() or not netlist.is_file():
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name files")
    return header, netlist


def printed(text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    return {name.lower(): float(value) for name, value in PRINTED.findall(text)}


def run_deck(folder, name, text):
    """Run one deck in the folder and return its log; any error or a missing figure fails."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    line = FAILURE.search(output)
    if done.returncode != 0 or line:
        raise MeasureError(f"ngspice failed in {name} ({line[0].strip() if line else f'exit {done.returncode}'}); "
                           f"see {folder / name}.log")
    return output


def with_corner(text, header, netlist):
    """A bench's text behind its own title line, with the corner's header and cells included."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def need(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def integrator(folder, header, netlist):
    """Loop UGF and effective load of the integrator in its speed state (four paths in transfer)."""
    text = with_corner((ROOT / "benches/integrator.sp").read_text(), header, netlist)
    found = printed(run_deck(folder, "block_integrator", text))
    ugf, cload, beta = need(found, ("ugf_speed_mhz", "cload_speed_ff", "beta_speed"), "block_integrator")
    return {"ugf_mhz": ugf, "cload_ff": cload, "beta": beta}


OTA_DECK = """kd1s_ota tail, output range and gain
.include {header}
.include {netlist}
vsupply supply 0 {{vdd}}
rsupply supply supply_l 0.5
lsupply supply_l vdda 1n
vcm cm 0 0.6
ibias 0 ibias 20u
rbias ibias 0 1meg
cbias ibias 0 1p
rcm cm inp 50
vsweep sweep 0 0.6
rsweep sweep inn 50
xdut inp inn out ibias vdda 0 kd1s_ota
* load of cf in series with sum plus the eight comparators
xload out 0 cap_cmim w=15.5u l=15.5u
.save v(out) v(inn) @n.xdut.xtail.nsg13_lv_nmos[ids]
.control
op
let tail_ua = @n.xdut.xtail.nsg13_lv_nmos[ids] * 1e6
print tail_ua
* the range ends where the incremental gain has fallen to half its peak
dc vsweep 0.55 0.65 10u
let gain = abs(deriv(v(out)))
let peak = vecmax(gain)
let gain_db = db(peak)
let half = peak / 2
meas dc vout_max find v(out) when gain=$&half rise=1
meas dc vout_min find v(out) when gain=$&half fall=1
* sum against vcm where the output sits at vcm, read from the same sweep
meas dc inn_at_vcm find v(inn) when v(out)=0.6
let ota_offset_mv = (inn_at_vcm - 0.6) * 1e3
print gain_db vout_min vout_max ota_offset_mv
.endc
.end
"""


def ota(folder, header, netlist):
    found = printed(run_deck(folder, "block_ota", OTA_DECK.format(header=header, netlist=netlist)))
    tail, gain, low, high, offset = need(found, ("tail_ua", "gain_db", "vout_min", "vout_max", "ota_offset_mv"),
                                         "block_ota")
    if not low < high:
        raise MeasureError(f"block_ota: output range {low:.3f} to {high:.3f} V is empty")
    return {"tail_ua": tail, "gain_db": gain, "int_min": low, "int_max": high, "ota_offset_mv": offset}


def switch(folder, header, netlist):
    """Largest on resistance of the input switch over the input range, after D = 0 and D = 1."""
    text = with_corner((ROOT / "benches/switch.sp").read_text(), header, netlist)
    run_deck(folder, "block_switch", text)
    return {"ron": switch_figures(switch_table(Path(folder) / "switch.dat"))["ron_max_ohm"]}


def offset_source(vth_nominal=0.6):
    """PWL of INT: +-10 mV for the delay strobes, then the offset steps, each set mid-frame."""
    levels = [10, -10, 10, -10, *OFFSET_STEPS_MV]
    points = [f"0 {vth_nominal + levels[0] * 1e-3:.6f}"]
    for number, level in enumerate(levels[1:], 1):
        change = 10 * number
        before = vth_nominal + levels[number - 1] * 1e-3
        points.append(f"{change}n {before:.6f} {change + 0.05:.2f}n {vth_nominal + level * 1e-3:.6f}")
    return "vint int_src 0 pwl(" + " ".join(points) + ")", len(levels)


def comparator_deck(header, netlist):
    text = (ROOT / "benches/blocks/comparator.sp").read_text()
    source, count = offset_source()
    text, replaced = re.subn(r"(?m)^vint .*$", source, text)
    if replaced != 1:
        raise MeasureError("the comparator bench has no single vint source to replace")
    control = [".tran 0.1n {}n".format(10 * count + 2), ".control", "run",
               "let half = 0.5 * v(vddd)[0]",
               "meas tran t_rise trig v(ps) val=$&half td=24n rise=1 targ v(d) val=$&half td=24n rise=1",
               "meas tran t_fall trig v(ps) val=$&half td=34n rise=1 targ v(d) val=$&half td=34n fall=1",
               "let decision_ns = 0.5e9 * (t_rise + t_fall + abs(t_rise - t_fall))",
               "print decision_ns"]
    # each decision is read 2 ns after its strobe at 5 ns into its frame
    for number in range(count):
        control += [f"meas tran d_{number} find v(d) at={10 * number + 7}n", f"let bit_{number} = d_{number} / v(vddd)[0]",
                    f"print bit_{number}"]
    control += [".endc", ".end", ""]
    text = re.sub(r"(?ms)^\.tran .*", "\n".join(control), text)
    return with_corner(text, header, netlist)


def offset_from_bits(steps_mv, bits):
    """Input offset of the comparator in mV (a positive one makes it decide high), from decisions at steps.

    The comparator decides 1 where the step plus its offset is above zero, so the offset lies between the
    negated smallest step read 1 and the negated largest step read 0; the middle is returned.
    """
    if len(steps_mv) != len(bits) or not steps_mv:
        raise MeasureError("need one decision for every step")
    ones = [step for step, bit in zip(steps_mv, bits) if bit]
    zeros = [step for step, bit in zip(steps_mv, bits) if not bit]
    if not ones or not zeros:
        raise MeasureError(f"the comparator offset lies beyond the steps of {max(steps_mv)} mV")
    if min(ones) <= max(zeros):
        raise MeasureError("the comparator's decisions do not rise with its input")
    return -0.5 * (min(ones) + max(zeros))


def comparator(folder, header, netlist):
    found = printed(run_deck(folder, "block_comparator", comparator_deck(header, netlist)))
    count = 4 + len(OFFSET_STEPS_MV)
    levels = need(found, [f"bit_{number}" for number in range(count)], "block_comparator")
    (delay,) = need(found, ("decision_ns",), "block_comparator")
    bits = []
    for level in levels:
        if 0.2 < level < 0.8:
            raise MeasureError(f"block_comparator: a decision sits at {level:.2f} of the supply")
        bits.append(level > 0.5)
    if bits[:4] != [True, False, True, False]:
        raise MeasureError("block_comparator: the 10 mV strobes were decided wrongly")
    return {"comp_delay_ns": delay, "comp_offset_mv": offset_from_bits(list(OFFSET_STEPS_MV), bits[4:])}


DIVIDER_DECK = """kd1s_divider taps while converting and in test mode
.include {header}
.include {netlist}
vsup vdda 0 {{vdd}}
vref vref_s 0 {{vref}}
rref vref_s vref 5
vrst rst_n 0 {{vdd}}
vtst test 0 0
xdut vref vcm vth vhalf vtest test rst_n vdda 0 kd1s_divider
xlcm vcm 0 cparasitic c=230f
xlth vth 0 cparasitic c=100f
xlhf vhalf 0 cparasitic c=40f
xlts vtest 0 cparasitic c=400f
* a second copy in test mode, with its own reference pin
vref_t vref_ts 0 {{vref}}
rref_t vref_ts vref_t 5
vtst_t test_t 0 {{vdd}}
xtest vref_t vcm_t vth_t vhalf_t vtest_t test_t rst_n vdda 0 kd1s_divider
xlts_t vtest_t 0 cparasitic c=400f
.control
op
let vcm_v = v(vcm)
let vth_v = v(vth)
let vhalf_v = v(vhalf)
let vref_pin = v(vref)
let vtest_v = v(vtest_t)
let vref_test = v(vref_t)
print vcm_v vth_v vhalf_v vref_pin vtest_v vref_test
.endc
.end
"""


def divider(folder, header, netlist, vref):
    """Taps as fractions of the reference pin, scaled to the bench's VREF."""
    found = printed(run_deck(folder, "block_divider", DIVIDER_DECK.format(header=header, netlist=netlist)))
    vcm, vth, vhalf, pin, vtest, pin_test = need(
        found, ("vcm_v", "vth_v", "vhalf_v", "vref_pin", "vtest_v", "vref_test"), "block_divider")
    return {"vref": vref, "vcm": vref * vcm / pin, "vth": vref * vth / pin, "vhalf": vref * vhalf / pin,
            "vtest": vref * vtest / pin_test}


def capacitor_sizes():
    """Drawn sizes of Cs (the slice's MIM between its plates), CF and one trim unit, in um."""
    def size(path, pattern):
        match = re.search(pattern, Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise MeasureError(f"no capacitor matching {pattern!r} in {path}")
        width, length = float(match["w"]), float(match["l"])
        return width, length

    both = r"(?=.*\bw=(?P<w>[\d.]+)u)(?=.*\bl=(?P<l>[\d.]+)u)"
    return {"cs": size(ROOT / "spice/kd1s_path.spice", r"^x\w*\s+top\s+bottom\s+cap_cmim" + both),
            "cf": size(ROOT / "spice/kd1s_top.spice", r"^xcf\s+SUM\s+INT\s+cap_cmim" + both),
            "trim_unit": size(ROOT / "spice/kd1s_trim.spice", r"^xc0_0\s+\S+\s+\S+\s+cap_cmim" + both)}


def capacitors(folder, header, netlist):
    """The three capacitors at the corner's passives, from their admittance at 1 MHz."""
    sizes = capacitor_sizes()
    lines = ["mim capacitors at the corner", f".include {header}", f".include {netlist}"]
    for name, (width, length) in sizes.items():
        lines += [f"v{name} n_{name} 0 dc 0 ac 1", f"x{name} n_{name} 0 cap_cmim w={width}u l={length}u"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for name in sizes:
        lines += [f"let {name}_ff = mag(i(v{name})) / (2 * pi * 1e6) * 1e15", f"print {name}_ff"]
    lines += [".endc", ".end", ""]
    found = printed(run_deck(folder, "block_capacitors", "\n".join(lines)))
    values = need(found, [f"{name}_ff" for name in sizes], "block_capacitors")
    return {name: value * 1e-15 for name, value in zip(sizes, values)}


# the slice's transfer charge remembers its earlier decisions for about five frames, so each input level
# runs the decision pattern that the loop makes there, after SETTLE frames, and every transfer is read alone
CHARGE_LEVELS = (0.15, 0.75)
CHARGE_SETTLE = 12
CHARGE_FRAMES = 18
# Cs over CF as drawn
GAIN = 0.25


def decision_pattern(level, vref, count):
    """The first-order loop's decisions at a DC input: a one wherever the running sum passes a whole count."""
    if not 0 < level < vref:
        raise MeasureError(f"no decision pattern for {level} V against {vref} V")
    density = level / vref

    # the small margin keeps exact halves from rounding down
    def ones(number):
        return math.floor(number * density + 0.5 + 1e-9)

    return [ones(number + 1) - ones(number) for number in range(count)]


def strobe_drive(level, decision, vref):
    """INT against VTH at a strobe, the middle of where the ideal loop puts it for that decision.

    A one is decided within one D = 0 step above VTH and a zero within one D = 1 step below it, and the
    comparator's speed, which sets when the DAC moves, follows that distance.
    """
    return GAIN * level / 2 if decision else -GAIN * (vref - level) / 2


def charge_plan(vref):
    """(first frame, input level, decisions) of each level's run, frames of 10 ns from the first strobe."""
    plan, frame = [], 0
    for level in CHARGE_LEVELS:
        plan.append((frame, level, decision_pattern(level, vref, CHARGE_SETTLE + CHARGE_FRAMES)))
        frame += CHARGE_SETTLE + CHARGE_FRAMES
    return plan


def charge_deck(header, netlist, vref):
    """The slice's charge bench with SUM held at VCM by a source, and the charge of each measured transfer."""
    text = (ROOT / "benches/blocks/charge.sp").read_text()
    plan = charge_plan(vref)
    int_points, vs_points = [], []
    for first, level, decisions in plan:
        for number, decision in enumerate(decisions):
            # int moves mid-track, vs mid-transfer before the level's first track
            begin = 10 * (first + number)
            drive = 0.6 + strobe_drive(level, decision, vref)
            int_points.append(f"{begin + 1}n {drive:.3f} {begin + 9.9:.2f}n {drive:.3f}")
        vs_points.append(f"{10 * first - 2.5 if first else 0}n {level} {10 * (first + len(decisions)) - 2.55:.2f}n {level}")
    replacements = {r"^vint .*$": "vint int_src 0 pwl(0 0.59 " + " ".join(int_points) + ")",
                    r"^vvs .*$": "vvs vs_src 0 pwl(" + " ".join(vs_points) + ")",
                    r"^vsum .*$": "vsum sum 0 0.6",
                    r"^rsum .*$": "", r"^csum .*$": ""}
    for pattern, line in replacements.items():
        text, replaced = re.subn(pattern, line, text, flags=re.MULTILINE)
        if replaced != 1:
            raise MeasureError(f"the charge bench has no single line matching {pattern}")
    text = text.replace("v(sum)=0.6", "")
    end = 10 * sum(len(decisions) for _, _, decisions in plan) + 10
    control = [f".tran 0.1n {end}n", ".control", "run"]
    for first, _, _ in plan:
        for number in range(CHARGE_SETTLE, CHARGE_SETTLE + CHARGE_FRAMES):
            # from just before the path joins SUM to after it has left and tracks again
            start = 10 * (first + number) + 4.9
            name = f"q_{first + number}"
            control += [f"meas tran {name} integ i(vsum) from={start:.1f}n to={start + 10:.1f}n",
                        f"let charge_fc_{first + number} = {name} * 1e15", f"print charge_fc_{first + number}"]
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata charge_current.txt i(vsum)", ".endc", ".end", ""]
    text = re.sub(r"(?ms)^\.save .*", "\n".join([".save i(vsum)"] + control), text)
    return with_corner(text, header, netlist)


def half_time(time, current, strobe, span=4.9e-9):
    """Time from a strobe until half the charge that enters SUM within span has arrived, in ns."""
    inside = (time >= strobe) & (time <= strobe + span)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no current samples after the strobe at {strobe * 1e9:.1f} ns")
    when, flow = time[inside], current[inside]
    total = np.concatenate(([0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(when))))
    if total[-1] == 0:
        raise MeasureError(f"no charge enters SUM after the strobe at {strobe * 1e9:.1f} ns")
    share = total / total[-1]
    index = int(np.argmax(share >= 0.5))
    fraction = (0.5 - share[index - 1]) / (share[index] - share[index - 1])
    return 1e9 * (when[index - 1] + fraction * (when[index] - when[index - 1]) - strobe)


def decision_lines(levels, decisions, values):
    """Per decision, the line in the input level through the mean values at the two levels: (offset, slope)."""
    found = {}
    for decision in (0, 1):
        groups = {}
        for level, bit, value in zip(levels, decisions, values):
            if bit == decision:
                groups.setdefault(level, []).append(value)
        if len(groups) != 2:
            raise MeasureError(f"need transfers at two input levels for D = {decision}")
        (low, low_values), (high, high_values) = sorted(groups.items())
        low_mean, high_mean = sum(low_values) / len(low_values), sum(high_values) / len(high_values)
        slope = (high_mean - low_mean) / (high - low)
        found[decision] = (low_mean - slope * low, slope)
    return found


def charge_errors(levels, decisions, charges_fc, cs, vref):
    """Charge error of a transfer against Cs*(VDAC - VS), as offset and slope in VS for D = 0 and D = 1.

    Each transfer gives its level, decision and the charge it pushed into SUM, in fC; the result is in
    fC and fC/V.
    """
    errors = [charge - 1e15 * cs * ((vref if bit else 0.0) - level)
              for level, bit, charge in zip(levels, decisions, charges_fc)]
    found = {}
    for decision, (offset, slope) in decision_lines(levels, decisions, errors).items():
        found[f"qerr{decision}_fc"] = offset
        found[f"qslope{decision}_fc"] = slope
    return found


def transfer_delays(folder, vref):
    """Half-charge time of the D = 0 and D = 1 transfers as offset and slope in VS, in ns and ns/V."""
    table = read_wrdata(Path(folder) / "charge_current.txt")
    time, current = column(table, "time"), column(table, "i(vsum)")
    levels, decisions, delays = [], [], []
    for first, level, pattern in charge_plan(vref):
        for number in range(CHARGE_SETTLE, CHARGE_SETTLE + CHARGE_FRAMES):
            levels.append(level)
            decisions.append(pattern[number])
            delays.append(half_time(time, current, 1e-9 * (10 * (first + number) + 5)))
    found = {}
    for decision, (offset, slope) in decision_lines(levels, decisions, delays).items():
        found[f"transfer{decision}_ns"] = float(offset)
        found[f"transfer_slope{decision}_ns"] = float(slope)
    return found


def charge(folder, header, netlist, cs, vref):
    found = printed(run_deck(folder, "block_charge", charge_deck(header, netlist, vref)))
    levels, decisions, names = [], [], []
    for first, level, pattern in charge_plan(vref):
        for number in range(CHARGE_SETTLE, CHARGE_SETTLE + CHARGE_FRAMES):
            levels.append(level)
            decisions.append(pattern[number])
            names.append(f"charge_fc_{first + number}")
    return {**charge_errors(levels, decisions, need(found, names, "block_charge"), cs, vref),
            **transfer_delays(folder, vref)}


def measure(folder, vref, temp):
    """Every model parameter at the corner, by plusarg name."""
    header, netlist = corner_files()
    folder = Path(folder)
    found = {}
    found.update(capacitors(folder, header, netlist))
    found.update(divider(folder, header, netlist, vref))
    found.update(ota(folder, header, netlist))
    found.update(integrator(folder, header, netlist))
    found.update(comparator(folder, header, netlist))
    found.update(switch(folder, header, netlist))
    found.update(charge(folder, header, netlist, found["cs"], vref))
    # sampled noise of Cs at the corner's temperature
    found["noise_uv"] = 1e6 * math.sqrt(BOLTZMANN * (temp + 273.15) / found["cs"])
    return found
