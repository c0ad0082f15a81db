"""Block runs that give the loop model its figures, at the corner and mismatch seed of a signoff run."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .codes import RecordError, read_record
from .deck import KIT_CELLS, ROOT, SPICE_INIT

DECKS = ROOT / "benches" / "model"

FULL_SCALE = 0.8   # volts differential peak
UNITS = 7
STEP = FULL_SCALE / UNITS   # nominal threshold spacing at YP - YN, behind the summer's gain of 0.5
CLOCK_HZ = 2.56e6
BOLTZMANN = 1.380649e-23

# Threshold ramps: a coarse pass finds each threshold within a 4 mV step, and a fine pass resolves it
# to 0.5 mV. A decision that flips back near the threshold can move the coarse estimate by a whole
# step, so the fine pass spans one and a half steps either side.
COARSE_HALF_WIDTH = 0.024   # volts of YP - YN either side of the nominal threshold
COARSE_CYCLES = 12
FINE_HALF_WIDTH = 0.006   # either side of the coarse estimate
FINE_CYCLES = 24
RAMP_MAX_STEP = 20e-9
CLOCK_START = 1 / CLOCK_HZ
WARM_UP_CYCLES = 3   # decisions left out while the taps settle from the first kicks
FIRST_EDGE = CLOCK_START + WARM_UP_CYCLES / CLOCK_HZ

# OTA gains: low-frequency gain, and gain-bandwidth product on the -20 dB/decade slope
OTA_A0_HZ = 1e3
OTA_GBW_HZ = 1e6

# Integrator swing: the differential output at which an OTA's gain in place has fallen to this
# fraction of its gain at zero, read on the held levels of the loop-filter run
SWING_GAIN_FRACTION = 0.5
# ngspice's notes on stderr can land on the same line right after the last number
SWING_LINE = re.compile(r"^swing_(held|gain)\s+(\S+)\s+(\S+)\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", re.MULTILINE)

ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|[Ee]rror on line|simulation\(s\) aborted|"
                    r"Timestep too small|doAnalyses: .*failed|no such vector|Unable to open|"
                    r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


# ---- READING NGSPICE OUTPUT ----

def read_values(text, names, source="log"):
    """The last value of each NAME printed as 'name = number'; a missing, failed or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BlockError(f"{source}: no line '{name} = number'")
        word = found[name.lower()]
        try:
            number = float(word)
        except ValueError:
            raise BlockError(f"{source}: {name} = {word!r} is not a number") from None
        if not math.isfinite(number):
            raise BlockError(f"{source}: {name} is not finite")
        values[name] = number
    return values


def check_log(text, source="log"):
    """Fails on any ngspice error, and on an operating point that only converged as a transient."""
    match = ERRORS.search(text)
    if match:
        line = text[match.start():].split("\n", 1)[0].strip()
        raise BlockError(f"{source}: ngspice reported '{line[:120]}'")
    if "Transient op finished" in text:
        raise BlockError(f"{source}: an operating point converged only through ngspice's transient fallback")


def read_table(path, columns):
    """A wrdata record as its sweep variable and one array per column; it must be whole and finite."""
    names = tuple(f"column{index}" for index in range(columns))
    try:
        sweep, waves = read_record(path, names)
    except RecordError as error:
        raise BlockError(str(error)) from None
    return sweep, [waves[name] for name in names]


# ---- THRESHOLDS ----

def ramp_points(centre, half_width, cycles, period=1 / CLOCK_HZ, first_edge=FIRST_EDGE):
    """Time and YP - YN of a ramp that crosses CENTRE halfway through CYCLES clock edges."""
    start = first_edge - period / 2
    return [(0.0, centre - half_width), (start, centre - half_width),
            (start + cycles * period, centre + half_width)]


def edge_times(cycles, period=1 / CLOCK_HZ, first_edge=FIRST_EDGE):
    return first_edge + period * np.arange(cycles)


