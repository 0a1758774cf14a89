#!/usr/bin/env python3
import argparse
import contextlib
import json
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import driver, sparams

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.toml"
NETLIST = HERE / "channel.spice"
FIT_STEPS = 8            # secant steps of the loss fit
FIT_TOLERANCE_DB = 0.002
PLACE_STEPS = 8          # secant steps of an echo placement
PLACE_TOLERANCE_UI = 0.005
WINDOW_UI = 1.0          # centre lobe search either side of its expected position

_fits = {}               # skin coefficient per parameter set, for this process only
_placements = {}


# PARAMETERS
def _number(table, key, where, positive=True):
    if key not in table:
        raise ValueError(f"params: {where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"params: {where}.{key} must be a number, not {value!r}")
    if positive and not value > 0:
        raise ValueError(f"params: {where}.{key} must be positive")
    return float(value)


def load_params(path=PARAMS):
    """Read and check params.toml. Raises FileNotFoundError or ValueError."""
    path = Path(path)
    with path.open("rb") as handle:
        try:
            raw = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"params: {path}: {error}") from error

    for section in ("line", "loss", "echo", "receiver"):
        if not isinstance(raw.get(section), dict):
            raise ValueError(f"params: [{section}] is missing")
    if not isinstance(raw.get("segment"), list):
        raise ValueError("params: [[segment]] is missing")
    line = {key: _number(raw["line"], key, "line")
            for key in ("z0_ohm", "delay_ps_per_in", "trace_length_in", "section_pitch_in")}
    loss = {key: _number(raw["loss"], key, "loss")
            for key in ("target_db", "target_hz", "dc_ohm_per_in", "skin_ohm_per_in",
                        "skin_onset_hz", "tan_delta", "dielectric_low_hz", "fit_high_hz",
                        "stages_per_decade")}
    receiver = {key: _number(raw["receiver"], key, "receiver")
                for key in ("termination_ohm", "pad_f")}

    echo = raw["echo"]
    echo_params = {key: _number(echo, key, "echo") for key in ("spacing_in", "cursor")}
    if echo_params["cursor"] != int(echo_params["cursor"]):
        raise ValueError("params: echo.cursor must be a whole number of UI")
    pair = echo.get("connectors")
    if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(n, str) for n in pair)):
        raise ValueError("params: echo.connectors must name two connectors")
    echo_params["connectors"] = pair

    segments = []
    for index, item in enumerate(raw["segment"]):
        where = f"segment[{index}]"
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ValueError(f"params: {where} needs a name")
        kind = item.get("kind")
        segment = {"kind": kind, "name": item["name"]}
        if kind == "card":
            segment["echo"] = bool(item.get("echo", False))
            segment["fill"] = bool(item.get("fill", False))
            if not (segment["echo"] or segment["fill"]):
                segment["length_in"] = _number(item, "length_in", where)
        elif kind == "connector":
            segment["z_ohm"] = _number(item, "z_ohm", where)
            segment["delay_ps"] = _number(item, "delay_ps", where)
            segment["stub_in"] = _number(item, "stub_in", where) if "stub_in" in item else 0.0
        else:
            raise ValueError(f"params: {where}.kind must be card or connector, not {kind!r}")
        segments.append(segment)

    cards = [s for s in segments if s["kind"] == "card"]
    if sum(s["echo"] for s in cards) != 1 or sum(s["fill"] for s in cards) != 1 \
            or any(s["echo"] and s["fill"] for s in cards):
        raise ValueError("params: exactly one card must be marked echo and another fill")
    names = [s["name"] for s in segments if s["kind"] == "connector"]
    if len(set(names)) != len(names) or not set(pair) <= set(names):
        raise ValueError("params: connector names must be unique and include echo.connectors")
    params = {"line": line, "loss": loss, "echo": echo_params, "receiver": receiver,
              "segments": segments}
    resolve_layout(params)
    return params


