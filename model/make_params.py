#!/usr/bin/env python3
"""Parameter include of the real-number model, written from block characterisation results."""
import argparse
import hashlib
import json
import math
import numbers
import pathlib

BANDS = 8
FINE_CODES = 128
PHASES = 16
SAMPLERS = 16
TRIM_CODES = list(range(-31, 32))


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value} is not finite")
    return float(value)


def _numbers(values, length, where):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{where}: expected a list")
    if length is not None and len(values) != length:
        raise ValueError(f"{where}: expected {length} values, got {len(values)}")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _section(blocks, name):
    if not isinstance(blocks, dict):
        raise ValueError("blocks must be a dict")
    section = blocks.get(name)
    if not isinstance(section, dict):
        raise ValueError(f"blocks has no {name} section")
    return section


def interpolate(codes, values, wanted):
    """Piecewise-linear values at the wanted codes, which the increasing measured codes must cover."""
    result = []
    for code in wanted:
        if code < codes[0] or code > codes[-1]:
            raise ValueError(f"code {code} lies outside the measured codes {codes[0]}..{codes[-1]}")
        upper = next(index for index, measured in enumerate(codes) if measured >= code)
        if codes[upper] == code:
            result.append(values[upper])
            continue
        lower = upper - 1
        weight = (code - codes[lower]) / (codes[upper] - codes[lower])
        result.append(values[lower] + weight * (values[upper] - values[lower]))
    return result


def _codes(values, low, high, where):
    if not isinstance(values, (list, tuple)) or len(values) < 2:
        raise ValueError(f"{where}: expected a list of at least two codes")
    if any(isinstance(code, bool) or not isinstance(code, numbers.Integral) for code in values):
        raise ValueError(f"{where}: codes must be integers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{where}: codes must increase")
    if values[0] != low or values[-1] != high:
        raise ValueError(f"{where}: codes must run from {low} to {high}")
    return [int(code) for code in values]


def _required(section, key, where):
    if key not in section:
        raise ValueError(f"{where}.{key} is missing")
    return section[key]


COLD_END_C = -40.0
HOT_END_C = 105.0


def ring_table(blocks):
    """Period of every band at every fine code, phase errors, and the ring's drift.

    The table must hold every fine code as measured or composed from the bank's bit
    weights; a table at a few codes would hide the bank's carries. The drift is None when
    it was not measured, or (cold slope, hot slope, description): the relative period
    change per C below and above the corner's temperature.
    """
    ring = _section(blocks, "ring")
    codes = _codes(_required(ring, "fine_codes", "ring"), 0, FINE_CODES - 1, "ring.fine_codes")
    if codes != list(range(FINE_CODES)):
        raise ValueError(f"ring.fine_codes must list every code 0..{FINE_CODES - 1}")
    periods = _required(ring, "period_ps", "ring")
    if not isinstance(periods, list) or len(periods) != BANDS:
        raise ValueError(f"ring.period_ps: expected {BANDS} bands")
    table = []
    for band, row in enumerate(periods):
        row = _numbers(row, FINE_CODES, f"ring.period_ps[{band}]")
        if min(row) <= 0:
            raise ValueError(f"ring.period_ps[{band}]: periods must be positive")
        table.append(row)
    phase = _numbers(_required(ring, "phase_error_ps", "ring"), PHASES, "ring.phase_error_ps")
    if "drift_per_c" not in ring or "drift_temp" not in ring:
        raise ValueError("ring has no drift_per_c or drift_temp")
    if "drift_ends" in ring:
        if ring["drift_ends"] is None and (ring["drift_per_c"] is not None or ring["drift_temp"] is not None):
            raise ValueError("ring.drift_per_c is given without the drift_ends it was taken from")
        return table, phase, end_drift(ring["drift_ends"], _number(blocks.get("temp"), "temp"))

    # a block run for a cold lock at one temperature leaves the drift unmeasured (None)
    if ring["drift_per_c"] is None and ring["drift_temp"] is None:
        return table, phase, None

    # an older record holds one slope, measured 20 C from the corner
    drift = _number(ring["drift_per_c"], "ring.drift_per_c")
    drift_temp = _number(ring["drift_temp"], "ring.drift_temp")
    temp = _number(blocks.get("temp"), "temp")
    return table, phase, (drift, drift, f"drift per C measured between {_real(temp)} C and {_real(drift_temp)} C")


