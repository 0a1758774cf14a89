#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# NETLIST
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}
INVERTED_PINS = {"Q_N"}
BUFFERS = re.compile(r"sky130_fd_sc_hd__(?:clkbuf|buf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\ds)_\d+$")
INVERTERS = re.compile(r"sky130_fd_sc_hd__(?:clkinv|clkinvlp|inv|bufinv)_\d+$")
CLOCK_GATES = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+$")
FLOPS = re.compile(r"sky130_fd_sc_hd__(?:df|edf|sdf)\w*_\d+$")
GATE_OUTPUT = "gated_clk"          # output of the RTL's clock gate wrapper

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+\s|[^()\s]+)?\s*\)")
PORT = re.compile(r"^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", re.MULTILINE)
FLOP_NAME = re.compile(r"^(?P<register>.+?)\$_[A-Z0-9_]+_$")
BIT = re.compile(r"^(?P<name>.+?)(?:\[(?P<bit>\d+)\])?$")


class ActivityError(RuntimeError):
    pass


def unescape(name):
    """A Verilog identifier as the RTL names it: the escape and its closing space removed."""
    name = name.strip()
    return name[1:] if name.startswith("\\") else name


def sta_name(name):
    """A netlist instance name as OpenSTA spells it, with brackets and dividers escaped."""
    name = name.strip()
    if not name.startswith("\\"):
        return name
    return re.sub(r"([\[\]/\\])", r"\\\1", name[1:])


def parse_netlist(text):
    """Instances as (cell, name, {pin: net}) and the input ports with their bits."""
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: unescape(net) for pin, net in CONNECTION.findall(body) if net and net.strip()}
        instances.append((cell, name.strip(), pins))
    if not instances:
        raise ActivityError("no cell instance in the netlist")
    ports = []
    for msb, lsb, name in PORT.findall(text):
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            ports += [f"{name}[{bit}]" for bit in range(low, high + 1)]
        else:
            ports.append(name)
    return instances, ports


def split_bit(name):
    match = BIT.match(name)
    return match.group("name"), None if match.group("bit") is None else int(match.group("bit"))


