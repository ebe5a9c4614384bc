"""Model parameters from block runs."""

import contextlib
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import noise_estimate

ROOT = Path(__file__).resolve().parent.parent
TARGET_MV = 15.0

# Trim conditions, for every process
TRIM_CELSIUS = 27.0
TRIM_VDD = 3.3
TRIM_VDDL = 1.2

# Counter rig blocks
# The counter rig instantiates these by name. A block that the bench's netlist lacks is read from circuits/.
RIG_BLOCKS = ("havlic_bias", "havlic_buffer", "havlic_ls_up", "havlic_pump_latch", "havlic_core")
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Block runs
# Codes 1, 2, 4 and 8 each add one trim group to the main branch of code 0.
BLOCK_CODES = (0, 1, 2, 4, 8)
BLOCK_PULSES = 4
CHECK_PULSES = 8

# Pump pulses on the counter rig, in ns
# Pulses come 100 ns apart. At code 8 on tt, 200 ns apart (as from photons 25 ns apart through the
# prescaler) raised the step by 0.2 %, which the model bench counts in its error.
RESET_END_NS = 300.0
RESET_READ_NS = 290.0
BEFORE_NS = 480.0
FIRST_PULSE_NS = 500.0
PULSE_SPACING_NS = 100.0
PULSE_WIDTH_NS = 10.0
PULSE_EDGE_NS = 0.1

# Read out 500 ns after the last pulse. vbp's hold capacitor recovers from the pulses' kick over a
# few hundred ns, and the column buffer's bias with it, so out still crept 0.1 mV in 60 ns at 240 ns.
SETTLE_NS = 500.0
SETTLED_CHECK_NS = 60.0
SETTLED_TOLERANCE_MV = 0.05

# Let the solver stride 5 ns between pump edges. A 1 ns cap moved no step by more than 0.002 mV.
MAX_STEP_NS = 5.0

# Integrator
# cap_pf is the drawn cap_cmim value and is not measured. Each charge is cap_pf times the step
# measured at out, so the model's charge over capacitance gives the buffered step that the tester
# reads, whatever the MIM corner and the buffer's gain.
CAP_PF = 2.0

# Pump headroom
# int_max_v is the headroom budget's edge, vdd less 0.75 V across the pump's source device, switch
# and cascode. Neither the model bench nor the trim procedure comes near it, so it is not simulated.
HEADROOM_V = 0.75

# Hold on the counter rig, in ns
# int holds its reset level, where the staircases of the model and trim benches start, with the pump
# pin low from 1.7 us after reset for the droop bench's 100 us. The solver may stride 1 us here,
# which gave the same rate as 100 ns at tt.
HOLD_START_NS = 2000.0
HOLD_END_NS = 102000.0
HOLD_MAX_STEP_NS = 1000.0

# Read int off the trace put on a 1 us grid, not by meas
# meas keeps seven digits, a tenth of a microvolt of int, while int rose 3 uV in a 100 us hold at tt.
# echo prints six, so ngspice takes the rise itself. The grid's times are echoed as a check.
HOLD_LEVELS = ("start_s", "end_s", "start_int", "end_int", "rise_int")

# Front-end run, in ns
# One photon on the front-end rig, measured as the pulse bench measures it. The photon comes 10 ns
# after the gate opens and 15 ns into the run, where the pulse bench waits 400 ns for the
# prescaler's reset, which neither figure reads, so the run costs a sixth of the bench's. Both
# figures stayed within 2.3 ps of the pulse bench's at tt, ss_cold and ff_hot, but a photon 8 ns
# into the run moved the dead time by 70 ps. The run ends 20 ns after the photon, 5 ns past the
# longest dead time that the rows allow.
FRONTEND_BLOCKS = ("havlic_bias", "havlic_quench", "havlic_oneshot", "havlic_ls_up", "havlic_ls_down")
GATE_OPEN_NS = 5.0
PHOTON_NS = 15.0
FRONTEND_STOP_NS = 35.0
SUPPLY_READ_NS = 1.0
FRONTEND_LEVELS = ("supply", "supply_low", "avalanche_start", "sense_release", "fire_rise", "fire_fall")

# Largest difference between a rail or the temperature and the one asked for, in V and C
CONDITION_TOLERANCE = 1e-3

