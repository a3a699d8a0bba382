# ==============================================================================
# stress.py  -  held MOSFET terminal and junction voltages
# ==============================================================================
"""Usage: python3 benches/stress.py [RUN_DIR] [--deck FILE] [--raw FILE] [--keep].

RUN_DIR defaults to $SIGNOFF_DIR, the deck to RUN_DIR/run.sp and the raw file
to RUN_DIR/stress.raw, which the deck writes after `save nointernals` and its
transient. Prints device_v and forward_v, and logs the worst devices to
RUN_DIR/stress.log and stderr. The raw file is deleted once read.
"""
import argparse
import os
import re
import sys

import numpy as np

HOLD_S = 10e-12
GRID_S = 1e-12
CHUNK  = 64
RANKED = 40
GROUND = {"0", "gnd"}

# kit MOSFETs are subcircuits with ports d g s b
KIT_PREFIX = "sky130_fd_pr__"
KIT_FET    = re.compile(r"^sky130_fd_pr__(?:\w+_)?([np])fet_\w+$")
KIT_PATH   = re.compile(r"/libs\.tech/|/libs\.ref/")


class StressError(Exception):
    pass


class Device:
    def __init__(self, name, cell, polarity, nodes):
        self.name = name
        self.cell = cell
        self.polarity = polarity
        self.drain, self.gate, self.source, self.body = nodes


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def split_words(line, where):
    # quotes and braces hold expressions with spaces
    words, word, depth, quote = [], "", 0, ""
    for char in line:
        if quote:
            word += char
            if char == quote:
                quote = ""
        elif char in "'\"":
            word += char
            quote = char
        elif char == "{":
            word += char
            depth += 1
        elif char == "}":
            word += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quote or depth != 0:
        raise StressError(f"{where}: unbalanced quote or brace")
    if word:
        words.append(word)
    return words


def include_path(words, base, where):
    if len(words) < 2:
        raise StressError(f"{where}: include without a file")
    path = os.path.expandvars(words[1].strip("'\""))
    if not os.path.isabs(path):
        path = os.path.join(base, path)
    return path