def end_drift(ends, temp_c):
    """Slopes below and above the corner's temperature from the ring runs at -40 and 105 C.

    The period is piecewise linear in temperature through 1 at the corner's own
    temperature and the measured ratio at each end, and continues past an end at the
    slope of its segment. Where the corner sits at an end, that end must be its own
    table (ratio 1) and both sides take the slope of the one segment.
    """
    if ends is None:
        return None
    if not isinstance(ends, list) or len(ends) != 2 or not all(isinstance(end, dict) for end in ends):
        raise ValueError(f"ring.drift_ends: expected the runs at {COLD_END_C:g} C and {HOT_END_C:g} C")
    ratios = {}
    for index, end in enumerate(ends):
        end_c = _number(_required(end, "temp_c", f"ring.drift_ends[{index}]"), f"ring.drift_ends[{index}].temp_c")
        ratio = _number(_required(end, "ratio", f"ring.drift_ends[{index}]"), f"ring.drift_ends[{index}].ratio")
        if not 0.5 < ratio < 2.0:
            raise ValueError(f"ring.drift_ends[{index}].ratio {ratio} is not a period ratio")
        ratios[end_c] = ratio
    if sorted(ratios) != [COLD_END_C, HOT_END_C]:
        raise ValueError(f"ring.drift_ends: expected the runs at {COLD_END_C:g} C and {HOT_END_C:g} C, "
                         f"got {sorted(ratios)}")
    if not COLD_END_C <= temp_c <= HOT_END_C:
        raise ValueError(f"the corner's {temp_c:g} C lies outside the drift runs")
    slopes = {}
    for end_c, ratio in ratios.items():
        if end_c == temp_c:
            if ratio != 1.0:
                raise ValueError(f"ring.drift_ends: the end at the corner's {temp_c:g} C must be its table (ratio 1)")
            continue
        slopes[end_c] = (ratio - 1.0) / (end_c - temp_c)
    cold = slopes.get(COLD_END_C, slopes.get(HOT_END_C))
    hot = slopes.get(HOT_END_C, cold)
    text = (f"drift from the ring runs at {_real(COLD_END_C)} C (period ratio {ratios[COLD_END_C]:.6f}) and "
            f"{_real(HOT_END_C)} C ({ratios[HOT_END_C]:.6f}), piecewise linear through {_real(temp_c)} C")
    return cold, hot, text


def drift_measured(blocks):
    return ring_table(blocks)[2] is not None


def settle_table(blocks):
    """CTLE settling after ctle_en rises: time, and the swing envelope from the enable on."""
    settle = _section(blocks, "settle")
    time_ps = _number(_required(settle, "time_ps", "settle"), "settle.time_ps")
    dt_ps = _number(_required(settle, "envelope_dt_ps", "settle"), "settle.envelope_dt_ps")
    envelope = _numbers(_required(settle, "envelope", "settle"), None, "settle.envelope")
    if time_ps < 0 or dt_ps <= 0 or not envelope:
        raise ValueError("settle.time_ps must be at least 0, envelope_dt_ps positive, envelope not empty")
    return time_ps, dt_ps, envelope


def cal_leak_ratio(blocks):
    """What the samplers see of the line under cal_short, as a fraction of the CTLE output's own
    swing, both measured on 1010 data in the settling run."""
    settle = _section(blocks, "settle")
    ratio = _number(_required(settle, "leak_ratio", "settle"), "settle.leak_ratio")
    if ratio < 0:
        raise ValueError("settle.leak_ratio must not be negative")
    return ratio


def wake_settle_words(blocks, word_ps=2000.0):
    """WAKE_SETTLE in words: the measured settling time rounded up, at least one word."""
    time_ps, _, _ = settle_table(blocks)
    return max(1, math.ceil(time_ps / word_ps - 1e-9))


def pulse_table(blocks):
    pulse = _section(blocks, "pulse")
    ui_ps = _number(blocks.get("ui_ps"), "ui_ps")
    dt_ps = _number(pulse.get("dt_ps"), "pulse.dt_ps")
    if ui_ps <= 0 or dt_ps <= 0:
        raise ValueError("ui_ps and pulse.dt_ps must be positive")
    ui_points = round(ui_ps / dt_ps)
    if abs(ui_points * dt_ps - ui_ps) > 1e-6 * ui_ps:
        raise ValueError("ui_ps must be a whole number of pulse steps")
    v_zero = _number(pulse.get("v_zero_mv"), "pulse.v_zero_mv")
    values = _numbers(pulse.get("p_mv"), None, "pulse.p_mv")
    if len(values) < 2 * ui_points:
        raise ValueError("pulse.p_mv must span at least two unit intervals")
    if max(values) <= 0:
        raise ValueError("pulse.p_mv has no positive peak")
    ripple = step_ripple(values, ui_points)
    if ripple > 0.1 * max(values):
        raise ValueError(f"pulse.p_mv is cut short: its step response ripples by {ripple:.1f} mV")
    return ui_ps, dt_ps, ui_points, v_zero, values, ripple