# LAYOUT
def resolve_layout(params, spacing_in=None, echo=True, connectors=True):
    """Segments with every card length set.

    spacing_in is the echo card's length, the nominal one when None. The fill card takes
    what the other cards leave of the trace, so the trace length never changes. Without
    echo the two echo connectors become line of their own delay, and without connectors
    every connector does and the stub goes too.
    """
    line = params["line"]
    segments = [dict(s) for s in params["segments"]]
    spacing = params["echo"]["spacing_in"] if spacing_in is None else float(spacing_in)
    if not spacing > 0:
        raise ValueError(f"echo spacing {spacing:.3f} in is not positive")

    fixed = 0.0
    for segment in segments:
        if segment["kind"] != "card":
            continue
        if segment["echo"]:
            segment["length_in"] = spacing
        if not segment["fill"]:
            fixed += segment["length_in"]
    remainder = line["trace_length_in"] - fixed
    if remainder <= 0:
        raise ValueError(f"cards are longer than the {line['trace_length_in']:g} in trace")
    for segment in segments:
        if segment["kind"] == "card" and segment["fill"]:
            segment["length_in"] = remainder

    for segment in segments:
        if segment["kind"] != "connector":
            continue
        if not connectors or (not echo and segment["name"] in params["echo"]["connectors"]):
            segment["z_ohm"] = line["z0_ohm"]
        if not connectors:
            segment["stub_in"] = 0.0
    return segments


# LOSS NETWORK
def _nnls(matrix, rhs, steps=100):
    """Least squares with every coefficient >= 0 (Lawson and Hanson), bounded by steps."""
    count = matrix.shape[1]
    solution = np.zeros(count)
    passive = np.zeros(count, dtype=bool)
    gradient = matrix.T @ rhs
    for _ in range(steps):
        if passive.all() or gradient[~passive].max() <= 1e-12:
            break
        passive[np.argmax(np.where(passive, -np.inf, gradient))] = True
        for _ in range(steps):
            trial = np.zeros(count)
            trial[passive] = np.linalg.lstsq(matrix[:, passive], rhs, rcond=None)[0]
            if trial[passive].min() > 0:
                solution = trial
                break
            negative = passive & (trial <= 0)
            step = np.min(solution[negative] / (solution[negative] - trial[negative]))
            solution = solution + step * (trial - solution)
            passive &= solution > 1e-15
            solution[~passive] = 0
        gradient = matrix.T @ (rhs - matrix @ solution)
    return solution


def _corners(loss):
    # One corner set for both fits, from an octave below the band to two octaves above it.
    low = min(loss["skin_onset_hz"], loss["dielectric_low_hz"]) / 2
    high = loss["fit_high_hz"] * 4
    count = int(math.ceil(math.log10(high / low) * loss["stages_per_decade"])) + 1
    return low * 10 ** (np.arange(count) / loss["stages_per_decade"])


def _stage_shape(freqs, corners):
    ratio = 1j * freqs[:, None] / corners[None, :]
    return ratio / (1 + ratio)


def skin_stages(loss):
    """Parallel R-L stages whose sum follows (1 + j) sqrt(f / 1 GHz) above the skin onset.

    Returns stage resistances per inch on the corners of _corners, for 1 ohm per inch at 1 GHz.
    """
    freqs = np.geomspace(loss["skin_onset_hz"], loss["fit_high_hz"], 200)
    target = (1 + 1j) * np.sqrt(freqs / 1e9)
    shape = _stage_shape(freqs, _corners(loss)) / abs(target)[:, None]
    matrix = np.vstack((shape.real, shape.imag))
    rhs = np.concatenate((target.real / abs(target), target.imag / abs(target)))
    return _nnls(matrix, rhs)