def decisions(time, clock, levels, vdd, cycles, period=1 / CLOCK_HZ, first_edge=FIRST_EDGE):
    """The decision of each rising clock edge, read at the falling edge that follows it."""
    edges = time[np.flatnonzero((clock[:-1] < vdd / 2) & (clock[1:] >= vdd / 2)) + 1]
    expected = edge_times(cycles, period, first_edge)
    if edges.size == 0 or np.max(np.min(np.abs(edges[None, :] - expected[:, None]), axis=1)) > 0.05 * period:
        raise BlockError(f"clock record lacks a rising edge at one of the {cycles} expected times")
    result = []
    for level in levels:
        read = np.interp(expected + period / 2, time, level)
        if np.any((read > 0.2 * vdd) & (read < 0.8 * vdd)):
            raise BlockError("a comparator output is between the rails at a read time")
        result.append(read > vdd / 2)
    return result


def crossing(points, decided, period=1 / CLOCK_HZ, first_edge=FIRST_EDGE, spread=3):
    """Input of a rising ramp at which the decisions turn high. Near the threshold a decision can
    still flip back within a few edges, so the threshold lies after as many edges as there are low
    decisions, midway between the inputs at that edge and the one before."""
    decided = np.asarray(decided, dtype=bool)
    times, values = zip(*points)
    applied = np.interp(edge_times(decided.size, period, first_edge), times, values)
    if decided[0] or not decided[-1]:
        raise BlockError(f"ramp from {applied[0]:.4f} V to {applied[-1]:.4f} V did not cross the threshold")
    last_low = int(np.flatnonzero(~decided)[-1])
    first_high = int(np.argmax(decided))
    if last_low - first_high >= spread:
        raise BlockError(f"decisions flip over {last_low - first_high + 1} edges around the threshold")
    lows = int(np.count_nonzero(~decided))
    return 0.5 * (applied[lows - 1] + applied[lows])


# ---- OTA GAIN AND NETLIST COPIES ----

def gain_at(frequency, gain, at):
    """|gain| at one frequency, interpolated in log-log."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BlockError(f"{at:g} Hz is outside the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(gain)))))


def _subcircuit(text, name):
    """Body of `.subckt NAME` in a netlist, up to its `.ends`."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match[0]


def input_stage(netlist_text):
    """The comparator's input pairs and clocked tail, copied from the netlist under simulation."""
    body = _subcircuit(netlist_text, "comparator")
    devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x"):
            drain, source = words[1].lower(), words[3].lower()
            if drain in ("dl", "dr") and source == "tail" or drain == "tail":
                devices.append(line)
    if len(devices) != 5:
        raise BlockError(f"found {len(devices)} input-stage devices in the comparator, expected 5")
    return "\n".join([".subckt comparator_input_stage dl dr hold_inp hold_inn hold_refp hold_refn clock_late VSS",
                      *devices, ".ends comparator_input_stage"])


def int2_probes(level_text):
    """R2 and C2 of one side, copied from the INT2 level."""
    resistors = [line for line in level_text.splitlines() if re.match(r"(?i)xr2p\d+\s", line)]
    capacitors = [line for line in level_text.splitlines() if re.match(r"(?i)xc2p\s", line)]
    if not resistors or len(capacitors) != 1:
        raise BlockError("the INT2 level has no R2 string or no single C2 on its P side")
    return "\n".join([".subckt model_r2 X1P vgp VSS", *resistors, ".ends model_r2",
                      ".subckt model_c2 vgp X2N", *capacitors, ".ends model_c2"])


def kit_cell(name, pdk_root):
    path = Path(pdk_root) / KIT_CELLS
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    return _subcircuit(path.read_text(), name)


def ramps_text(points_by_comparator, cycles, max_step, cm_offset, period=1 / CLOCK_HZ, first_edge=FIRST_EDGE):
    """Half the ramp on each side of cm_ramp, through 100 Ohm, for every comparator under test."""
    stop = first_edge + (cycles + 0.75) * period
    lines = [f".param tclk={period:.9e} tfirst={CLOCK_START:.9e}",
             f".csparam tclk={period:.9e}", f".csparam tfirst={first_edge:.9e}", f".csparam cycles={cycles}",
             f".csparam tstop={stop:.9e}", f".csparam tmax={max_step:.3e}", f".csparam cm_offset={cm_offset:.7e}"]
    for i, points in enumerate(points_by_comparator):
        for side, sign in (("p", 0.5), ("n", -0.5)):
            pwl = " ".join(f"{time:.9e} {sign * value:.7e}" for time, value in points)
            lines.append(f"vramp_{side}{i} ramp_source_{side}{i} cm_ramp pwl({pwl})")
            lines.append(f"rramp_{side}{i} ramp_source_{side}{i} ramp_{side}{i} 100")
    return "\n".join(lines) + "\n"