# Cap the step at 0.1 ns, as the pulse bench does for the one-shot's release.
FRONTEND_MAX_STEP_NS = 0.1

# Noise run
# The noise bench's own netlist and .noise runs, then scripts/noise_estimate.py's estimate.
NOISE_BENCH = ROOT / "benches/noise.sp"
NOISE_BLOCKS = ("havlic_bias", "havlic_ls_up", "havlic_core", "havlic_buffer")
NOISE_SPECTRA = ("noise_pump.txt", "noise_buffer.txt", "noise_reset.txt", "noise_check.txt")

# Measured figures
# step_noise_mv is the noise bench's pump term at 100 steps over the square root of 100, so the
# model's independent draws give the bench's figure at 100 steps. ktc_mv is the bench's reset term as
# it is. droop_mv_per_us is positive where int falls, as rtl/havlic_model.sv subtracts it. The
# counter rig's int crept up in the hold at every corner, so it comes out negative.
FIGURES = ("dead_ns", "pulse_ns", "step_noise_mv", "ktc_mv", "droop_mv_per_us")

PARAMETER_ORDER = (
    "charge_main_fc", "charge_group_fc0", "charge_group_fc1", "charge_group_fc2", "charge_group_fc3",
    "cap_pf", "int_max_v", "droop_mv_per_us", "dead_ns", "pulse_ns", "step_noise_mv", "ktc_mv", "seed",
    "vrst_v", "reset_pedestal_mv", "buffer_shift_v",
)
LEVELS = ("reset_int", "before_int", "before_out", "settling_out", "after_int", "after_out")
RESET_LEVELS = ("reset_int",)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSET = -1000.0

# ngspice lines that void a session's results
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                         r"unable to open|message: .*(failed|cannot open)|^too (few|many) parameters|"
                         r"\bmeas\S*\s.*failed", re.I)


class ModelError(Exception):
    """A run, a measure or a parameter that can't be had."""


# Operating point retry
# Now and then the kit's models give NaN on the way to a run's operating point, and gmin and source
# stepping fail after it, on one die or corner out of a hundred. A run that finds no operating point
# runs once more with a shunt on every node, which moves int by under a microvolt.
OPERATING_POINT_FAILED = re.compile(r"Transient op failed|operating point could not be simulated")
RETRY_SHUNT_OHM = 1e15


def shunted(lines):
    """The control lines with a shunt on every node set just before their first transient."""
    at = next((index for index, line in enumerate(lines) if line.startswith("tran ")), None)
    if at is None:
        raise ModelError("a run without a transient found no operating point")
    return [*lines[:at], f"option rshunt={RETRY_SHUNT_OHM:g}", *lines[at:]]


class Session:
    """One ngspice process in pipe mode, fed control lines and read back to a marker."""

    def __init__(self, work, deck_name, log_name):
        self.work = Path(work)
        self.log = open(self.work / log_name, "w")
        self.marks = 0
        # Line buffering lets each marker through as soon as ngspice prints it.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck_name], cwd=self.work, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command(["set num_threads=1"], "loading the deck")

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.close()

    def command(self, lines, what, retried=False):
        """Send control lines and return what ngspice printed for them."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ModelError(f"ngspice ended before {what}") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            self.log.flush()
            raise ModelError(f"ngspice ended while {what}, see {self.log.name}")
        self.log.flush()
        text = "".join(printed)
        failed = [line.strip() for line in printed if SPICE_ERROR.search(line)]
        if failed and not retried and OPERATING_POINT_FAILED.search(text):
            return self.command(shunted(lines), f"{what} with a {RETRY_SHUNT_OHM:g} Ohm shunt", retried=True)
        if failed:
            raise ModelError(f"ngspice failed while {what}: {failed[0]}")
        return text

    def cpu_seconds(self):
        """CPU time of the ngspice process so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def include_line(work, path):
    """An .include line for a project file, resolving $ROOT in a copy where the file names it."""
    path = Path(path)
    text = path.read_text()
    if "$ROOT" not in text:
        return f".include {path}"
    copy = Path(work) / path.name
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return f".include {copy}"