def dielectric_stages(line, loss):
    """Series R-C shunt stages whose conductance per inch is 2 pi f C tan_delta.

    Returns stage conductances per inch on the corners of _corners.
    """
    capacitance = line["delay_ps_per_in"] * 1e-12 / line["z0_ohm"]
    freqs = np.geomspace(loss["dielectric_low_hz"], loss["fit_high_hz"], 200)
    target = 2 * np.pi * freqs * capacitance * loss["tan_delta"]
    matrix = _stage_shape(freqs, _corners(loss)).real / target[:, None]
    return _nnls(matrix, np.ones_like(freqs))


def loss_arm(params, skin_scale, freqs):
    """Series arm impedance per inch of a loss section, DC resistance left out.

    The shunt arm admittance is this over z0^2.
    """
    line, loss = params["line"], params["loss"]
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    resistance = (skin_scale * skin_stages(loss)
                  + line["z0_ohm"] ** 2 * dielectric_stages(line, loss)) / 2
    return _stage_shape(freqs, _corners(loss)) @ resistance


# NETLIST
def _value(number):
    return f"{number:.6g}"


def loss_subckt(params, skin_scale, name):
    """One loss section per inch, scaled by len.

    Each stage carries half the skin impedance plus the dual of half the dielectric
    admittance in the series arm, and the reverse in the shunt arm. The arms then satisfy
    Z = z0^2 Y, so a section reflects nothing to first order and a few sections give no
    Bragg ripple. The DC resistance stays series only, to keep the line free of DC leakage.
    """
    line, loss = params["line"], params["loss"]
    z0 = line["z0_ohm"]
    skin = skin_scale * skin_stages(loss)
    dielectric = dielectric_stages(line, loss)

    lines = [f".subckt {name}_loss a b gnd len=1",
             "* stage corner (Hz), skin and dielectric shares of the series resistance per inch"]
    used = [index for index in range(len(skin)) if skin[index] + dielectric[index] > 0]
    for index in used:
        lines.append(f"* {index}: {_corners(loss)[index]:.4g} "
                     f"{skin[index] / 2:.4g} {z0 ** 2 * dielectric[index] / 2:.4g}")

    lines.append(f"Rdc a s0 {{len*{_value(loss['dc_ohm_per_in'])}}}")
    for position, index in enumerate(used):
        corner = _corners(loss)[index]
        omega = 2 * np.pi * corner
        series_r = (skin[index] + z0 ** 2 * dielectric[index]) / 2
        shunt_g = series_r / z0 ** 2
        end = "b" if position == len(used) - 1 else f"s{position + 1}"
        lines.append(f"Rz{index} s{position} {end} {{len*{_value(series_r)}}}")
        lines.append(f"Lz{index} s{position} {end} {{len*{_value(series_r / omega)}}}")
        lines.append(f"Ry{index} b y{index} {{{_value(1 / shunt_g)}/len}}")
        lines.append(f"Cy{index} y{index} gnd {{len*{_value(shunt_g / omega)}}}")
    lines.append(f".ends {name}_loss")
    return lines