def read_lines(path, top):
    """Logical lines of a file and its includes, lower case, without comments."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such netlist")
    with open(path, errors="replace") as handle:
        physical = handle.read().splitlines()
    if top:
        physical = physical[1:]

    joined = []
    for number, text in enumerate(physical, start=2 if top else 1):
        text = text.strip()
        if text.startswith("+"):
            if not joined:
                raise StressError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))

    lines = []
    control = False
    base = os.path.dirname(os.path.abspath(path))
    for number, text in joined:
        where = f"{path}:{number}"
        text = re.sub(r"\s\$\s.*$|;.*$", "", text).strip()
        if not text or text.startswith("*"):
            continue
        lowered = text.lower()
        head = lowered.split()[0]
        if head == ".control":
            control = True
            continue
        if head == ".endc":
            control = False
            continue
        if control:
            continue
        if head in (".include", ".inc", ".lib"):
            words = split_words(text, where)
            if head == ".lib" and len(words) == 2:
                continue
            child = include_path(words, base, where)
            if KIT_PATH.search(child):
                continue
            lines.extend(read_lines(child, top=False))
            continue
        if head == ".end":
            break
        lines.append((where, lowered))
    return lines


def read_netlist(path):
    """Every MOSFET of the deck, flattened, with ngspice's node names."""
    lines = read_lines(path, top=True)
    subckts, top, globals_ = {}, [], set(GROUND)
    current = None
    for where, text in lines:
        words = split_words(text, where)
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise StressError(f"{where}: .subckt inside {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            if len(words) < 2:
                raise StressError(f"{where}: .subckt without a name")
            current = (words[1], ports, [])
            continue
        if head == ".ends":
            if current is None:
                raise StressError(f"{where}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if head == ".global":
            globals_.update(words[1:])
            continue
        if head.startswith("."):
            continue
        if not head[0].isalpha():
            raise StressError(f"{where}: unknown element {head}")
        (current[2] if current is not None else top).append((where, words))
    if current is not None:
        raise StressError(f"{path}: .subckt {current[0]} has no .ends")

    devices = []

    def flatten(elements, prefix, mapping, cell, depth):
        if depth > 20:
            raise StressError(f"{prefix}: subcircuits nested too deep")

        def node(name):
            if name in globals_:
                return name
            return mapping.get(name, prefix + name)

        for where, words in elements:
            name = words[0]
            if name[0] == "m":
                if len(words) < 6:
                    raise StressError(f"{where}: MOSFET with fewer than four nodes")
                model = words[5]
                polarity = "p" if ("pfet" in model or "pmos" in model) else \
                           "n" if ("nfet" in model or "nmos" in model) else None
                if polarity is None:
                    raise StressError(f"{where}: MOSFET model {model} is neither n nor p")
                devices.append(Device(prefix + name, cell, polarity, [node(n) for n in words[1:5]]))
                continue
            if name[0] != "x":
                continue
            end = len(words)
            for index, word in enumerate(words):
                if "=" in word or word == "params:":
                    end = index
                    break
            if end < 2:
                raise StressError(f"{where}: instance without a subcircuit")
            target, nodes = words[end - 1], words[1:end - 1]
            fet = KIT_FET.match(target)
            if fet:
                if len(nodes) != 4:
                    raise StressError(f"{where}: {target} needs four nodes")
                devices.append(Device(prefix + name, cell, fet.group(1), [node(n) for n in nodes]))
                continue
            if target.startswith(KIT_PREFIX):
                continue
            if target not in subckts:
                raise StressError(f"{where}: subcircuit {target} is not defined")
            ports, body = subckts[target]
            if len(ports) != len(nodes):
                raise StressError(f"{where}: {target} has {len(ports)} ports, {len(nodes)} given")
            inner = {port: node(outer) for port, outer in zip(ports, nodes)}
            flatten(body, prefix + name + ".", inner, target, depth + 1)

    flatten(top, "", {}, "top", 0)
    if not devices:
        raise StressError(f"{path}: no MOSFET found")
    return devices


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------
def read_raw(path):
    """Node voltages of the first real plot of an ngspice raw file."""
    if not os.path.isfile(path):
        raise StressError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line in ("Binary:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count")
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{path}: not a real plot")
    if count != len(names) or count < 2 or names[0] != "time" or points < 2:
        raise StressError(f"{path}: no time and node vectors")

    if line == "Binary:":
        size = count * points * 8
        if len(data) - position < size:
            raise StressError(f"{path}: {points} points announced, the file is shorter")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        values = values.reshape(points, count)
    else:
        words = data[position:].decode("latin-1").split()
        values = []
        index = 0
        try:
            for point in range(points):
                if int(words[index]) != point:
                    raise StressError(f"{path}: point {point} out of order")
                values.append([float(word) for word in words[index + 1:index + 1 + count]])
                index += 1 + count
        except (IndexError, ValueError):
            raise StressError(f"{path}: unreadable value after point {len(values)}")
        values = np.array(values)
        if values.shape != (points, count):
            raise StressError(f"{path}: {points} points announced, fewer read")

    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: a value is not finite")
    time = values[:, 0].copy()
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")
    vectors = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            vectors[match.group(1)] = values[:, index]
        elif "(" not in name and "#" not in name:
            vectors[name] = values[:, index]
    return time, vectors


# ------------------------------------------------------------------------------
# Held voltages
# ------------------------------------------------------------------------------
def held(values, span):
    """Lowest value over each window of span grid points, indexed by the window's start."""
    count = values.shape[-1] - span + 1
    if count < 1:
        raise StressError("record shorter than the hold window")
    floor = values[..., :count].copy()
    for shift in range(1, span):
        np.minimum(floor, values[..., shift:shift + count], out=floor)
    return floor


def pair_waveforms(device, wave):
    d, g, s, b = (wave(n) for n in (device.drain, device.gate, device.source, device.body))
    terminal = {"vgs": np.abs(g - s), "vgd": np.abs(g - d), "vds": np.abs(d - s)}
    if device.polarity == "n":
        junction = {"vbs": b - s, "vbd": b - d}
    else:
        junction = {"vsb": s - b, "vdb": d - b}
    return terminal, junction


def measure(devices, time, vectors, hold_s=HOLD_S, grid_s=GRID_S):
    """Worst held value of every device: (device, kind, pair, value, instant, peak)."""
    missing = sorted({n for device in devices
                      for n in (device.drain, device.gate, device.source, device.body)
                      if n not in GROUND and n not in vectors})
    if missing:
        shown = ", ".join(missing[:8])
        raise StressError(f"{len(missing)} device nodes not in the raw file: {shown}")
    if time[-1] - time[0] < hold_s:
        raise StressError("record shorter than the hold window")

    grid = np.arange(time[0], time[-1] + grid_s / 2, grid_s)
    span = int(round(hold_s / grid_s)) + 1
    results = []
    for start in range(0, len(devices), CHUNK):
        cache = {}

        def wave(name):
            if name in GROUND:
                return np.zeros_like(grid)
            if name not in cache:
                cache[name] = np.interp(grid, time, vectors[name])
            return cache[name]

        for device in devices[start:start + CHUNK]:
            terminal, junction = pair_waveforms(device, wave)
            for kind, pairs in (("terminal", terminal), ("junction", junction)):
                best = None
                for pair, values in pairs.items():
                    floor = held(values, span)
                    at = int(np.argmax(floor))
                    entry = (float(floor[at]), pair, float(grid[at]), float(values.max()))
                    if best is None or entry[0] > best[0]:
                        best = entry
                value, pair, instant, peak = best
                results.append((device, kind, pair, value, instant, peak))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def worst(results, kind):
    chosen = [entry for entry in results if entry[1] == kind]
    return max(chosen, key=lambda entry: entry[3])


def describe(entry):
    device, _, pair, value, instant, peak = entry
    return (f"{device.name} ({device.cell}, {device.polarity}fet) {pair} {value:.3f} V "
            f"held from {instant * 1e9:.3f} ns, peak {peak:.3f} V")


def report(results, log):
    terminal = worst(results, "terminal")
    junction = worst(results, "junction")
    device_v = terminal[3]

    # a junction held in reverse reads as no forward bias
    forward_v = max(junction[3], 0.0)

    log.append(f"devices read: {len(results) // 2}")
    log.append(f"worst terminal voltage: {describe(terminal)}")
    log.append(f"worst forward junction: {describe(junction)}")

    log.append("")
    log.append("worst device of each cell")
    log.append(f"{'cell':<12} {'kind':<9} {'device':<28} {'pair':<4} {'held V':>7} {'from ns':>9} {'peak V':>7}")
    for cell in sorted({entry[0].cell for entry in results}):
        for kind in ("terminal", "junction"):
            entry = worst([e for e in results if e[0].cell == cell], kind)
            device, _, pair, value, instant, peak = entry
            log.append(f"{cell:<12} {kind:<9} {device.name:<28} {pair:<4} {value:7.3f} "
                       f"{instant * 1e9:9.3f} {peak:7.3f}")

    # one line a device of a cell, at its worst instance
    for kind, title in (("terminal", "largest terminal voltages"), ("junction", "largest forward junctions")):
        log.append("")
        log.append(f"{title}, worst instance of each device of a cell")
        log.append(f"{'cell':<12} {'device':<28} {'pair':<4} {'held V':>7} {'from ns':>9} {'peak V':>7}")
        kept = {}
        for entry in results:
            if entry[1] != kind:
                continue
            key = (entry[0].cell, entry[0].name.rsplit(".", 1)[-1])
            if key not in kept or entry[3] > kept[key][3]:
                kept[key] = entry
        for entry in sorted(kept.values(), key=lambda e: -e[3])[:RANKED]:
            device, _, pair, value, instant, peak = entry
            log.append(f"{device.cell:<12} {device.name:<28} {pair:<4} {value:7.3f} "
                       f"{instant * 1e9:9.3f} {peak:7.3f}")
    return device_v, forward_v


def main(argv=None):
    parser = argparse.ArgumentParser(description="held MOSFET terminal and junction voltages")
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--deck")
    parser.add_argument("--raw")
    parser.add_argument("--log")
    parser.add_argument("--keep", action="store_true", help="leave the raw file in place")
    args = parser.parse_args(argv)

    if not args.run_dir and not (args.deck and args.raw):
        print("stress: no run folder and no deck and raw file given", file=sys.stderr)
        return 2
    run_dir = args.run_dir or os.path.dirname(os.path.abspath(args.raw))
    deck = args.deck or os.path.join(run_dir, "run.sp")
    raw = args.raw or os.path.join(run_dir, "stress.raw")
    log_path = args.log or os.path.join(run_dir, "stress.log")

    log = [f"deck {deck}", f"raw {raw}", f"hold window {HOLD_S * 1e12:.0f} ps on a {GRID_S * 1e12:.0f} ps grid"]
    try:
        try:
            devices = read_netlist(deck)
            time, vectors = read_raw(raw)
        finally:
            if not args.keep and os.path.isfile(raw):
                os.remove(raw)
        results = measure(devices, time, vectors)
        log.append(f"record {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, {len(time)} points")
        device_v, forward_v = report(results, log)
    except StressError as error:
        log.append(f"failed: {error}")
        print(f"stress: {error}", file=sys.stderr)
        write_log(log_path, log)
        return 1

    if not write_log(log_path, log):
        return 1
    print("\n".join(log), file=sys.stderr)
    print(f"device_v = {device_v:.4f}")
    print(f"forward_v = {forward_v:.4f}")
    return 0


def write_log(path, lines):
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        print(f"stress: can't write {path}: {error}", file=sys.stderr)
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())