def defined_cells(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def block_includes(work, netlist, blocks):
    """Include lines for the blocks that the bench's netlist does not define."""
    defined = defined_cells(netlist)
    return [include_line(work, ROOT / "circuits" / f"{block}.sp") for block in blocks if block not in defined]


def pump_source():
    """PWL of the pump pin, whose first pulses scale with the parameter early and later ones with late."""
    points = ["0 0"]
    for index in range(CHECK_PULSES):
        start = FIRST_PULSE_NS + index * PULSE_SPACING_NS
        corners = (start, start + PULSE_EDGE_NS, start + PULSE_WIDTH_NS, start + PULSE_WIDTH_NS + PULSE_EDGE_NS)
        if index < BLOCK_PULSES:
            times = [f"{corner:g}n" for corner in corners]
            level = "{vddl*early}"
        else:
            # Move the late pulses 1 ms on while late is 0. Their corners cut the step even at zero
            # height, which cost a block run a tenth of its time points.
            times = [f"{{{corner:g}e-9 + (1 - late) * 1e-3}}" for corner in corners]
            level = "{vddl*late}"
        points.append(f"{times[0]} 0 {times[1]} {level} {times[2]} {level} {times[3]} 0")
    return "pwl(" + " ".join(points) + ")"


def counter_deck(work, header, netlist):
    """The counter rig with its pins, for the block runs and the transistor checks."""
    lines = [
        "Havlic counter block runs",
        f".include {header}",
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}",
        *block_includes(work, netlist, RIG_BLOCKS),
        include_line(work, ROOT / "benches/lib/counter.sp"),
        ".param t0=0 t1=0 t2=0 t3=0 early=0 late=0",
        ".option reltol=3e-4",
        "",
        "* pins",
        "vsupply vdd 0 {vdd}",
        "vlogic vddl 0 {vddl}",
        f"vpump pump_source 0 {pump_source()}",
        f"vrst rst_source 0 pwl(0 {{vddl}} {RESET_END_NS:g}n {{vddl}} {RESET_END_NS + PULSE_EDGE_NS:g}n 0)",
        "vrdsel rdsel_source 0 dc {vddl}",
        *(f"vtrim{bit} trim{bit}_source 0 dc {{t{bit}*vddl}}" for bit in range(4)),
        "",
        "* counter chain",
        "xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source",
        "+ int out iref vdd vddl 0 counter",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def counter_session(work, header, netlist):
    """Write the counter rig's deck, start its session and save the levels that the runs read."""
    (Path(work) / "counter.sp").write_text(counter_deck(work, header, netlist))
    session = Session(work, "counter.sp", "session.log")
    try:
        session.command(["save v(int) v(out)"], "saving the levels")
    except ModelError:
        session.close()
        raise
    return session


def after_ns(pulses):
    return FIRST_PULSE_NS + (pulses - 1) * PULSE_SPACING_NS + PULSE_WIDTH_NS + SETTLE_NS


def condition_lines(celsius, vdd, vddl, parameters=()):
    """Control lines that set the deck's parameters, supply and temperature for the next run."""
    return [
        *(f"alterparam {name}={value}" for name, value in parameters),
        f"alterparam vdd={vdd}",
        f"alterparam vddl={vddl}",
        "reset",
        f"option temp={celsius}",
    ]


def code_parameters(code, early, late):
    """Trim bits and pump pulse switches of the counter rig."""
    if code not in range(16):
        raise ModelError(f"{code} is not a trim code")
    return [*((f"t{bit}", code >> bit & 1) for bit in range(4)), ("early", early), ("late", late)]


def block_run_lines(code, celsius, vdd, vddl, pulses=BLOCK_PULSES):
    """Control lines that run one code with a number of pump pulses and echo its levels."""
    if pulses not in (BLOCK_PULSES, CHECK_PULSES):
        raise ModelError(f"the rig runs {BLOCK_PULSES} or {CHECK_PULSES} pulses, not {pulses}")
    after = after_ns(pulses)
    times = {"reset_int": ("int", RESET_READ_NS), "before_int": ("int", BEFORE_NS), "before_out": ("out", BEFORE_NS),
             "settling_out": ("out", after - SETTLED_CHECK_NS), "after_int": ("int", after), "after_out": ("out", after)}
    lines = condition_lines(celsius, vdd, vddl, code_parameters(code, 1, int(pulses == CHECK_PULSES)))
    lines.append(f"tran 1n {after + 5:g}n 0 {MAX_STEP_NS:g}n")
    lines += measure_lines(times)
    lines.append(echo_line(f"block {code} {pulses}", LEVELS))
    return lines


def reset_run_lines(code, celsius, vdd, vddl):
    """Control lines that run one code's block run up to its reset read and echo int there."""
    lines = condition_lines(celsius, vdd, vddl, code_parameters(code, 1, 0))
    lines.append(f"tran 1n {RESET_END_NS:g}n 0 {MAX_STEP_NS:g}n")
    lines += measure_lines({"reset_int": ("int", RESET_READ_NS)})
    lines.append(echo_line(f"reset {code}", RESET_LEVELS))
    return lines


def run_reset_level(session, code, celsius, vdd, vddl):
    """Run one code up to its reset read and return int there in volts."""
    text = session.command(reset_run_lines(code, celsius, vdd, vddl), f"running code {code} to its reset read")
    return parse_levels(text, f"reset {code}", RESET_LEVELS, f"the reset run of code {code}")["reset_int"]


def echo_line(tag, names):
    """Control line that echoes a tag and the levels of the names on one line."""
    return f"echo \"{tag} " + " ".join(f"$&level_{name}" for name in names) + "\""


def measure_lines(times):
    """Control lines that read each node at its time into level_NAME, which starts unset."""
    # The prefix keeps a level's name off the nodes, which a vector of the same name would hide.
    lines = []
    for name, (node, at) in times.items():
        lines += [f"let level_{name} = {UNSET:g}", f"meas tran level_{name} find v({node}) at={at:g}n"]
    return lines


def parse_levels(text, tag, names, what):
    """The numbers that a run echoed after its tag on one line, by name."""
    found = re.findall(rf"(?m)^{re.escape(tag)} (.*)$", text)
    if len(found) != 1:
        raise ModelError(f"{what} echoed {len(found)} level lines, not one")
    words = found[0].split()
    if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
        raise ModelError(f"{what} echoed a garbled level line: {found[0].strip()}")
    levels = dict(zip(names, map(float, words)))
    missed = [name for name, value in levels.items() if value <= UNSET + 1]
    if missed:
        raise ModelError(f"{what} found no value for {', '.join(missed)}")
    return levels


def parse_block_run(text, code, pulses):
    """The levels that one block run echoed, in volts."""
    return parse_levels(text, f"block {code} {pulses}", LEVELS, f"the run of code {code}")


def run_code(session, code, celsius, vdd, vddl, pulses=BLOCK_PULSES):
    """Run one code on the counter rig and return its levels and the step at out in mV."""
    text = session.command(block_run_lines(code, celsius, vdd, vddl, pulses), f"running code {code}")
    levels = parse_block_run(text, code, pulses)
    levels["step_mv"] = step_mv(levels, pulses)
    return levels


def step_mv(levels, pulses):
    """Mean step at out over the pulses, checked for a settled out and a rising staircase."""
    unsettled = abs(levels["after_out"] - levels["settling_out"]) * 1e3
    if unsettled > SETTLED_TOLERANCE_MV:
        raise ModelError(f"out still moved {unsettled:.3f} mV in the last {SETTLED_CHECK_NS:g} ns")
    step = (levels["after_out"] - levels["before_out"]) / pulses * 1e3
    if not step > 0:
        raise ModelError(f"out fell or stayed over {pulses} pump pulses ({step:.4f} mV a pulse)")
    return step


def measure_blocks(session, celsius, vdd, vddl, report=print):
    """Run the block codes and return their levels by code."""
    measured = {}
    for code in BLOCK_CODES:
        measured[code] = run_code(session, code, celsius, vdd, vddl)
        report(f"code {code} steps {measured[code]['step_mv']:.4f} mV at out over {BLOCK_PULSES} pulses")
    return measured


def hold_run_lines(code, celsius, vdd, vddl):
    """Control lines that hold int at its reset level with the pump pin low and echo its two reads."""
    lines = condition_lines(celsius, vdd, vddl, code_parameters(code, 0, 0))
    start, end = round(HOLD_START_NS / HOLD_MAX_STEP_NS), round(HOLD_END_NS / HOLD_MAX_STEP_NS)

    # linearize puts the trace on the tran's own step, 1 us, so index N reads N us.
    lines += [
        f"tran {HOLD_MAX_STEP_NS:g}n {HOLD_END_NS:g}n",
        "linearize v(int)",
        f"let level_start_s = time[{start}]",
        f"let level_end_s = time[{end}]",
        f"let level_start_int = v(int)[{start}]",
        f"let level_end_int = v(int)[{end}]",
        "let level_rise_int = level_end_int - level_start_int",
        echo_line(f"hold code {code}", HOLD_LEVELS),
    ]
    return lines


def droop_rate(text, code):
    """Droop in mV/us from the hold's echoed reads, positive where int falls."""
    what = f"the hold at code {code}"
    levels = parse_levels(text, f"hold code {code}", HOLD_LEVELS, what)

    # Check the reads' times and the rise against the two reads, to within their echoed digits
    for name, expected in (("start_s", HOLD_START_NS), ("end_s", HOLD_END_NS)):
        if abs(levels[name] * 1e9 - expected) > 1e-3:
            raise ModelError(f"{what} read int at {levels[name] * 1e9:g} ns, not {expected:g} ns")
    digits = 1e-5 * max(abs(levels["start_int"]), abs(levels["end_int"]))
    if abs(levels["rise_int"] - (levels["end_int"] - levels["start_int"])) > digits:
        raise ModelError(f"{what} echoed a rise of {levels['rise_int']:.6g} V between reads of "
                         f"{levels['start_int']:.6g} V and {levels['end_int']:.6g} V")
    return -levels["rise_int"] * 1e3 / ((HOLD_END_NS - HOLD_START_NS) * 1e-3)


def measure_droop(session, code, celsius, vdd, vddl, report=print):
    """Hold the counter rig and return its droop rate in mV/us."""
    start = session.cpu_seconds()
    rate = droop_rate(session.command(hold_run_lines(code, celsius, vdd, vddl), f"holding code {code}"), code)
    report(f"code {code} droops {rate:.3g} mV/us in a {(HOLD_END_NS - HOLD_START_NS) * 1e-3:g} us hold, "
           f"{session.cpu_seconds() - start:.1f} CPU-seconds")
    return rate


def condition_cards(celsius, vdd, vddl):
    """Deck lines that set the rails and the temperature over the header's own."""
    # ngspice keeps the last .param and .temp of a name, so the deck needs no reset to change them.
    return ["", "* rails and temperature of the run", f".param vdd={vdd:g} vddl={vddl:g}", f".temp {celsius:g}", ""]


def check_temperature(text, celsius, what):
    """Check that every analysis that a run printed ran at the temperature asked for."""
    found = [float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)]
    if not found:
        raise ModelError(f"{what} printed no analysis temperature")
    off = [value for value in found if abs(value - celsius) > CONDITION_TOLERANCE]
    if off:
        raise ModelError(f"{what} ran at {off[0]:g} C, not {celsius:g} C")