def leg_subckt(params, segments, skin_scale, name):
    line, loss = params["line"], params["loss"]
    z0 = line["z0_ohm"]

    # The loss sections add phase, so the T lines are shortened to keep delay_ps_per_in at target_hz.
    arm = loss_arm(params, skin_scale, loss["target_hz"])[0]
    extra_ps = arm.imag / z0 / (2 * np.pi * loss["target_hz"]) * 1e12
    line_ps = line["delay_ps_per_in"] - extra_ps

    lines = [f".subckt {name}_leg in out gnd"]
    counter = {"t": 0, "x": 0, "n": 0}

    def new_node():
        counter["n"] += 1
        return f"n{counter['n']}"

    def tline(a, b, z, delay_ps):
        counter["t"] += 1
        lines.append(f"T{counter['t']} {a} gnd {b} gnd z0={_value(z)} td={_value(delay_ps)}p rel=10")

    node = "in"
    for position, segment in enumerate(segments):
        last = position == len(segments) - 1
        if segment["kind"] == "connector":
            stub = f", {segment['stub_in']:g} in open stub" if segment["stub_in"] else ""
            lines.append(f"* {segment['name']}: {segment['z_ohm']:g} ohm connector{stub}")
            end = "out" if last else new_node()
            tline(node, end, segment["z_ohm"], segment["delay_ps"])
            if segment["stub_in"]:
                tline(end, f"{segment['name']}_stub", z0, segment["stub_in"] * line["delay_ps_per_in"])
            node = end
            continue

        length = segment["length_in"]
        sections = max(1, math.ceil(length / line["section_pitch_in"] - 1e-9))
        piece = length / sections
        plural = "s" if sections > 1 else ""
        lines.append(f"* {segment['name']} card: {length:.4g} in, {sections} loss section{plural}")

        # Half a piece of line, then sections a whole piece apart, then half a piece.
        for index in range(sections):
            before_loss = new_node()
            tline(node, before_loss, z0, (piece if index else piece / 2) * line_ps)
            node = new_node()
            counter["x"] += 1
            lines.append(f"X{counter['x']} {before_loss} {node} gnd {name}_loss len={piece:.6g}")
        end = "out" if last else new_node()
        tline(node, end, z0, piece / 2 * line_ps)
        node = end
    lines.append(f".ends {name}_leg")
    return lines


def subckt_text(params, segments, skin_scale, name="channel", note="", source="channel/params.toml",
                remake=False):
    how = ", run make channel" if remake else ""
    lines = [f"* Generated by channel/generate.py from {source} (do not edit by hand{how})"]
    if note:
        lines.append(f"* {note}")
    lines.append("")
    lines += loss_subckt(params, skin_scale, name)
    lines.append("")
    lines += leg_subckt(params, segments, skin_scale, name)
    lines += ["", f".subckt {name} inp inn outp outn gnd",
              f"Xp inp outp gnd {name}_leg",
              f"Xn inn outn gnd {name}_leg",
              f".ends {name}", ""]
    return "\n".join(lines)


def _scratch(workdir):
    if workdir is None:
        return tempfile.TemporaryDirectory(prefix="channel_")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return contextlib.nullcontext(str(workdir))


def _key(params, *extra):
    return json.dumps([params, *extra], sort_keys=True)


# TRACE FIT
def fit_trace(params, workdir=None):
    """Skin coefficient (ohm per inch at 1 GHz) that gives the trace alone target_db at target_hz.

    The fit runs on the path with every connector at the line impedance and no stub, so
    the connectors and the echo placement never change the trace. Returns the coefficient
    and the loss it gives in dB.
    """
    key = _key(params)
    if key in _fits:
        return _fits[key]

    loss = params["loss"]
    segments = resolve_layout(params, connectors=False)
    with _scratch(workdir) as folder:
        path = Path(folder) / "trace.spice"

        def loss_db(scale):
            path.write_text(subckt_text(params, segments, scale))
            return -sparams.sdd21_db(path, loss["target_hz"], "channel", folder)

        scales = [loss["skin_ohm_per_in"], loss["skin_ohm_per_in"] * 1.1]
        errors = [loss_db(scale) - loss["target_db"] for scale in scales]
        for _ in range(FIT_STEPS):
            if abs(errors[-1]) < FIT_TOLERANCE_DB:
                break
            slope = (errors[-1] - errors[-2]) / (scales[-1] - scales[-2])
            scales.append(max(scales[-1] - errors[-1] / slope, 1e-3))
            errors.append(loss_db(scales[-1]) - loss["target_db"])
    if abs(errors[-1]) > FIT_TOLERANCE_DB:
        raise RuntimeError(f"loss fit ended {errors[-1]:+.3f} dB off after {FIT_STEPS} steps")
    _fits[key] = scales[-1], errors[-1] + loss["target_db"]
    return _fits[key]


