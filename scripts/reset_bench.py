"""Reset test of rx_logic in Icarus: output bits unknown from the falling edge of rst_n on."""
import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_test.sv"
CLOCKS = ("running", "stopped")


class LogError(ValueError):
    pass


def parse_log(text):
    """Checked bits, unknown bit names and check count from one reset_test log."""
    lines = text.splitlines()
    if "RESET_TEST_DONE" not in lines:
        raise LogError("the reset test did not run to its end")
    fields = {}
    unknown = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("CHECKED_BITS", "UNKNOWN_BITS", "CHECKS"):
            if words[0] in fields:
                raise LogError(f"{words[0]} appears twice")
            try:
                fields[words[0]] = int(words[1])
            except ValueError as error:
                raise LogError(f"garbled line: {line}") from error
        elif words and words[0] == "UNKNOWN":
            if len(words) != 2:
                raise LogError(f"garbled line: {line}")
            unknown.append(words[1])
    missing = {"CHECKED_BITS", "UNKNOWN_BITS", "CHECKS"} - set(fields)
    if missing:
        raise LogError(f"missing from the log: {', '.join(sorted(missing))}")
    if fields["UNKNOWN_BITS"] != len(unknown):
        raise LogError("the unknown count disagrees with the bits listed")
    if fields["CHECKS"] <= 0 or fields["CHECKED_BITS"] <= 0:
        raise LogError("no output was checked")
    return {"checked_bits": fields["CHECKED_BITS"], "unknown": unknown, "checks": fields["CHECKS"]}


def read_log(path):
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from error
    return parse_log(text)


def combine(results):
    """Bits unknown in any run, and the bits that every run checked."""
    if not results:
        raise LogError("no reset run")
    unknown = sorted(set().union(*(result["unknown"] for result in results)))
    return {"unknown_bits": len(unknown), "checked_bits": min(result["checked_bits"] for result in results),
            "unknown": unknown}


def run(out):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    binary = out / "reset_test.vvp"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), *map(str, sources)],
                           capture_output=True, text=True)
    (out / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogError(f"iverilog failed:\n{build.stderr}")
    results = []
    for clock in CLOCKS:
        log = out / f"reset_{clock}.log"
        with open(log, "w") as handle:
            subprocess.run(["vvp", "-n", str(binary), f"+clock={clock}"], stdout=handle,
                           stderr=subprocess.STDOUT, timeout=600)
        results.append(read_log(log))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return combine(results), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/reset", help="run folder, when run outside signoff")
    args = parser.parse_args()
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.out)) / "run"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    try:
        result, cpu = run(out)
    except (LogError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in result["unknown"]:
        print(f"unknown: {name}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"unknown_bits = {result['unknown_bits']}")
    print(f"checked_bits = {result['checked_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