def frontend_deck(work, header, netlist, celsius, vdd, vddl):
    """The front-end rig with one photon in an open gate."""
    lines = [
        "Havlic front end with one photon",
        f".include {header}",
        *condition_cards(celsius, vdd, vddl),
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}",
        *block_includes(work, netlist, FRONTEND_BLOCKS),
        include_line(work, ROOT / "benches/lib/spad.sp"),
        include_line(work, ROOT / "benches/lib/prescaler_cosim.sp"),
        include_line(work, ROOT / "benches/lib/frontend.sp"),
        "",
        "* one photon in an open gate",
        f"vphoton photon 0 pulse(0 1 {PHOTON_NS:g}n 20p 20p 50p 1u 1)",
        f"vgate gate_source 0 pwl(0 0 {GATE_OPEN_NS:g}n 0 {GATE_OPEN_NS + PULSE_EDGE_NS:g}n {{vddl}})",
        "",
        "* pins",
        include_line(work, ROOT / "benches/lib/frontend_pins.sp"),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frontend_run_lines(vdd, vddl):
    """Control lines that fire the photon and echo the rails and the times of its events."""
    events = {
        "avalanche_start": "v(xrig.xspad.avalanche)=0.5 rise=1",
        "sense_release": f"v(xrig.xoneshot.sensed)={vdd / 2:g} rise=1 from={PHOTON_NS + 1:g}n",
        "fire_rise": f"v(xrig.fire)={vddl / 2:g} rise=1 from={PHOTON_NS:g}n",
        "fire_fall": f"v(xrig.fire)={vddl / 2:g} fall=1 from={PHOTON_NS:g}n",
    }
    lines = ["save vdd vddl xrig.xspad.avalanche xrig.xoneshot.sensed xrig.fire",
             f"tran {FRONTEND_MAX_STEP_NS:g}n {FRONTEND_STOP_NS:g}n"]
    lines += measure_lines({"supply": ("vdd", SUPPLY_READ_NS), "supply_low": ("vddl", SUPPLY_READ_NS)})
    for name, condition in events.items():
        lines += [f"let level_{name} = {UNSET:g}", f"meas tran level_{name} when {condition}"]
    lines.append(echo_line("photon events", FRONTEND_LEVELS))
    return lines