# ECHO PLACEMENT
def _pulses(params, skin, spacing, bit_period, folder):
    """Pulses at the pads with and without the echo connectors, on one time grid."""
    receiver = params["receiver"]
    pulses = []
    for echo in (True, False):
        path = Path(folder) / ("with_echo.spice" if echo else "without_echo.spice")
        path.write_text(subckt_text(params, resolve_layout(params, spacing, echo), skin))
        times, pulse = sparams.pulse_at_pads(path, driver.SWING / 2, receiver["termination_ohm"],
                                             receiver["pad_f"], bit_period, driver.EDGE,
                                             workdir=folder)
        pulses.append(pulse)
    return times, pulses[0], pulses[1]


def _round_trip_ui(params, spacing, bit_period):
    """Lossless round trip between the centres of the echo connectors, in UI."""
    pair = [s for s in params["segments"] if s.get("name") in params["echo"]["connectors"]]
    trip = 2 * spacing * params["line"]["delay_ps_per_in"] + sum(s["delay_ps"] for s in pair)
    return trip * 1e-12 / bit_period


def _echo_figures(params, skin, spacing, bit_period, folder):
    times, with_echo, without = _pulses(params, skin, spacing, bit_period, folder)
    echo = with_echo - without
    peak_time, peak = sparams.main_cursor(times, with_echo)

    # The lossless round trip seeds the window, and the lobe is then searched again around
    # itself because dispersion can delay it by a large part of a UI.
    expected = _round_trip_ui(params, spacing, bit_period)
    for _ in range(3):
        position, lobe, before, after = sparams.echo_lobe(times, echo, peak_time, expected,
                                                         bit_period, WINDOW_UI)
        if abs(position - expected) < WINDOW_UI / 2:
            break
        expected = position
    return {"spacing_in": spacing, "times": times, "with_echo": with_echo, "without_echo": without,
            "echo": echo, "peak_time": peak_time, "peak": peak, "lobe_ui": position,
            "lobe": lobe, "before": before, "after": after}


def place_echo(params, echo_ui, bit_period=driver.BIT_PERIOD, workdir=None):
    """Echo figures with the centre lobe echo_ui UI after the main peak (see echo_alone).

    The echo card's length is searched, with both peaks taken at the pads behind the simple
    receiver load on the fitted trace.
    """
    key = _key(params, echo_ui, bit_period)
    if key in _placements:
        return _placements[key]

    skin, _ = fit_trace(params, workdir)
    pair = [s for s in params["segments"] if s.get("name") in params["echo"]["connectors"]]
    start = (echo_ui * bit_period * 1e12 - sum(s["delay_ps"] for s in pair)) / 2 \
        / params["line"]["delay_ps_per_in"]
    with _scratch(workdir) as folder:
        # First step on the lossless slope, then secant steps.
        slope = 2 * params["line"]["delay_ps_per_in"] * 1e-12 / bit_period
        trials = [_echo_figures(params, skin, start, bit_period, folder)]
        for _ in range(PLACE_STEPS):
            error = trials[-1]["lobe_ui"] - echo_ui
            if abs(error) < PLACE_TOLERANCE_UI:
                break
            if len(trials) > 1:
                previous = trials[-2]["lobe_ui"] - echo_ui
                slope = (error - previous) / (trials[-1]["spacing_in"] - trials[-2]["spacing_in"])
            spacing = trials[-1]["spacing_in"] - error / slope
            trials.append(_echo_figures(params, skin, spacing, bit_period, folder))
    error = trials[-1]["lobe_ui"] - echo_ui
    if abs(error) > PLACE_TOLERANCE_UI:
        raise RuntimeError(f"echo placement at {echo_ui:g} UI ended {error:+.4f} UI off "
                           f"after {PLACE_STEPS} steps")
    _placements[key] = trials[-1]
    return trials[-1]


def _figures(params, echo_ui, bit_period, workdir):
    if echo_ui is not None:
        return place_echo(params, echo_ui, bit_period, workdir)
    key = _key(params, None, bit_period)
    if key not in _placements:
        skin, _ = fit_trace(params, workdir)
        with _scratch(workdir) as folder:
            _placements[key] = _echo_figures(params, skin, params["echo"]["spacing_in"],
                                             bit_period, folder)
    return _placements[key]


