#!/usr/bin/env python3
"""Trim search on the transistors, one mismatch sample per ngspice session."""
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_MV = 15.0
STARTS_NS = [1500 + 200 * k for k in range(8)]


def pump_pwl():
    points = ["0 0"]
    for start in STARTS_NS:
        points.append(f"{start}n 0 {start + 0.1}n {{vddl}} {start + 10}n {{vddl}} {start + 10.1}n 0")
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, corner_temp, corner_vdd, corner_vddl):
    root = Path.cwd()
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    others = "\n".join(f".include {path}" for path in
                       [cells] + [root / "circuits" / f"{name}.sp" for name in ("havlic_bias", "havlic_buffer", "havlic_ls_up")])
    codes = " ".join(str(code) for code in range(16))
    return f"""Havlic trim search
.include {header}
.include {netlist}
{others}
.param t0=0 t1=0 t2=0 t3=0

vsupply vdd 0 {{vdd}}
vlogic vddl 0 {{vddl}}
isink iref 0 dc 1u
rsink iref 0 1g
vpump pump_in 0 {pump_pwl()}
vrst rst_in 0 pwl(0 {{vddl}} 1u {{vddl}} 1.0001u 0)
vrdsel rdsel_in 0 dc {{vddl}}
vtrim0 trim0_in 0 dc {{t0*vddl}}
vtrim1 trim1_in 0 dc {{t1*vddl}}
vtrim2 trim2_in 0 dc {{t2*vddl}}
vtrim3 trim3_in 0 dc {{t3*vddl}}
xbpump pump pump_in vddl 0 sg13g2_buf_1
xbrst rst rst_in vddl 0 sg13g2_buf_1
xbrdsel rdsel rdsel_in vddl 0 sg13g2_buf_1
xbtrim0 trim0 trim0_in vddl 0 sg13g2_buf_1
xbtrim1 trim1 trim1_in vddl 0 sg13g2_buf_1
xbtrim2 trim2 trim2_in vddl 0 sg13g2_buf_1
xbtrim3 trim3 trim3_in vddl 0 sg13g2_buf_1
xlpump pump pump_h pump_hb vdd vddl 0 havlic_ls_up
xlrst rst rst_h rst_hb vdd vddl 0 havlic_ls_up
xlrdsel rdsel rdsel_h rdsel_hb vdd vddl 0 havlic_ls_up
xltrim0 trim0 trim_h0 trim_hb0 vdd vddl 0 havlic_ls_up
xltrim1 trim1 trim_h1 trim_hb1 vdd vddl 0 havlic_ls_up
xltrim2 trim2 trim_h2 trim_hb2 vdd vddl 0 havlic_ls_up
xltrim3 trim3 trim_h3 trim_hb3 vdd vddl 0 havlic_ls_up
xbias vbp iq isense vcas vrst vdd 0 havlic_bias
xcore int iref vbp vcas vrst pump_h pump_hb rst_h trim_h0 trim_h1 trim_h2 trim_h3 trim_hb0 trim_hb1 trim_hb2 trim_hb3 vdd 0 havlic_core
xbuffer int out vbp rdsel_h rdsel_hb vdd 0 havlic_buffer
xquench_diode iq iq 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_diode isense isense 0 0 sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cline out 0 2p

.control
set num_threads=1
save v(out)

* Sweep every code at 27 C and nominal supply, and keep the one nearest the target.
set chosen = 0
set chosen_error = 1000
alterparam vdd=3.3
alterparam vddl=1.2
option temp=27
foreach code {codes}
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
  tran 1n 3.4u
  let first = -1
  let last = -1
  meas tran first find v(out) at=1.45u
  meas tran last find v(out) at=3.35u
  if first < 0 or last < 0
    echo "error: measure failed at code $code"
  else
    let step = (last - first) / 8 * 1000
    echo "nominal $code $&step"
    let miss = abs(step - {TARGET_MV})
    if miss < $chosen_error
      set chosen = $code
      set chosen_error = "$&miss"
    end
  end
end

* Check the chosen code at the corner's own temperature and supply.
alterparam vdd={corner_vdd}
alterparam vddl={corner_vddl}
option temp={corner_temp}
let bits = $chosen
let b0 = bits - 2 * floor(bits / 2)
let b1 = floor(bits / 2) - 2 * floor(bits / 4)
let b2 = floor(bits / 4) - 2 * floor(bits / 8)
let b3 = floor(bits / 8)
alterparam t0 = $&b0
alterparam t1 = $&b1
alterparam t2 = $&b2
alterparam t3 = $&b3
reset
tran 1n 3.4u
let first = -1
let last = -1
meas tran first find v(out) at=1.45u
meas tran last find v(out) at=3.35u
if first < 0 or last < 0
  echo "error: measure failed at the corner"
else
  let step = (last - first) / 8 * 1000
  echo "corner $chosen $&step"
end
.endc
.end
"""


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    temp = os.environ["SIGNOFF_TEMP"]
    vdd = os.environ["SIGNOFF_VDD"]
    vddl = os.environ.get("SIGNOFF_VDDL", "1.2")
    print(f"trim search at {os.environ.get('SIGNOFF_CORNER', '?')}, check at {temp} C, {vdd} V, {vddl} V", flush=True)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp, vdd, vddl)
    (work / "trim.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=work, capture_output=True, text=True)
    (work / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        print("trim search: ngspice failed, see trim.log", file=sys.stderr)
        return 1

    nominal, corner = {}, {}
    for kind, code, value in re.findall(r"^(nominal|corner) (\d+) ([-0-9.eE+]+)", result.stdout, re.M):
        (nominal if kind == "nominal" else corner)[int(code)] = float(value)
    if sorted(nominal) != list(range(16)) or len(corner) != 1:
        print("trim search: a code is missing from the sweep", file=sys.stderr)
        return 1

    code = min(range(16), key=lambda c: abs(nominal[c] - TARGET_MV))
    if code not in corner:
        print("trim search: the corner run checked another code", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"step_nominal_mv = {nominal[code]:.4f}")
    print(f"step_mv = {corner[code]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