def frontend_times(text, vdd, vddl):
    """Dead time and photon pulse in ns from the photon's echoed events, as the pulse bench takes them."""
    events = parse_levels(text, "photon events", FRONTEND_LEVELS, "the front-end run")

    # Check that the rails are the ones asked for
    for name, asked in (("supply", vdd), ("supply_low", vddl)):
        if abs(events[name] - asked) > CONDITION_TOLERANCE:
            raise ModelError(f"the front-end run had {name} at {events[name]:g} V, not {asked:g} V")

    times = {"dead_ns": (events["sense_release"] - events["avalanche_start"]) * 1e9,
             "pulse_ns": (events["fire_fall"] - events["fire_rise"]) * 1e9}
    for name, value in times.items():
        if not value > 0:
            raise ModelError(f"the front-end run gave {name} {value:.4g}, which is no duration")
    return times


def noise_bench(path=NOISE_BENCH):
    """The noise bench's netlist lines and control lines, without its title."""
    lines = Path(path).read_text().splitlines()
    marks = [line.strip().lower() for line in lines]
    if marks.count(".control") != 1 or marks.count(".endc") != 1 or marks.index(".endc") < marks.index(".control"):
        raise ModelError(f"{path} holds no single .control section")
    start, end = marks.index(".control"), marks.index(".endc")
    return lines[1:start] + lines[end + 1:], lines[start + 1:end]