def step_ripple(pulse, ui_points):
    """Peak-to-peak ripple of the settled step response built from the pulse.

    The model folds edges older than the record into one settled level, which is exact only
    when the record starts and ends at rest, so this ripple bounds the error it makes.
    """
    count = len(pulse)
    settled = [sum(pulse[j] for j in range(i, -1, -ui_points) if j < count)
               for i in range(count - 1, count - 1 + ui_points)]
    return max(settled) - min(settled)


def sampler_table(blocks):
    """Input-referred offset of each sampler at every signed trim code -31..+31.

    The linear form gives offset_mv + code * lsb_mv, so lsb_mv carries the sign of the trim.
    """
    sampler = _section(blocks, "sampler")
    offsets = _numbers(sampler.get("offset_mv"), SAMPLERS, "sampler.offset_mv")
    trim = sampler.get("trim_mv")
    if isinstance(trim, dict):
        steps = _numbers(trim.get("lsb_mv"), SAMPLERS, "sampler.trim_mv.lsb_mv")
        table = [[offsets[k] + code * steps[k] for code in TRIM_CODES] for k in range(SAMPLERS)]
    elif isinstance(trim, list):
        if len(trim) != SAMPLERS:
            raise ValueError(f"sampler.trim_mv: expected {SAMPLERS} lists")

        # full rows are taken as they are, shorter ones belong to trim_codes
        codes = TRIM_CODES
        if isinstance(trim[0], list) and len(trim[0]) != len(TRIM_CODES):
            codes = _codes(sampler.get("trim_codes"), TRIM_CODES[0], TRIM_CODES[-1],
                           "sampler.trim_codes")
        table = []
        for k, row in enumerate(trim):
            row = _numbers(row, len(codes), f"sampler.trim_mv[{k}]")
            table.append(interpolate(codes, row, TRIM_CODES))
    else:
        raise ValueError("sampler.trim_mv must be a list of 16 lists or a dict with lsb_mv")
    if "dvt_mv" in sampler:
        pairs = sampler["dvt_mv"]
        if not isinstance(pairs, list) or len(pairs) != SAMPLERS:
            raise ValueError(f"sampler.dvt_mv: expected {SAMPLERS} pairs")
        for k, pair in enumerate(pairs):
            _numbers(pair, 2, f"sampler.dvt_mv[{k}]")
    return table


def _real(value):
    text = f"{value:.10g}"
    if "." not in text and "e" not in text:
        text += ".0"
    return text


def _array(values, per_line=8):
    lines = []
    for start in range(0, len(values), per_line):
        lines.append(", ".join(_real(value) for value in values[start:start + per_line]))
    return "'{\n    " + ",\n    ".join(lines) + "\n  }"


def _nested(rows):
    return "'{\n  " + ",\n  ".join(_array(row) for row in rows) + "\n}"


def render(blocks):
    ring, phase, drift = ring_table(blocks)
    settle_ps, envelope_dt_ps, envelope = settle_table(blocks)
    leak_ratio = cal_leak_ratio(blocks)
    ui_ps, dt_ps, ui_points, v_zero, pulse, ripple = pulse_table(blocks)
    offsets = sampler_table(blocks)
    corner = blocks.get("corner")
    temp = _number(blocks.get("temp"), "temp")
    if not isinstance(corner, str) or not corner:
        raise ValueError("blocks has no corner name")
    run = blocks.get("run") or f"{corner} at {temp:g} C"
    digest = hashlib.sha1(json.dumps(blocks, sort_keys=True, default=repr).encode()).hexdigest()[:12]

    lines = [
        f"// generated by model/make_params.py from the block run {run} (blocks sha1 {digest})",
        f"localparam string PARAMS_CORNER = \"{corner}\";",
        f"localparam real PARAMS_TEMP_C = {_real(temp)};",
        f"localparam real UI_PS = {_real(ui_ps)};",
        "",
        "// ring",
        f"// {drift[2]}" if drift is not None else "// drift not measured: runs that change the temperature are refused",
        f"localparam real RING_DRIFT_COLD_PER_C = {_real(drift[0] if drift is not None else 0.0)};",
        f"localparam real RING_DRIFT_HOT_PER_C = {_real(drift[1] if drift is not None else 0.0)};",
        f"real RING_PERIOD_PS [{BANDS}][{FINE_CODES}] = {_nested(ring)};",
        f"real PHASE_ERROR_PS [{PHASES}] = {_array(phase)};",
        "",
        "// channel and ctle",
        f"localparam real PULSE_DT_PS = {_real(dt_ps)};",
        f"localparam int UI_POINTS = {ui_points};",
        f"localparam int PULSE_POINTS = {len(pulse)};",
        f"localparam real V_ZERO_MV = {_real(v_zero)};",
        f"localparam real PULSE_RIPPLE_MV = {_real(ripple)};",
        f"real PULSE_MV [{len(pulse)}] = {_array(pulse)};",
        "",
        "// ctle settling after ctle_en rises",
        f"localparam real SETTLE_PS = {_real(settle_ps)};",
        f"localparam int WAKE_SETTLE_WORDS = {wake_settle_words(blocks)};",
        f"localparam real ENVELOPE_DT_PS = {_real(envelope_dt_ps)};",
        f"localparam int ENVELOPE_POINTS = {len(envelope)};",
        f"real ENVELOPE [{len(envelope)}] = {_array(envelope)};",
        "",
        "// line leak at the sampler inputs under cal_short, of the ctle output's own swing",
        f"localparam real CAL_LEAK_RATIO = {_real(leak_ratio)};",
        "",
        "// samplers, offset at trim codes -31..+31",
        f"real SAMPLER_OFFSET_MV [{SAMPLERS}][{len(TRIM_CODES)}] = {_nested(offsets)};",
    ]
    return "\n".join(lines) + "\n"


