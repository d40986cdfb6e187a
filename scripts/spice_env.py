#!/usr/bin/env python3
"""Corner header, bench files and .spiceinit for runs made outside signoff."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# crossings that the specification's ranges allow, outside the locked corners
CROSSED = {
    "slow_cold": {"process": "ss", "temp": -40, "vdd": 0.665,
                  "params": {"res_scale": 1.15, "cap_scale": 1.15, "wire_scale": 1.0}},
    "fast_hot_low": {"process": "ff", "temp": 105, "vdd": 0.665,
                     "params": {"res_scale": 0.85, "cap_scale": 0.85, "wire_scale": 1.0}},
    "slow_fast_passives": {"process": "ss", "temp": 105, "vdd": 0.665,
                           "params": {"res_scale": 0.85, "cap_scale": 0.85, "wire_scale": 1.0}},
    "fast_slow_passives": {"process": "ff", "temp": -40, "vdd": 0.735,
                           "params": {"res_scale": 1.15, "cap_scale": 1.15, "wire_scale": 1.0}},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    return pathlib.Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(name, temp=None, params=None, vdd=None):
    """Corner header as signoff writes it, for a locked corner or a crossed one."""
    table = {**corners(), **CROSSED}
    if name not in table:
        raise KeyError(f"unknown corner {name}")
    corner = table[name]
    values = dict(corner.get("params", {}))
    values.update(params or {})
    lines = [f"* {name}",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODEL_FILES[corner['process']]}",
             ".option seed=1",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def header_vdd(header):
    """Supply voltage that a corner header sets with .param vdd."""
    found = re.search(r"^\.param vdd=([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
    if not found:
        raise ValueError(f"no vdd in {header}")
    return float(found.group(1))


PARAMS = ("res_scale", "cap_scale", "wire_scale")


def header_corner(header):
    """Model file, temperature, supply and scale parameters that a corner header sets."""
    text = pathlib.Path(header).read_text()
    found = {}
    model = re.search(r"^\.include\s+\"?(\S+?\.pm)\"?\s*$", text, re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)\s*$", text, re.M)
    if not model or not temp:
        raise ValueError(f"no model file or temperature in {header}")
    found["model"] = pathlib.Path(model.group(1)).name
    found["temp"] = float(temp.group(1))
    found["vdd"] = header_vdd(header)
    for name in PARAMS:
        value = re.search(rf"^\.param {name}=([0-9.eE+-]+)\s*$", text, re.M)
        if not value:
            raise ValueError(f"no {name} in {header}")
        found[name] = float(value.group(1))
    return found


def check_corner(header, environ=None):
    """Print the corner a bench runs and refuse a header that disagrees with signoff's variables.

    Kind models does not check that a corner reached the deck, so each bench compares the
    header it includes with SIGNOFF_PROCESS, _TEMP, _VDD and the scale parameters. Outside
    signoff (no SIGNOFF_PROCESS) only the print is made.
    """
    environ = os.environ if environ is None else environ
    found = header_corner(header)
    print("corner: model {model}, temp {temp:g} C, vdd {vdd:g} V, res_scale {res_scale:g}, "
          "cap_scale {cap_scale:g}, wire_scale {wire_scale:g}".format(**found), flush=True)
    if "SIGNOFF_PROCESS" not in environ:
        return found
    wanted = {"model": MODEL_FILES.get(environ["SIGNOFF_PROCESS"], "?"),
              "temp": environ.get("SIGNOFF_TEMP"), "vdd": environ.get("SIGNOFF_VDD")}
    wanted.update({name: environ.get(f"SIGNOFF_{name.upper()}") for name in PARAMS})
    wrong = []
    for name, value in wanted.items():
        if name == "model":
            same = value == found[name]
        else:
            try:
                same = abs(float(value) - found[name]) <= 1e-9 * max(1.0, abs(found[name]))
            except (TypeError, ValueError):
                same = False
        if not same:
            wrong.append(f"{name} {found[name]} in the header, {value} from signoff")
    if wrong:
        raise ValueError("corner disagrees: " + "; ".join(wrong))
    return found


def run_counted(command, cwd, log_path):
    """Run one simulator process to a log and return its exit code and its own CPU seconds.

    The CPU time comes from the kernel's accounting of that one child (wait4), so runs made
    side by side in other processes do not add to it.
    """
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def bench_files(corner, temp, out, blocks):
    """Run folder, corner header and cell netlist of a command bench, as resolved paths.

    Under signoff they are the ones its environment names (SIGNOFF_DIR, SIGNOFF_HEADER,
    SIGNOFF_NETLIST). In a run by hand, out names the folder, and the header of the named
    corner and an include of each block are written there.
    """
    if "SIGNOFF_DIR" in os.environ:
        return tuple(pathlib.Path(os.environ[name]).resolve()
                     for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not out:
        raise SystemExit("--out is needed outside signoff")
    return write_corner_files(out, corner, temp, blocks)


def write_corner_files(out, corner, temp, blocks):
    """Header of the named corner and an include of each block, written into out."""
    run_dir = pathlib.Path(out).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header_path, netlist = run_dir / "header.spice", run_dir / "cells.spice"
    header_path.write_text(header(corner, temp))
    netlist.write_text("".join(f'.include "{ROOT / "circuits" / (name + ".sp")}"\n' for name in blocks))
    return run_dir, header_path, netlist


def spiceinit(folder):
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    path = pathlib.Path(folder) / ".spiceinit"
    path.write_text(f"set num_threads=1\nosdi {osdi}\n")
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="a locked corner or one of " + ", ".join(CROSSED))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--blocks", nargs="*", default=[])
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    run_dir, _, _ = write_corner_files(args.out, args.corner, args.temp, args.blocks)
    spiceinit(run_dir)


if __name__ == "__main__":
    main()