# API
def netlist_text(echo_ui=None, echo=True, name="channel", params_path=PARAMS,
                 connectors=True, bit_period=driver.BIT_PERIOD, workdir=None):
    """Channel subckt text with the ports of channel.spice (inp inn outp outn gnd).

    echo_ui None is the nominal layout of params.toml, otherwise the echo is placed at
    echo_ui UI. echo False replaces the two echo connectors by line, and connectors False
    leaves the fitted trace alone. Every variant shares one trace.
    """
    params = load_params(params_path)
    skin, trace_db = fit_trace(params, workdir)
    if echo_ui is None:
        spacing = params["echo"]["spacing_in"]
    else:
        spacing = place_echo(params, echo_ui, bit_period, workdir)["spacing_in"]
    segments = resolve_layout(params, spacing, echo, connectors)

    if not connectors:
        variant = "trace alone"
    elif not echo:
        variant = f"no echo (echo connectors as line), echo card {spacing:.4g} in"
    else:
        variant = f"echo card {spacing:.4g} in"
        if echo_ui is not None:
            variant += f" for an echo at {echo_ui:g} UI"
    note = (f"{variant}, skin {skin:.5g} ohm/in at 1 GHz "
            f"(trace alone -{trace_db:.2f} dB at {params['loss']['target_hz'] / 1e6:g} MHz)")
    params_path = Path(params_path).resolve()
    default = params_path == PARAMS
    source = "channel/params.toml" if default else str(params_path)
    nominal = default and echo_ui is None and echo and connectors and name == "channel"
    return subckt_text(params, segments, skin, name, note, source, remake=nominal)


def echo_alone(echo_ui=None, params_path=PARAMS, bit_period=driver.BIT_PERIOD, workdir=None):
    """Pulses at the pads with and without the echo, and the echo alone, for one placement.

    Pulses are for one bit of the bench driver (+-SWING/2 open circuit, EDGE edges) into
    termination_ohm and pad_f a leg. Returns a dict with times, with_echo, without_echo,
    echo, peak_time and peak of the main pulse, the centre lobe's position lobe_ui after
    the peak and its value lobe, the side lobes before and after, and spacing_in.
    """
    figures = _figures(load_params(params_path), echo_ui, bit_period, workdir)
    return {key: value.copy() if isinstance(value, np.ndarray) else value
            for key, value in figures.items()}


def pads_pulse(echo_ui=None, echo=True, params_path=PARAMS, bit_period=driver.BIT_PERIOD,
               workdir=None):
    """Times and differential pulse at the pads behind the simple receiver load."""
    figures = echo_alone(echo_ui, params_path, bit_period, workdir)
    return figures["times"], figures["with_echo" if echo else "without_echo"]


def thevenin(freqs, echo_ui=None, echo=True, params_path=PARAMS, bit_period=driver.BIT_PERIOD,
             workdir=None):
    """Driver and channel seen from the pads, for any receiver load (see sparams.thevenin).

    v_open is for 1 V differential open circuit at the driver behind its 50 ohm legs, so the
    pads see v_open * z / (z + z_out) for a receiver of differential impedance z.
    """
    text = netlist_text(echo_ui, echo, params_path=params_path, bit_period=bit_period,
                        workdir=workdir)
    with _scratch(workdir) as folder:
        path = Path(folder) / "thevenin.spice"
        path.write_text(text)
        return sparams.thevenin(path, freqs, workdir=folder, source_ohm=driver.SOURCE_OHM)