def noise_deck(work, header, netlist, celsius, vdd, vddl):
    """The noise bench's circuit with the bench's header and netlist."""
    circuit, _ = noise_bench()
    lines = [
        "Havlic noise runs",
        f".include {header}",
        *condition_cards(celsius, vdd, vddl),
        f".include {netlist}",
        f".include {Path(os.environ['PDK_ROOT']) / KIT_CELLS}",
        *block_includes(work, netlist, NOISE_BLOCKS),
        *circuit,
    ]
    return "\n".join(lines) + "\n"


def noise_figures(folder, celsius):
    """step_noise_mv and ktc_mv from the noise runs' spectra, by scripts/noise_estimate.py's estimate."""
    try:
        estimate = noise_estimate.estimate(folder, celsius)
    except noise_estimate.NoiseError as problem:
        raise ModelError(f"the noise estimate failed: {problem}") from None
    return {"step_noise_mv": estimate["pump_mv"] / math.sqrt(noise_estimate.PULSES), "ktc_mv": estimate["ktc_mv"]}


def circuit_figures(work, header, netlist, celsius, vdd, vddl, report=print):
    """Noise and front-end figures from their own circuits, in a session of their own."""
    work = Path(work)
    (work / "noise_run.sp").write_text(noise_deck(work, header, netlist, celsius, vdd, vddl))
    (work / "frontend_run.sp").write_text(frontend_deck(work, header, netlist, celsius, vdd, vddl))

    # Clear the spectra, so a run that writes none can't pass on an older one
    for name in NOISE_SPECTRA:
        (work / name).unlink(missing_ok=True)

    with Session(work, "noise_run.sp", "circuits.log") as session:
        # Go straight to gmin stepping for each operating point
        # The direct Newton attempt fails on both circuits before gmin stepping finds the point. Skipping
        # it gave the same figures at tt for a quarter less time.
        session.command(["option noopiter"], "setting the operating point's search")

        # Run the noise bench's .noise runs and its estimate, timed from loading its circuit
        _, control = noise_bench()
        check_temperature(session.command(control, "running the noise bench's .noise runs"), celsius, "the noise runs")
        figures = noise_figures(work, celsius)
        report(f"the noise runs give {figures['step_noise_mv']:.4f} mV a step and {figures['ktc_mv']:.4f} mV kTC, "
               f"{session.cpu_seconds():.1f} CPU-seconds")

        # Fire one photon through the front end
        start = session.cpu_seconds()
        session.command(["source frontend_run.sp"], "loading the front end")
        text = session.command(frontend_run_lines(vdd, vddl), "firing the photon")
        check_temperature(text, celsius, "the front-end run")
        figures.update(frontend_times(text, vdd, vddl))
        report(f"the front end gives a dead time of {figures['dead_ns']:.3f} ns and a pulse of "
               f"{figures['pulse_ns']:.3f} ns, {session.cpu_seconds() - start:.1f} CPU-seconds")
    return figures