class Run:
    """One ngspice batch run in the run folder, with the header and cells of the signoff run."""

    def __init__(self, folder, environment):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        try:
            self.header = Path(environment["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
        except KeyError as missing:
            raise BlockError(f"{missing} is not set; run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.pdk_root = environment.get("PDK_ROOT", "/opt/pdk")
        self.seconds = {}
        (self.folder / ".spiceinit").write_text(SPICE_INIT)

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def simulate(self, name, title):
        body = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
        deck = self.folder / f"model_{name}.sp"
        deck.write_text("\n".join([title, f".include {self.header}", f".include {self.netlist}",
                                   ".include kit_cells.spice", body, ".end", ""]))
        log = self.folder / f"model_{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                  stderr=subprocess.STDOUT, check=False,
                                  env=os.environ | {"SPICE_USERINIT_DIR": str(self.folder)})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.seconds[name] = self.seconds.get(name, 0.0) + used
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise BlockError(f"ngspice exited with {done.returncode}; see {log}")
        check_log(text, str(log))
        return text


# ---- MEASUREMENT ----

BLOCKS_VALUES = (
    "tap0_v", "tap1_v", "tap2_v", "tap3_v", "tap4_v", "tap5_v", "tap6_v", "ycm_v", "yd_v",
    "rin_ohm", "r2_ohm", "c1_f", "c2_f", *(f"unit{i}_a" for i in range(UNITS)),
    "gain_u", "gain_x1", "gain_x2", "summer_bw_hz", "stage_density", "held_ref_v",
)
LOOP_FILTER_VALUES = ("net_code3_a", "net_code4_a", "ota1_vos_v", "noise_code0_v", "noise_code3_v", "noise_code7_v")
NOISE_CODES = (0, 3, 7)


def _threshold_pass(run, centres, half_width, cycles, cm_offset, vdd):
    points = [ramp_points(centre, half_width, cycles) for centre in centres]
    run.write("ramps.spice", ramps_text(points, cycles, RAMP_MAX_STEP, cm_offset))
    text = run.simulate("thresholds", "HOAMOD model block run: quantizer thresholds")
    time, (clock, *levels) = read_table(run.folder / "decisions.txt", 1 + UNITS)
    found = decisions(time, clock, levels, vdd, cycles)
    thresholds = [crossing(point, decided) for point, decided in zip(points, found)]
    return thresholds, read_values(text, ["integration_s"], "thresholds run")["integration_s"]


def _ota_figures(path):
    """Gain at 1 kHz, on the plateau across the signal band, and the gain-bandwidth product at 1 MHz, on the -20 dB/decade slope. The ratio of
    output to virtual ground levels out near 1 above some 30 MHz, where C1 and the Miller capacitors
    carry the output straight back, so the unity crossing itself is not read."""
    frequency, (first, second) = read_table(path, 2)
    figures = {}
    for name, gain in (("ota1", first), ("ota2", second)):
        figures[f"{name}_a0"] = gain_at(frequency, gain, OTA_A0_HZ)
        figures[f"{name}_gbw_hz"] = gain_at(frequency, gain, OTA_GBW_HZ) * OTA_GBW_HZ
    return figures


def swing_points(text, source="loop filter run"):
    """Held levels of the swing runs: {level: (x1, x2, gain1, gain2)}, each level whole and finite."""
    rows = {}
    for kind, level, first, second in SWING_LINE.findall(text):
        try:
            numbers = (float(level), float(first), float(second))
        except ValueError:
            raise BlockError(f"{source}: swing line with {level!r} {first!r} {second!r} is not numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BlockError(f"{source}: swing line at level {level} is not finite")
        rows.setdefault(numbers[0], {})[kind] = numbers[1:]
    points = {}
    for level, kinds in rows.items():
        if set(kinds) != {"held", "gain"}:
            raise BlockError(f"{source}: level {level} V has no held outputs or no gains")
        points[level] = (*kinds["held"], *kinds["gain"])
    if not any(level > 0 for level in points) or not any(level < 0 for level in points):
        raise BlockError(f"{source}: no swing levels on both sides")
    return points


def swing_at(points, gain_at_zero, column, fraction=SWING_GAIN_FRACTION):
    """Smallest differential output, over both signs, at which the gain in column (0 for INT1, 1 for
    INT2) falls to fraction of its gain at zero, interpolated between held levels."""
    if gain_at_zero <= 0:
        raise BlockError(f"gain at zero {gain_at_zero} is not positive")
    limit = fraction * gain_at_zero
    sides = []
    for sign in (1, -1):
        previous = (0.0, gain_at_zero)
        for level in sorted((level for level in points if level * sign > 0), key=abs):
            held, gain = abs(points[level][column]), points[level][2 + column]
            if gain < limit:
                if previous[0] == 0.0:
                    raise BlockError(f"the gain is below {fraction} of its value at the lowest level, "
                                     f"{level} V, so no held level brackets the swing")
                (x0, g0), (x1, g1) = previous, (held, gain)
                sides.append(x0 + (x1 - x0) * (g0 - limit) / (g0 - g1))
                break
            previous = (held, gain)
        else:
            raise BlockError(f"the gain held above {fraction} of its value up to the last level on the "
                             f"{'positive' if sign > 0 else 'negative'} side")
    return min(sides)


def comparator_noise(held_ref_v, stage_density, integration_s):
    """Estimate of the comparator's input-referred rms noise: the sampled noise of its four held gates
    and the white noise of its pairs over the integration time after the edge (bandwidth 1/(2 t))."""
    if integration_s <= 0:
        raise BlockError(f"integration time {integration_s} s is not positive")
    return math.sqrt(2 * held_ref_v ** 2 + stage_density ** 2 / (2 * integration_s))


def dac_level(units_a, code, rin_ohm):
    """DAC output v of the loop model at a code: R_in times the units on less the units off."""
    return rin_ohm * (sum(units_a[:code]) - sum(units_a[code:]))


def input_offset(net_code3_a, net_code4_a, units_a, rin_ohm):
    """Static input offset of INT1 and the DAC that is not the units' own, in volts of input.

    The net currents into the virtual grounds at codes 3 and 4 hold the units' mid-scale error, the
    units on at code 3 less those off at code 4. The loop model builds its DAC from the same units, so
    that share is taken out here and the loop counts it once.
    """
    if not (net_code3_a > 0 > net_code4_a):
        raise BlockError(f"net currents {net_code3_a} A at code 3 and {net_code4_a} A at code 4 have the wrong signs")
    if min(units_a) <= 0 or rin_ohm <= 0:
        raise BlockError("a DAC unit current or R_in is not positive")
    mid_scale = sum(units_a[:3]) - sum(units_a[4:])
    return rin_ohm * (0.5 * (net_code3_a + net_code4_a) + mid_scale)


def measured_offset(net_code3_a, net_code4_a):
    """Input that the codes represent at zero input, midway between codes 3 and 4, in volts of input."""
    return 0.5 * (net_code3_a + net_code4_a) / (0.5 * (net_code3_a - net_code4_a)) * STEP


def noise_split(noise_v, levels_v):
    """In-band noise powers at three DAC levels fitted as A + 2 B v + C v^2: the part that does not follow
    the level (sqrt A, volts of input), the part common to every unit as a fraction of the level
    (sqrt C), and their correlation B / sqrt(A C)."""
    powers = np.square(noise_v)
    levels = np.asarray(levels_v, dtype=float)
    if len(set(levels.round(9))) != 3:
        raise BlockError(f"noise levels {levels_v} are not three distinct DAC levels")
    a, b, c = np.linalg.solve(np.column_stack([np.ones(3), 2 * levels, levels ** 2]), powers)
    if not a > 0:
        raise BlockError(f"noise at codes {NOISE_CODES} leaves no part independent of the DAC level ({a:.3g} V^2)")
    if c < 0:
        raise BlockError(f"noise at codes {NOISE_CODES} falls towards the outer codes ({c:.3g}), "
                         "which no unit-common source explains")
    correlation = b / math.sqrt(a * c) if c > 0 else 0.0
    if abs(correlation) > 1 + 1e-6:
        raise BlockError(f"noise at codes {NOISE_CODES} needs a correlation of {correlation:.3f}")
    return math.sqrt(a), math.sqrt(c), correlation


def measure(folder, environment=os.environ):
    """The loop model's figures, in SI units, from block runs at the corner and seed of the signoff run."""
    return run_blocks(folder, environment)[0]


def run_blocks(folder, environment=os.environ):
    """The loop model's figures, and the in-place details and CPU seconds of each run beside them."""
    run = Run(folder, environment)
    netlist = run.netlist.read_text()
    run.write("kit_cells.spice", kit_cell("sky130_fd_sc_hd__inv_1", run.pdk_root) + "\n"
              + kit_cell("sky130_fd_sc_hd__inv_2", run.pdk_root) + "\n")
    run.write("probes.spice", input_stage(netlist) + "\n" + int2_probes((ROOT / "levels/int2.spice").read_text()) + "\n")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        vref = float(environment["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        raise BlockError(f"SIGNOFF_VDD or SIGNOFF_VREF missing or not a number: {error}") from None

    # DAC, PASSIVES, SUMMER, LADDER, COMPARATOR NOISE
    values = read_values(run.simulate("blocks", "HOAMOD model block run: DAC, passives, summer, ladder"),
                         BLOCKS_VALUES, "blocks run")
    span = values["tap6_v"] - values["tap0_v"]
    if abs(span / (6 * STEP / 2) - 1) > 0.3:
        raise BlockError(f"ladder span {span:.4f} V is far from 6 x 57 mV, so the bias block is not in its working state")
    units = [values[f"unit{i}_a"] for i in range(UNITS)]

    # THRESHOLDS
    cm_offset = values["ycm_v"] - values["tap3_v"]
    nominal = [(i - 3) * STEP for i in range(UNITS)]
    coarse, _ = _threshold_pass(run, nominal, COARSE_HALF_WIDTH, COARSE_CYCLES, cm_offset, vdd)
    fine, integration_s = _threshold_pass(run, coarse, FINE_HALF_WIDTH, FINE_CYCLES, cm_offset, vdd)

    # INT1, INT2 AND THE DAC IN PLACE
    loop_text = run.simulate("loop_filter", "HOAMOD model block run: loop filter in place")
    loop = read_values(loop_text, LOOP_FILTER_VALUES, "loop filter run")
    held = swing_points(loop_text)
    ota = _ota_figures(run.folder / "ota_gain.txt")
    swings = {"x1": swing_at(held, ota["ota1_a0"], 0), "x2": swing_at(held, ota["ota2_a0"], 1)}

    # NOISE THAT FOLLOWS THE DAC LEVEL
    noise = [loop[f"noise_code{code}_v"] for code in NOISE_CODES]
    levels = [dac_level(units, code, values["rin_ohm"]) for code in NOISE_CODES]
    input_noise, common_noise, correlation = noise_split(noise, levels)

    figures = {
        "rin_ohm": values["rin_ohm"],
        "c1_f": values["c1_f"],
        "r2_ohm": values["r2_ohm"],
        "c2_f": values["c2_f"],
        "summer_gain_u": values["gain_u"],
        "summer_gain_x1": values["gain_x1"],
        "summer_gain_x2": values["gain_x2"],
        "summer_bw_hz": values["summer_bw_hz"],
        **ota,
        "dac_unit_a": units,
        "thresholds_v": fine,
        "comparator_noise_v": comparator_noise(values["held_ref_v"], values["stage_density"], integration_s),
        "input_noise_v": input_noise,
        "dac_common_noise": common_noise,
        "input_offset_v": input_offset(loop["net_code3_a"], loop["net_code4_a"], units, values["rin_ohm"]),
        "swing_v": min(swings.values()),
        "vref_v": vref,
        "clock_hz": CLOCK_HZ,
    }
    details = {
        "taps_v": [values[f"tap{i}_v"] for i in range(UNITS)],
        "summer_cm_error_v": cm_offset,
        "summer_offset_v": values["yd_v"],
        "ota1_offset_v": loop["ota1_vos_v"],
        "measured_offset_v": measured_offset(loop["net_code3_a"], loop["net_code4_a"]),
        "noise_codes_v": dict(zip(NOISE_CODES, noise)),
        "noise_correlation": correlation,
        "swing_x1_v": swings["x1"],
        "swing_x2_v": swings["x2"],
        "comparator_integration_s": integration_s,
        "cpu_s": dict(run.seconds),
    }
    return figures, details
