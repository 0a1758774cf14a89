#!/usr/bin/env python3
import argparse
import math
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from channel import sparams

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "params.toml"
NETLIST = HERE / "channel.spice"
FIT_STEPS = 8            # secant steps of the loss fit
FIT_TOLERANCE_DB = 0.002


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
        raw = tomllib.load(handle)

    for section in ("line", "loss", "echo"):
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

    echo = raw["echo"]
    has_spacing = "spacing_in" in echo
    if has_spacing == ("target_ui" in echo):
        raise ValueError("params: [echo] needs exactly one of spacing_in and target_ui")
    echo_params = {"ui_ps": _number(echo, "ui_ps", "echo")}
    if has_spacing:
        echo_params["spacing_in"] = _number(echo, "spacing_in", "echo")
    else:
        echo_params["target_ui"] = _number(echo, "target_ui", "echo")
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
    return {"line": line, "loss": loss, "echo": echo_params, "segments": segments}


def resolve_layout(params, echo_ui=None, no_echo=False):
    """Segments with every card length set, for an echo at echo_ui UI if given."""
    line, echo = params["line"], params["echo"]
    segments = [dict(s) for s in params["segments"]]
    pair = [s for s in segments if s.get("name") in echo["connectors"]]

    if echo_ui is not None:
        target = echo_ui
    else:
        target = echo.get("target_ui")
    if target is None:
        spacing = echo["spacing_in"]
    else:
        # Round trip between connector centres is target UI.
        half_trip = target * echo["ui_ps"] / 2 - sum(s["delay_ps"] for s in pair) / 2
        spacing = half_trip / line["delay_ps_per_in"]
    if spacing <= 0:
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
        raise ValueError(f"cards are longer than the {line['trace_length_in']} in trace")
    for segment in segments:
        if segment["kind"] == "card" and segment["fill"]:
            segment["length_in"] = remainder

    if no_echo:
        for segment in pair:
            segment["z_ohm"] = line["z0_ohm"]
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


def netlist_text(params, segments, skin_scale, name="channel", note="", source="channel/params.toml"):
    lines = [f"* Generated by channel/generate.py from {source} (do not edit by hand)"]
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


# LOSS FIT
def fit_loss(params, segments, name="channel", workdir=None):
    """Scale the skin coefficient until SDD21 at target_hz equals target_db.

    Returns the skin coefficient (ohm per inch at 1 GHz) and the loss in dB it gives.
    """
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="channel_fit_") as scratch:
            return fit_loss(params, segments, name, scratch)

    loss = params["loss"]
    Path(workdir).mkdir(parents=True, exist_ok=True)
    path = Path(workdir) / "fit.spice"

    def loss_db(scale):
        path.write_text(netlist_text(params, segments, scale, name))
        return -sparams.sdd21_db(path, loss["target_hz"], name, workdir)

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
    return scales[-1], errors[-1] + loss["target_db"]


def generate(params_path=PARAMS, out_path=NETLIST, echo_ui=None, no_echo=False,
             name="channel", workdir=None):
    """Write the channel netlist and return (skin coefficient, fitted loss in dB)."""
    params = load_params(params_path)
    segments = resolve_layout(params, echo_ui, no_echo)
    scale, loss_db = fit_loss(params, segments, name, workdir)

    echo_card = next(s for s in segments if s["kind"] == "card" and s["echo"])
    if no_echo:
        variant = "no echo"
    else:
        variant = f"echo card {echo_card['length_in']:.4g} in"
        if echo_ui is not None:
            variant += f" (--echo-ui {echo_ui:g})"
    note = (f"{variant}, skin {scale:.5g} ohm/in at 1 GHz, "
            f"SDD21 -{loss_db:.2f} dB at {params['loss']['target_hz'] / 1e6:g} MHz")
    params_path = Path(params_path).resolve()
    source = "channel/params.toml" if params_path == PARAMS else str(params_path)
    Path(out_path).write_text(netlist_text(params, segments, scale, name, note, source))
    return scale, loss_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel netlist from params.toml.")
    parser.add_argument("--params", default=PARAMS, type=Path)
    parser.add_argument("--out", default=NETLIST, type=Path)
    parser.add_argument("--echo-ui", type=float, help="put the echo this many UI after the cursor")
    parser.add_argument("--no-echo", action="store_true",
                        help="echo connectors at the line impedance and no stub")
    parser.add_argument("--name", default="channel", help="subckt name")
    args = parser.parse_args(argv)
    if args.echo_ui is not None and args.no_echo:
        parser.error("--echo-ui and --no-echo exclude each other")

    scale, loss_db = generate(args.params, args.out, args.echo_ui, args.no_echo, args.name)
    print(f"{args.out}: skin {scale:.5g} ohm/in at 1 GHz, "
          f"SDD21 {-loss_db:.3f} dB at {load_params(args.params)['loss']['target_hz'] / 1e6:g} MHz")


if __name__ == "__main__":
    main()