# MAPPING
def pin_sources(instances, ports, signals):
    """Each annotated pin and the RTL signal bit that drives it: {pin: (signal, bit, inverted)}.

    Flop outputs take their register bit, the drivers of nets that keep an RTL name take that
    signal, and the clock trees follow their root through buffers and inverters."""
    # Synthesis may re-encode a state register (one-hot for the search's phase), so a register with
    # a flop beyond its RTL width is left out whole, and so are the nets named after it.
    recoded = set()
    for cell, name, _ in instances:
        register = FLOP_NAME.match(unescape(name)) if FLOPS.match(cell) else None
        if register:
            base, bit = split_bit(register.group("register"))
            if base in signals and bit is not None and not min(signals[base][1:]) <= bit <= max(signals[base][1:]):
                recoded.add(base)

    def source(name):
        base, bit = split_bit(name)
        if base in recoded:
            return None
        if name in signals and signals[name][0] == 1:
            return name, 0
        if base in signals and bit is not None:
            width, msb, lsb = signals[base]
            if min(msb, lsb) <= bit <= max(msb, lsb):
                return base, bit
        return None

    drivers, loads, outputs = {}, {}, {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = (cell, name, pin)
                outputs.setdefault(name, []).append((pin, net))
            else:
                loads.setdefault(net, []).append((cell, name, pin))

    mapped = {}
    for port in ports:
        found = source(port)
        if found:
            mapped[port] = found + (False,)

    for cell, name, pins in instances:
        if FLOPS.match(cell):
            register = FLOP_NAME.match(unescape(name))
            found = register and source(register.group("register"))
            if found:
                for pin in ("Q", "Q_N"):
                    if pin in pins:
                        mapped[f"{sta_name(name)}/{pin}"] = found + (pin in INVERTED_PINS,)

    for net, (cell, name, pin) in drivers.items():
        key = f"{sta_name(name)}/{pin}"
        found = source(net)
        if found and key not in mapped:
            mapped[key] = found + (False,)

    # Clock trees, from the clock ports and from each gate's output
    roots = [(port, mapped[port]) for port in ports if port in mapped and port.startswith("clk")]
    for cell, name, pins in instances:
        if CLOCK_GATES.match(cell) and "GCLK" in pins:
            wrapper = unescape(name).rpartition(".")[0]
            found = source(f"{wrapper}.{GATE_OUTPUT}" if wrapper else GATE_OUTPUT)
            if not found:
                raise ActivityError(f"clock gate {unescape(name)} has no {GATE_OUTPUT} in the waveforms")
            mapped[f"{sta_name(name)}/GCLK"] = found + (False,)
            roots.append((pins["GCLK"], found + (False,)))
    while roots:
        net, (signal, bit, inverted) = roots.pop()
        for cell, name, pin in loads.get(net, []):
            inverting = bool(INVERTERS.match(cell))
            if not (inverting or BUFFERS.match(cell)):
                continue
            for out_pin, out_net in outputs.get(name, []):
                value = (signal, bit, inverted != inverting)
                mapped[f"{sta_name(name)}/{out_pin}"] = value
                roots.append((out_net, value))
    return mapped


def coverage(instances, mapped):
    """Flops and driving cell pins of the netlist, and how many of each the waveforms annotate."""
    flops = [name for cell, name, _ in instances if FLOPS.match(cell)]
    flops_annotated = sum(f"{sta_name(name)}/Q" in mapped for name in flops)
    drivers = [f"{sta_name(name)}/{pin}" for cell, name, pins in instances for pin in pins
               if pin in OUTPUT_PINS and not cell.startswith("sky130_fd_sc_hd__conb")]
    drivers_annotated = sum(pin in mapped for pin in drivers)
    return {"flops": len(flops), "flops_annotated": flops_annotated,
            "drivers": len(drivers), "drivers_annotated": drivers_annotated}


# WAVEFORMS
def read_header(lines, scope):
    """Timescale and {signal: (width, msb, lsb, id)} of the variables under scope (dot-separated)."""
    path, signals, timescale = [], {}, None
    prefix = scope.split(".")
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            text = " ".join(words[1:])
            while "$end" not in text:
                text += " " + next(lines).strip()
            timescale = text.replace("$end", "").strip()
        elif words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var":
            width, code, name = int(words[2]), words[3], words[4]
            msb, lsb = width - 1, 0
            if len(words) > 5 and words[5] != "$end":
                bounds = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", words[5])
                if not bounds:
                    raise ActivityError(f"unreadable range {words[5]} of {name}")
                msb = int(bounds.group(1))
                lsb = int(bounds.group(2)) if bounds.group(2) is not None else msb
            if path[:len(prefix)] == prefix:
                full = ".".join(path[len(prefix):] + [name])
                signals.setdefault(full, (width, msb, lsb, code))
        elif words[0] == "$enddefinitions":
            break
    if timescale is None:
        raise ActivityError("the waveforms have no $timescale")
    if not signals:
        raise ActivityError(f"no variable under scope {scope}")
    return timescale, signals


def bit_value(value, width, msb, lsb, bit):
    """One bit of a VCD vector value, left-extended as VCD extends it."""
    offset = abs(bit - lsb)
    if len(value) < width:
        fill = value[0] if value[0] in "xXzZ" else "0"
        value = fill * (width - len(value)) + value
    return value[len(value) - 1 - offset]


INVERT = {"0": "1", "1": "0"}


def translate(source, target, netlist_text, scope="tb_gumtap.dut"):
    """Writes the waveforms of the annotated pins under tb/dut and returns the coverage."""
    instances, ports = parse_netlist(netlist_text)
    with open(source) as handle:
        lines = iter(handle)
        timescale, variables = read_header(lines, scope)
        signals = {name: (width, msb, lsb) for name, (width, msb, lsb, _) in variables.items()}
        mapped = pin_sources(instances, ports, signals)
        if not mapped:
            raise ActivityError("no netlist pin maps to a signal of the waveforms")

        # One output code per signal bit and polarity, shared by every pin it drives
        codes, watched = {}, {}
        for pin, (signal, bit, inverted) in sorted(mapped.items()):
            key = (signal, bit, inverted)
            if key not in codes:
                codes[key] = code_name(len(codes))
                width, msb, lsb, code = variables[signal]
                watched.setdefault(code, []).append((width, msb, lsb, bit, inverted, codes[key]))

        with open(target, "w") as out:
            out.write(f"$timescale {timescale} $end\n$scope module tb $end\n$scope module dut $end\n")
            for pin, key in sorted(mapped.items()):
                out.write(f"$var wire 1 {codes[key]} {pin} $end\n")
            out.write("$upscope $end\n$upscope $end\n$enddefinitions $end\n")
            last, time, pending, written = {}, None, [], False
            for line in lines:
                line = line.strip()
                if not line or line.startswith("$"):
                    continue
                if line[0] == "#":
                    if time is not None and (pending or not written):
                        out.write(f"#{time}\n")
                        out.writelines(pending)
                        written = True
                    pending, time = [], int(line[1:])
                    continue
                if time is None:
                    time = 0
                if line[0] in "bB":
                    value, code = line[1:].split()
                elif line[0] in "rR":
                    continue
                else:
                    value, code = line[0], line[1:]
                for width, msb, lsb, bit, inverted, out_code in watched.get(code, ()):
                    level = bit_value(value, width, msb, lsb, bit).lower()
                    if inverted:
                        level = INVERT.get(level, level)
                    if last.get(out_code) != level:
                        last[out_code] = level
                        pending.append(f"{level}{out_code}\n")
            if time is None:
                raise ActivityError("the waveforms hold no time step")
            out.write(f"#{time}\n")
            out.writelines(pending)
    return coverage(instances, mapped), len(mapped)


def code_name(index):
    """Short VCD identifier codes from the printable range."""
    characters = [chr(c) for c in range(33, 127)]
    name = ""
    index += 1
    while index:
        index, digit = divmod(index - 1, len(characters))
        name = characters[digit] + name
    return name


def main():
    parser = argparse.ArgumentParser(description="RTL waveforms onto the routed netlist's pins for read_vcd")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--vcd", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--summary", type=Path, required=True)
    args = parser.parse_args()
    try:
        counts, pins = translate(args.vcd, args.out, args.netlist.read_text())
    except (ActivityError, OSError, ValueError) as error:
        sys.exit(f"activity: {error}")
    lines = [f"{name} = {value}\n" for name, value in counts.items()] + [f"pins_written = {pins}\n"]
    args.summary.write_text("".join(lines))
    sys.stdout.writelines(lines)


if __name__ == "__main__":
    main()