def tune_delay(params_path=PARAMS, bit_period=driver.BIT_PERIOD, workdir=None):
    """Line delay (ps per inch) that puts the nominal echo's centre lobe on echo.cursor.

    The trace is refitted for each trial delay, because the dielectric stages follow the
    line's capacitance.
    """
    params = load_params(params_path)
    target = params["echo"]["cursor"]

    def error(delay):
        trial = json.loads(json.dumps(params))
        trial["line"]["delay_ps_per_in"] = delay
        skin, _ = fit_trace(trial, workdir)
        with _scratch(workdir) as folder:
            spacing = trial["echo"]["spacing_in"]
            return _echo_figures(trial, skin, spacing, bit_period, folder)["lobe_ui"] - target

    delays = [params["line"]["delay_ps_per_in"], params["line"]["delay_ps_per_in"] - 5]
    errors = [error(delay) for delay in delays]
    for _ in range(PLACE_STEPS):
        if abs(errors[-1]) < PLACE_TOLERANCE_UI:
            break
        slope = (errors[-1] - errors[-2]) / (delays[-1] - delays[-2])
        delays.append(delays[-1] - errors[-1] / slope)
        errors.append(error(delays[-1]))
    if abs(errors[-1]) > PLACE_TOLERANCE_UI:
        raise RuntimeError(f"delay tuning ended {errors[-1]:+.4f} UI off after {PLACE_STEPS} steps")
    return delays[-1]


def print_placements(params_path=PARAMS, bit_period=driver.BIT_PERIOD):
    print("| Placement (UI) | Echo card (in) | Centre lobe (UI after the peak) | Centre lobe (mV) "
          "| Side lobes (mV) | Cursors k-1, k, k+1 (mV) |")
    print("|---|---|---|---|---|---|")
    for echo_ui in (None, 3, 4, 5, 6, 7, 8):
        figures = echo_alone(echo_ui, params_path, bit_period)
        cursor = int(round(figures["lobe_ui"]))
        samples = np.interp(figures["peak_time"] + bit_period * np.arange(cursor - 1, cursor + 2),
                            figures["times"], figures["echo"]) * 1e3
        label = "nominal" if echo_ui is None else f"{echo_ui:g}"
        print(f"| {label} | {figures['spacing_in']:.2f} | {figures['lobe_ui']:.3f} "
              f"| {figures['lobe'] * 1e3:.2f} | {figures['before'] * 1e3:+.2f}, "
              f"{figures['after'] * 1e3:+.2f} | {samples[0]:+.2f}, {samples[1]:+.2f}, "
              f"{samples[2]:+.2f} |")
    nominal = echo_alone(None, params_path, bit_period)
    print(f"Nominal main peak {nominal['peak'] * 1e3:.1f} mV at the pads with the echo "
          f"connectors, {nominal['without_echo'].max() * 1e3:.1f} mV without.")


def generate(params_path=PARAMS, out_path=NETLIST, echo_ui=None, echo=True, name="channel",
             workdir=None):
    """Write a channel netlist and return its text."""
    text = netlist_text(echo_ui, echo, name, params_path, workdir=workdir)
    Path(out_path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel netlist from params.toml.")
    parser.add_argument("--params", default=PARAMS, type=Path)
    parser.add_argument("--out", default=NETLIST, type=Path)
    parser.add_argument("--echo-ui", type=float,
                        help="place the echo's centre lobe this many UI after the main peak")
    parser.add_argument("--no-echo", action="store_true", help="echo connectors replaced by line")
    parser.add_argument("--name", default="channel", help="subckt name")
    parser.add_argument("--tune-delay", action="store_true",
                        help="print the line delay that puts the nominal echo on its cursor")
    parser.add_argument("--placements", action="store_true",
                        help="print the echo alone at the pads for the nominal and 3 to 8 UI")
    args = parser.parse_args(argv)

    if args.tune_delay:
        print(f"delay_ps_per_in = {tune_delay(args.params):.2f}")
        return
    if args.placements:
        print_placements(args.params)
        return
    text = generate(args.params, args.out, args.echo_ui, not args.no_echo, args.name)
    print(f"{args.out}: {text.splitlines()[1][2:]}")


if __name__ == "__main__":
    main()