def measure_die(sessions, work, header, netlist, celsius, vdd, vddl, hold_code, report=print):
    """Block runs, a hold and the noise and front-end runs at one condition.

    Returns the counter session, which stays open for the bench's own runs on the same die, the block
    levels by code, the measured figures and the block runs' CPU-seconds.
    """
    # Block runs and a hold on the counter rig
    session = sessions.enter_context(counter_session(work, header, netlist))
    start = session.cpu_seconds()
    measured = measure_blocks(session, celsius, vdd, vddl, report=report)
    block_cpu = session.cpu_seconds() - start
    report(f"the block runs took {block_cpu:.1f} CPU-seconds")
    droop = measure_droop(session, hold_code, celsius, vdd, vddl, report=report)

    # Noise and front end in their own circuits at the same condition
    figures = circuit_figures(work, header, netlist, celsius, vdd, vddl, report=report)
    figures["droop_mv_per_us"] = droop
    return session, measured, figures, block_cpu


def extract_parameters(measured, figures, vdd, seed, pulses=BLOCK_PULSES, cap_pf=CAP_PF):
    """The model's parameters from the block runs' levels and the measured figures."""
    absent = [code for code in BLOCK_CODES if code not in measured]
    if absent:
        raise ModelError(f"no block run for code {', '.join(map(str, absent))}")
    for code in BLOCK_CODES:
        for name in LEVELS:
            value = measured[code].get(name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"code {code} has no finite {name}")
    steps = {code: step_mv(measured[code], pulses) for code in BLOCK_CODES}
    base = measured[0]

    # Charges from the steps at out
    parameters = {"charge_main_fc": cap_pf * steps[0]}
    for group in range(4):
        parameters[f"charge_group_fc{group}"] = cap_pf * (steps[1 << group] - steps[0])
    parameters["cap_pf"] = cap_pf
    parameters["int_max_v"] = vdd - HEADROOM_V

    # Reset level, pedestal and buffer shift from the run of code 0
    parameters["vrst_v"] = base["reset_int"]
    parameters["reset_pedestal_mv"] = (base["before_int"] - base["reset_int"]) * 1e3
    parameters["buffer_shift_v"] = base["before_out"] - base["before_int"]

    # Measured figures and the seed
    if sorted(figures) != sorted(FIGURES):
        raise ModelError(f"the measured figures are {sorted(figures)}, not {sorted(FIGURES)}")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the measured {name} is not a finite number")
    parameters.update(figures)
    parameters["seed"] = seed
    if set(parameters) != set(PARAMETER_ORDER):
        raise ModelError(f"the parameters differ from the model's list: {sorted(set(parameters) ^ set(PARAMETER_ORDER))}")
    return parameters


def parameter_text(parameters, title):
    """A parameter file as the model reads it, one 'name = number' a line."""
    lines = [f"# {title}", ""]
    for name in PARAMETER_ORDER:
        value = parameters[name]
        lines.append(f"{name} = {value:d}" if name == "seed" else f"{name} = {value:.6g}")
    return "\n".join(lines) + "\n"


def model_seed():
    """The sample's seed, or 1 at a corner without mismatch."""
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return 1
    if not re.fullmatch(r"\d+", seed) or int(seed) < 1:
        raise ModelError(f"SIGNOFF_SEED is {seed!r}, not a whole number from 1")
    return int(seed)