def write_params(blocks, path):
    text = render(blocks)
    path = pathlib.Path(path)
    path.write_text(text)
    return path


SYNTHETIC_OFFSETS_MV = [-8.2, 7.1, -5.5, 4.4, -2.9, 2.3, -1.2, 0.6,
                        1.4, -3.3, 5.2, -6.6, 8.8, -7.7, 3.9, -4.8]


def synthetic_blocks(band_ratio=0.925, fine_step=0.0012, period_scale=1.0, cursor_mv=300.0,
                     postcursor_mv=30.0, delay_ps=150.0, edge_sigma_ps=30.0, trim_lsb_mv=3.0,
                     offsets_mv=None, drift_per_c=1.0e-4, settle_ps=600.0, leak_ratio=0.003,
                     end_ratios=None):
    """A binary bank with 2 GHz at band 3 fine 64, a smooth two-level pulse, linear trims,
    a CTLE whose swing rises linearly over settle_ps, and leak_ratio of its swing reaching the
    samplers under cal_short. The drift is one slope, or the period ratios at -40 and 105 C
    when end_ratios gives them."""
    ui_ps = 125.0
    periods = [[period_scale * 500.0 * band_ratio ** (band - 3) * (1.0 + fine_step * (code - 64))
                for code in range(FINE_CODES)] for band in range(BANDS)]

    # a cursor and a postcursor behind gaussian edges
    def edge(t):
        return 0.5 * (1.0 + math.erf(t / (math.sqrt(2.0) * edge_sigma_ps)))

    pulse = []
    for t in range(int(delay_ps + 5 * ui_ps)):
        start = t - delay_ps
        pulse.append(cursor_mv * (edge(start) - edge(start - ui_ps))
                     + postcursor_mv * (edge(start - ui_ps) - edge(start - 2 * ui_ps)))
    offsets = list(SYNTHETIC_OFFSETS_MV if offsets_mv is None else offsets_mv)
    envelope_dt_ps = 2 * ui_ps
    points = max(1, math.ceil(settle_ps / envelope_dt_ps)) + 1
    envelope = [min(1.0, (index + 1) * envelope_dt_ps / settle_ps) if settle_ps > 0 else 1.0
                for index in range(points)]
    ring = {"fine_codes": list(range(FINE_CODES)), "period_ps": periods,
            "phase_error_ps": [0.0] * PHASES, "drift_per_c": drift_per_c, "drift_temp": 45.0}
    if end_ratios is not None:
        ring["drift_ends"] = [{"temp_c": COLD_END_C, "ratio": end_ratios[0]},
                              {"temp_c": HOT_END_C, "ratio": end_ratios[1]}]
        ring["drift_temp"] = HOT_END_C
    return {
        "run": "synthetic",
        "corner": "tt",
        "temp": 25.0,
        "ui_ps": ui_ps,
        "ring": ring,
        "pulse": {"dt_ps": 1.0, "v_zero_mv": -(cursor_mv + postcursor_mv) / 2.0, "p_mv": pulse},
        "sampler": {"offset_mv": offsets, "trim_mv": {"lsb_mv": [trim_lsb_mv] * SAMPLERS}},
        "settle": {"time_ps": settle_ps, "envelope_dt_ps": envelope_dt_ps, "envelope": envelope,
                   "leak_ratio": leak_ratio},
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="characterisation JSON")
    parser.add_argument("out", help="include file to write")
    args = parser.parse_args()
    blocks = json.loads(pathlib.Path(args.blocks).read_text())
    write_params(blocks, args.out)


if __name__ == "__main__":
    main()
