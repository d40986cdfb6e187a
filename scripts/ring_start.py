#!/usr/bin/env python3
"""Ring start bench: the ring from its latched state, set going by the start input.

Sixteen inverters in one loop form an even loop, so the ring can rest with both outputs of
every stage equal and the stages alternating, in either of two polarities. Each run sets one
of those states as the initial condition (no differential one), holds start high from time 0,
releases it and measures the ring afterwards. The runs cover both polarities at the fastest
setting (band 7, fine 0: the strongest pull-down that start must not fight) and the slowest
(band 0, fine 127), with the phase buffers and their clock lines as loads. A control run
with start held low shows whether the latched state holds without it; it gates nothing.

Prints, for the worst run:
  low_ghz       lowest ring frequency after release; 0 where a run did not oscillate
  opposite_pct  smallest share of time after release that ph0 and ph8 stand on opposite
                sides of vdd/2; 0 for a ring that rests with equal outputs
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from scripts import char_ring, rxbench, spice_env, transmitter, waves  # noqa: E402

SETTINGS = ((7, 0), (0, 127))
POLARITIES = (0, 1)
RELEASE_PS = 300.0
EDGE_PS = 20.0
WINDOW_PS = (1000.0, 3000.0)
MAX_STEP_PS = 2.0


def latched_state(vdd, polarity):
    """Node voltages of the latched ring: even phases high for polarity 0, odd for 1."""
    if polarity not in POLARITIES:
        raise ValueError(f"unknown polarity {polarity}")
    return {f"ph{k}": (vdd if (k + polarity) % 2 == 0 else 0.0) for k in range(char_ring.PHASES)}


def start_deck(header, netlist, band, fine, polarity, vdd, release=True):
    ohm = char_ring.CODE_OHM
    lines = [f"* ring start from the latched state {polarity}, band {band}, fine {fine}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'rx_ring.sp'}",
             "",
             "vring vdd_ring 0 {vdd}",
             "vbuffers vdd_a 0 {vdd}"]
    for name, width, code in (("band", char_ring.BAND_BITS, band), ("fine", char_ring.FINE_BITS, fine)):
        for bit, level in enumerate(char_ring.code_bits(code, width)):
            lines += [f"v{name}{bit} {name}source{bit} 0 {level * vdd}",
                      f"r{name}{bit} {name}source{bit} {name}{bit} {{{ohm}*res_scale}}"]
    pulse = [(0.0, vdd), (RELEASE_PS, vdd), (RELEASE_PS + EDGE_PS, 0.0)] if release else [(0.0, 0.0)]
    lines += ["vsampen sampensource 0 {vdd}",
              f"rsampen sampensource samp_en {{{ohm}*res_scale}}",
              f"vstart startsource 0 pwl({transmitter.pwl_text(pulse)})",
              f"rstart startsource start {{{ohm}*res_scale}}",
              "cwstart start 0 {0.15f*wire_scale}",
              "",
              "xring " + " ".join(f"ph{k}" for k in range(char_ring.PHASES)) + " band0 band1 band2 "
              + " ".join(f"fine{bit}" for bit in range(char_ring.FINE_BITS)) + " vdd_ring 0 start rx_ring"]
    for k in range(char_ring.PHASES):
        lines += [f"xbuffer{k} ph{k} clk{k} tap{k} samp_en vdd_a 0 phase_buffer",
                  f"cwph{k} ph{k} 0 {{0.15f*wire_scale}}",
                  f"cwclk{k} clk{k} 0 {{2f*wire_scale}}",
                  f"cwtap{k} tap{k} 0 {{0.15f*wire_scale}}"]
    state = latched_state(vdd, polarity)
    lines += ["",
              # the run starts from uic in the latched state: with the nodes held, the operating
              # point did not converge at -40 C
              *rxbench.wrap([f"v({node})={value:.4f}" for node, value in state.items()], ".ic"),
              ".options klu method=gear maxord=2",
              f".tran {MAX_STEP_PS}p {WINDOW_PS[1]:.0f}p 0 {MAX_STEP_PS}p uic",
              ".control",
              "run",
              "wrdata start.txt v(ph0) v(ph8)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def frequency_ghz(time_s, value, level, window_s):
    """Frequency from rising crossings inside the window; 0 with fewer than three."""
    time_s, (value,) = char_ring._check_wave(time_s, value)
    rise = waves.crossings(time_s, value, level, "rise")
    rise = rise[(rise >= window_s[0]) & (rise <= window_s[1])]
    if rise.size < 3:
        return 0.0
    return (rise.size - 1) / (rise[-1] - rise[0]) / 1e9


def opposite_pct(time_s, true, complement, level, window_s):
    """Share of the window, weighted by time, in which the two sides stand on opposite sides of level."""
    time_s, (true, complement) = char_ring._check_wave(time_s, true, complement)
    if not window_s[0] < window_s[1] or window_s[0] < time_s[0] or window_s[1] > time_s[-1]:
        raise ValueError("the window does not lie inside the run")
    grid = np.linspace(window_s[0], window_s[1], 20001)
    a = np.interp(grid, time_s, true) - level
    b = np.interp(grid, time_s, complement) - level
    return float(np.mean(a * b < 0) * 100.0)


def start_run(folder, header, netlist, band, fine, polarity, vdd, release=True):
    folder.mkdir(parents=True)
    char_ring.run_deck(folder, "start.sp", start_deck(header, netlist, band, fine, polarity, vdd, release))
    time_s, (ph0, ph8) = waves.read_wrdata(folder / "start.txt", 2)
    window = (WINDOW_PS[0] * 1e-12, (WINDOW_PS[1] - MAX_STEP_PS) * 1e-12)
    return {"band": band, "fine": fine, "state": polarity,
            "ghz": frequency_ghz(time_s, ph0, vdd / 2, window),
            "opposite_pct": opposite_pct(time_s, ph0, ph8, vdd / 2, window)}


def measure(run_dir, header, netlist):
    """The start runs, and one control run with start held low that shows the latched state holds."""
    run_dir = pathlib.Path(run_dir)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    vdd = spice_env.header_vdd(header)
    runs = [start_run(run_dir / f"band{band}_fine{fine}_state{polarity}", header, netlist,
                      band, fine, polarity, vdd)
            for band, fine in SETTINGS for polarity in POLARITIES]
    band, fine = SETTINGS[0]
    control = start_run(run_dir / "control", header, netlist, band, fine, POLARITIES[0], vdd, release=False)
    return runs, control


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default="build/ring_start")
    args = parser.parse_args()
    files = rxbench.corner_files(args)
    runs, control = measure(files["run_dir"] / "start", files["header"], files["netlist"])
    for run in runs:
        print(f"* band {run['band']} fine {run['fine']} state {run['state']}: "
              f"{run['ghz']:.3f} GHz, {run['opposite_pct']:.1f}% opposite")
    print(f"* control, start held low, band {control['band']} fine {control['fine']} state "
          f"{control['state']}: {control['ghz']:.3f} GHz, {control['opposite_pct']:.1f}% opposite "
          f"({'latched' if control['ghz'] == 0 else 'not latched'})")
    print(f"low_ghz = {min(run['ghz'] for run in runs):.4f}")
    print(f"opposite_pct = {min(run['opposite_pct'] for run in runs):.2f}")


if __name__ == "__main__":
    main()
