#!/usr/bin/env python3
"""Trim search on the transistors, one mismatch sample per ngspice session."""
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_MV = 15.0
CODES = 16
PULSES = 8
STARTS_NS = [500 + 100 * k for k in range(PULSES)]
RESET_END_US = 0.3
BEFORE_US = 0.48
AFTER_US = 1.42
STOP_US = 1.43


def pump_pwl():
    points = ["0 0"]
    for start in STARTS_NS:
        points.append(f"{start}n 0 {start + 0.1}n {{vddl}} {start + 10}n {{vddl}} {start + 10.1}n 0")
    return "pwl(" + " ".join(points) + ")"


def simulate(kind, indent):
    """Control lines that run the code in $code and print its step."""
    lines = f"""* Set the trim bits of $code and run {PULSES} pulses.
let bits = $code
let b0 = bits - 2 * floor(bits / 2)
let b1 = floor(bits / 2) - 2 * floor(bits / 4)
let b2 = floor(bits / 4) - 2 * floor(bits / 8)
let b3 = floor(bits / 8)
alterparam t0 = $&b0
alterparam t1 = $&b1
alterparam t2 = $&b2
alterparam t3 = $&b3
reset
option temp=$temperature
tran 1n {STOP_US}u
let first = -1
let last = -1
meas tran first find v(out) at={BEFORE_US}u
meas tran last find v(out) at={AFTER_US}u
if first < 0 or last < 0
  echo "error: measure failed at code $code"
  quit
end
let step = (last - first) / {PULSES} * 1000
echo "{kind} $code $&step"
"""
    return "\n".join(indent + line for line in lines.splitlines())


def control(corner_temp, corner_vdd, corner_vddl):
    check = f"""
* Check the chosen code at the corner's own temperature and supply.
alterparam vdd={corner_vdd}
alterparam vddl={corner_vddl}
set temperature = {corner_temp}
set code = $chosen
{simulate("corner", "")}"""

    # Reuse the nominal run where the corner holds the trim conditions.
    if (float(corner_temp), float(corner_vdd), float(corner_vddl)) == (27.0, 3.3, 1.2):
        check = (
            "\n* The corner holds the trim conditions, so its step is the nominal one.\n"
            'echo "corner $chosen $chosen_step"'
        )
    return f"""
.control
set num_threads=1
save v(out)

* Bisect the monotonic code at 27 C and nominal supply.
alterparam vdd=3.3
alterparam vddl=1.2
set temperature = 27
set low = 0
set high = {CODES - 1}
set low_step = -1000
set high_step = -1000
repeat 4
  if $high - $low > 1
    let middle = floor(($low + $high) / 2)
    set code = "$&middle"
{simulate("nominal", "    ")}
    if step < {TARGET_MV}
      set low = $code
      set low_step = "$&step"
    else
      set high = $code
      set high_step = "$&step"
    end
  end
end

* Run an end of the last interval that the bisection never reached.
if $low_step < -999
  set code = $low
{simulate("nominal", "  ")}
  set low_step = "$&step"
end
if $high_step < -999
  set code = $high
{simulate("nominal", "  ")}
  set high_step = "$&step"
end

* Keep the nearer of the two.
set chosen = $high
set chosen_step = $high_step
if abs($low_step - {TARGET_MV}) <= abs($high_step - {TARGET_MV})
  set chosen = $low
  set chosen_step = $low_step
end
{check}
.endc
"""


def deck(header, netlist, control_lines):
    root = Path.cwd()
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    blocks = [root / "circuits" / f"{name}.sp" for name in ("havlic_bias", "havlic_buffer", "havlic_ls_up")]
    others = "\n".join(f".include {path}" for path in [cells, *blocks, root / "benches/lib/counter.sp"])
    return f"""Havlic trim search
.include {header}
.include {netlist}
{others}
.param t0=0 t1=0 t2=0 t3=0
.option reltol=1e-4

vsupply vdd 0 {{vdd}}
vlogic vddl 0 {{vddl}}
vpump pump_source 0 {pump_pwl()}
vrst rst_source 0 pwl(0 {{vddl}} {RESET_END_US}u {{vddl}} {RESET_END_US + 0.0001}u 0)
vrdsel rdsel_source 0 dc {{vddl}}
vtrim0 trim0_source 0 dc {{t0*vddl}}
vtrim1 trim1_source 0 dc {{t1*vddl}}
vtrim2 trim2_source 0 dc {{t2*vddl}}
vtrim3 trim3_source 0 dc {{t3*vddl}}
xcounter pump_source rst_source rdsel_source trim0_source trim1_source trim2_source trim3_source
+ int out iref vdd vddl 0 counter
{control_lines}
.end
"""


def run_session(work, name, text):
    """Run one ngspice session in work, echo each step as it comes, and return its output or None."""
    (work / f"{name}.sp").write_text(text)
    lines = []
    with subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if re.match(r"^[a-z]+ [0-9.eE+]+ [-0-9.eE+]+$", line.strip()):
                kind, code, value = line.split()
                print(f"{name}: {kind} code {round(float(code))} gives {float(value):.3f} mV", flush=True)
    output = "".join(lines)
    (work / f"{name}.log").write_text(output)
    if process.returncode != 0 or re.search(r"^error", output, re.M | re.I):
        print(f"{name}: ngspice failed, see {name}.log", file=sys.stderr)
        return None
    return output


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    temp = os.environ["SIGNOFF_TEMP"]
    vdd = os.environ["SIGNOFF_VDD"]
    vddl = os.environ.get("SIGNOFF_VDDL", "1.2")
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, check at {temp} C, {vdd} V, {vddl} V", flush=True)
    output = run_session(work, "trim", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            control(temp, vdd, vddl)))
    if output is None:
        return 1

    nominal, corner = {}, {}
    for kind, code, value in re.findall(r"^(nominal|corner) ([0-9.eE+]+) ([-0-9.eE+]+)", output, re.M):
        (nominal if kind == "nominal" else corner)[round(float(code))] = float(value)
    if len(corner) != 1 or len(nominal) < 2:
        print("trim search: the session printed too few steps", file=sys.stderr)
        return 1

    # Check that the simulated codes climb, as the bisection assumes.
    ordered = [nominal[code] for code in sorted(nominal)]
    if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
        print(f"trim search: the step does not climb with the code: {nominal}", file=sys.stderr)
        return 1

    # Check that the session kept the nearer of the two codes that bracket the target.
    code = next(iter(corner))
    below = max((c for c in nominal if nominal[c] < TARGET_MV), default=None)
    above = min((c for c in nominal if nominal[c] >= TARGET_MV), default=None)
    expected = above if below is None else below
    if below is not None and above is not None and abs(nominal[above] - TARGET_MV) < abs(nominal[below] - TARGET_MV):
        expected = above
    if code != expected:
        print(f"trim search: the corner run checked code {code}, not the nearer code {expected}", file=sys.stderr)
        return 1
    print(f"trim search: {len(nominal) + (0 if corner[code] == nominal.get(code) else 1)} simulations")
    print(f"code = {code}")
    print(f"step_nominal_mv = {nominal[code]:.4f}")
    print(f"step_mv = {corner[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