def build_model(work):
    """Compile the model with the procedure bench in Icarus."""
    image = Path(work) / "procedure.vvp"
    sources = [ROOT / "rtl/prescaler.sv", ROOT / "rtl/havlic_model.sv", ROOT / "tests/model/trim_procedure.sv"]

    # Find the model's pins, which the bench includes from tests/havlic_model_pins.svh
    includes = ["-I", str(ROOT / "tests")]
    done = subprocess.run(["iverilog", "-g2012", *includes, "-o", str(image), *map(str, sources)], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not build: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def run_image(image, parameters_path, log_path, plusargs):
    """Run the procedure bench on the model with its plusargs and return what it printed."""
    command = ["vvp", "-n", str(image), f"+params={parameters_path}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    Path(log_path).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise ModelError(f"the model stopped, see {log_path}")
    return done.stdout


def run_model(image, parameters_path, log_path, code):
    """Inject 64 photons at one code, as the model bench does, and return the code's step."""
    text = run_image(image, parameters_path, log_path, [f"+code={code}"])
    return parse_model_output(text, code)


def run_procedure(image, parameters_path, log_path, seed):
    """Run the tester's procedure under the seeded light and return its steps, chosen code and exposures."""
    text = run_image(image, parameters_path, log_path, [f"+seed={seed}"])
    steps, chosen = parse_model_output(text)
    return steps, chosen, parse_exposures(text)


# Lines of the procedure bench, one of each a code
STEP_LINE = re.compile(rf"trim procedure: code (\d+) step ({NUMBER}) mV")
EXPOSURE_LINE = re.compile(rf"trim procedure: code (\d+) read ({NUMBER}) us apart, (\d+) photons, (\d+) lost in the dead time")


def code_lines(text, pattern):
    """The matches of one kind of code line, checking that every code line is of a known kind."""
    matches = []
    for line in text.splitlines():
        if not line.startswith("trim procedure: code "):
            continue
        if not (STEP_LINE.fullmatch(line.strip()) or EXPOSURE_LINE.fullmatch(line.strip())):
            raise ModelError(f"the procedure printed a garbled code line: {line.strip()}")
        match = pattern.fullmatch(line.strip())
        if match:
            matches.append(match)
    return matches


def parse_model_output(text, code=None):
    """Steps by code and the chosen code that the procedure bench printed."""
    steps = {int(match[1]): float(match[2]) for match in code_lines(text, STEP_LINE)}
    expected = list(range(16)) if code is None else [code]
    if sorted(steps) != expected or not all(math.isfinite(step) for step in steps.values()):
        raise ModelError(f"the procedure printed steps for codes {sorted(steps)}, not {expected}")
    chosen = re.findall(r"(?m)^chosen_code = (\d+)\s*$", text)
    if code is None and len(chosen) != 1:
        raise ModelError("the procedure printed no chosen code")
    return steps, int(chosen[0]) if code is None else code


def parse_exposures(text):
    """Time between the reads in us, photons sent and photons lost of each code's exposure."""
    exposures = {}
    for match in code_lines(text, EXPOSURE_LINE):
        exposure = {"span_us": float(match[2]), "photons": int(match[3]), "lost": int(match[4])}
        if not exposure["span_us"] > 0 or exposure["lost"] > exposure["photons"]:
            raise ModelError(f"the procedure printed an impossible exposure: {match[0]}")
        exposures[int(match[1])] = exposure
    if sorted(exposures) != list(range(16)):
        raise ModelError(f"the procedure printed exposures for codes {sorted(exposures)}, not 0 to 15")
    return exposures


def nearest_code(steps, target=TARGET_MV):
    """The code whose step lies nearest the target, the lower code on a tie."""
    if sorted(steps) != list(range(16)):
        raise ModelError(f"steps for codes {sorted(steps)}, not 0 to 15")
    if not all(isinstance(step, (int, float)) and math.isfinite(step) for step in steps.values()):
        raise ModelError("a step is not a finite number")
    return min(range(16), key=lambda code: (abs(steps[code] - target), code))


def child_cpu_seconds():
    """CPU time of this process and every child that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(name, measure):
    """Run a bench's measure, close the sessions that it opened, and print its figures or its failure.

    measure takes an ExitStack, enters each session that it opens, and returns its figures by name.
    """
    with contextlib.ExitStack() as sessions:
        try:
            figures = measure(sessions)
        except ModelError as problem:
            print(f"{name} failed: {problem}", file=sys.stderr)
            return 1

    # Print whole numbers as they are and the rest to six digits, then the CPU time with the sessions'
    for figure, value in figures.items():
        print(f"{figure} = {value:d}" if isinstance(value, int) else f"{figure} = {value:.6g}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0
