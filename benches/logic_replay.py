#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_replay.py: gate-level replay of the cosimulated logic
# ---------------------------------------------------------------------------
import argparse
import glob
import pathlib
import re
import resource
import subprocess
import sys

CELL_DIR = pathlib.Path("/opt/orfs/flow/platforms/asap7/verilog/stdcell")
CELL_MODELS = "asap7sc7p5t_*_RVT_TT_*.v"
SEQUENTIAL_MODELS = "asap7sc7p5t_SEQ_RVT_TT_*.v"

# Internal nets of each flop model that load a state while forced high, by the
# value of the register the flop holds. The kit's flops keep their state in a
# UDP, which no assignment reaches; its set and reset inputs do.
FLOP_LOADS = {
    "DFFASRHQNx1_ASAP7_75t_R": {"0": "int_fwire_s", "1": "int_fwire_r"},
}
FLOP_OUTPUT = "QN"

TOP = "hawq_replay"
INSTANCE = "u_logic"
GATE_VCD = "gate.vcd"

# Replay time is activity-file time less its start, plus this many units, in
# which the flops are loaded before the gate-level file opens.
OFFSET = 2


class ReplayError(Exception):
    pass


# ---------------------------------------------------------------------------
# Activity file
# ---------------------------------------------------------------------------

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class Var:
    def __init__(self, kind, width, code, msb, lsb):
        self.kind = kind
        self.width = width
        self.code = code
        self.msb = msb
        self.lsb = lsb

    def index(self, bit):
        """Position of HDL bit `bit` in a value string, MSB first."""
        low, high = sorted((self.msb, self.lsb))
        if not low <= bit <= high:
            raise ReplayError(f"bit {bit} lies outside [{self.msb}:{self.lsb}]")
        return self.msb - bit if self.msb >= self.lsb else bit - self.msb


class Vcd:
    """Variables and value changes of a VCD file.

    `keep(path)` chooses by full name (scopes and name joined by '/') the
    variables whose changes are kept; all are kept without it. A value is a
    string of one character a bit, MSB first.
    """

    def __init__(self, path, keep=None):
        path = pathlib.Path(path)
        if not path.is_file() or path.stat().st_size == 0:
            raise ReplayError(f"missing or empty activity file {path}")
        self.path = path
        self.unit = None
        self.vars = {}
        self.changes = {}
        self.start = None
        self.end = None
        with path.open() as stream:
            self._header(stream, keep)
            self._body(stream)
        if self.unit is None:
            raise ReplayError(f"{path}: no $timescale")
        if self.start is None:
            raise ReplayError(f"{path}: no time stamps")

    def _header(self, stream, keep):
        scopes = []
        tokens = self._tokens(stream)
        for token in tokens:
            if token == "$enddefinitions":
                self._expect_end(tokens)
                if scopes:
                    raise ReplayError(f"{self.path}: scope {'/'.join(scopes)} left open")
                return
            if token in ("$date", "$version", "$comment"):
                self._skip(tokens)
            elif token == "$timescale":
                words = self._until_end(tokens)
                match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(words))
                if not match:
                    raise ReplayError(f"{self.path}: timescale {' '.join(words)} not understood")
                self.unit = int(match.group(1)) * UNITS[match.group(2)]
                self.timescale = match.group(1) + match.group(2)
            elif token == "$scope":
                words = self._until_end(tokens)
                if len(words) != 2:
                    raise ReplayError(f"{self.path}: scope line {' '.join(words)} not understood")
                scopes.append(words[1])
            elif token == "$upscope":
                self._expect_end(tokens)
                if not scopes:
                    raise ReplayError(f"{self.path}: $upscope outside any scope")
                scopes.pop()
            elif token == "$var":
                self._var(self._until_end(tokens), scopes, keep)
            else:
                raise ReplayError(f"{self.path}: unexpected {token} in the header")
        raise ReplayError(f"{self.path}: header has no $enddefinitions")

    def _var(self, words, scopes, keep):
        if len(words) not in (4, 5) or not words[1].isdigit():
            raise ReplayError(f"{self.path}: variable line {' '.join(words)} not understood")
        kind, width, code, name = words[0], int(words[1]), words[2], words[3]
        msb, lsb = width - 1, 0
        bits = words[4] if len(words) == 5 else None
        if bits is None:
            match = re.fullmatch(r"(.+?)(\[-?\d+(?::-?\d+)?\])", name)
            if match and not name.startswith("\\"):
                name, bits = match.groups()
        if bits is not None:
            match = re.fullmatch(r"\[(-?\d+)(?::(-?\d+))?\]", bits)
            if not match:
                raise ReplayError(f"{self.path}: range {bits} of {name} not understood")
            msb = int(match.group(1))
            lsb = int(match.group(2)) if match.group(2) is not None else msb
            if abs(msb - lsb) + 1 != width:
                raise ReplayError(f"{self.path}: {name} {bits} is not {width} bits wide")
        full = "/".join([*scopes, name])
        var = Var(kind, width, code, msb, lsb)
        self.vars[full] = var
        if keep is None or keep(full):
            self.changes.setdefault(code, [])

    def _body(self, stream):
        # Icarus writes parameter values ahead of the first time stamp.
        time = None
        early = []
        widths = {var.code: var.width for var in self.vars.values()}
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            head = words[0]
            if head[0] == "#":
                try:
                    stamp = int(head[1:])
                except ValueError:
                    raise ReplayError(f"{self.path}: time stamp {head} not understood") from None
                if time is not None and stamp < time:
                    raise ReplayError(f"{self.path}: time runs back to {stamp}")
                time = stamp
                if self.start is None:
                    self.start = stamp
                    for code, value in early:
                        self._record(code, value, stamp, widths)
                self.end = stamp
                continue
            if head in ("$dumpvars", "$dumpall", "$end"):
                continue
            if head in ("$dumpoff", "$dumpon"):
                raise ReplayError(f"{self.path}: {head} is not replayed")
            if head == "$comment":
                if words[-1] != "$end":
                    raise ReplayError(f"{self.path}: comment over several lines")
                continue
            kind = head[0]
            if kind in "01xzXZ" and len(words) == 1:
                value, code = kind.lower(), head[1:]
            elif kind in "bB" and len(words) == 2:
                value, code = head[1:].lower(), words[1]
                if not value or set(value) - set("01xz"):
                    raise ReplayError(f"{self.path}: vector value {head} not understood")
            elif kind in "rR" and len(words) == 2:
                continue
            else:
                raise ReplayError(f"{self.path}: line {number} after the header not understood: {line.strip()}")
            if code not in widths:
                raise ReplayError(f"{self.path}: change of an undeclared variable {code}")
            if time is None:
                early.append((code, value))
            else:
                self._record(code, value, time, widths)

    def _record(self, code, value, time, widths):
        history = self.changes.get(code)
        if history is None:
            return
        width = widths[code]
        if len(value) < width:
            fill = value[0] if value[0] in "xz" else "0"
            value = fill * (width - len(value)) + value
        elif len(value) > width:
            raise ReplayError(f"{self.path}: value {value} wider than {width} bits")
        if history and history[-1][0] == time:
            history[-1] = (time, value)
        else:
            history.append((time, value))

    @staticmethod
    def _tokens(stream):
        for line in stream:
            yield from line.split()

    def _until_end(self, tokens):
        words = []
        for token in tokens:
            if token == "$end":
                return words
            words.append(token)
        raise ReplayError(f"{self.path}: header ends inside a section")

    def _expect_end(self, tokens):
        if self._until_end(tokens):
            raise ReplayError(f"{self.path}: unexpected words before $end")

    def _skip(self, tokens):
        self._until_end(tokens)

    def find(self, name):
        if name not in self.vars:
            raise ReplayError(f"{self.path} has no variable {name}")
        return self.vars[name]

    def history(self, name):
        var = self.find(name)
        if var.code not in self.changes:
            raise ReplayError(f"{self.path}: changes of {name} were not kept")
        return self.changes[var.code]

    def value_at(self, name, time):
        value = None
        for stamp, new in self.history(name):
            if stamp > time:
                break
            value = new
        if value is None:
            raise ReplayError(f"{self.path}: {name} has no value at {time}")
        return value

    def toggles(self, name, bit=None):
        """Changes between 0 and 1 after the first value, of one bit or all."""
        var = self.find(name)
        positions = range(var.width) if bit is None else [var.index(bit)]
        count = 0
        history = self.history(name)
        for position in positions:
            previous = history[0][1][position] if history else None
            for _, value in history[1:]:
                if value[position] != previous:
                    if {previous, value[position]} == {"0", "1"}:
                        count += 1
                    previous = value[position]
        return count


# ---------------------------------------------------------------------------
# Gate-level netlist
# ---------------------------------------------------------------------------

class Netlist:
    """Ports and flops of one module of a netlist that Yosys wrote."""

    def __init__(self, path, top):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ReplayError(f"missing netlist {path}")
        text = path.read_text()
        match = re.search(rf"^module\s+{re.escape(top)}\s*\((.*?)\);(.*?)^endmodule", text, re.S | re.M)
        if not match:
            raise ReplayError(f"{path} has no module {top}")
        self.path = path
        self.top = top
        self.order = [name.strip() for name in match.group(1).split(",")]
        body = match.group(2)
        self.inputs = {}
        self.outputs = {}
        for direction, msb, lsb, name in re.findall(
                r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", body, re.M):
            width = abs(int(msb) - int(lsb)) + 1 if msb else 1
            (self.inputs if direction == "input" else self.outputs)[name] = width
        missing = set(self.order) - set(self.inputs) - set(self.outputs)
        if missing or not self.inputs or not self.outputs:
            raise ReplayError(f"{path}: ports {', '.join(sorted(missing)) or 'of either direction'} not declared")
        self.cells = re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", body, re.M)

    def flops(self, sequential):
        """(cell, instance) of every instance of a sequential cell."""
        return [(cell, name) for cell, name in self.cells if cell in sequential]


def sequential_cells(directory=CELL_DIR):
    names = set()
    for path in sorted(glob.glob(str(directory / SEQUENTIAL_MODELS))):
        names |= set(re.findall(r"^module\s+(\w+)", pathlib.Path(path).read_text(), re.M))
    if not names:
        raise ReplayError(f"no sequential cell models in {directory}")
    return names


def register_of(instance):
    """RTL register and bit that a flop holds, from its name, as (path, bit)."""
    name = instance.lstrip("\\")
    match = re.fullmatch(r"(.+?)(?:\[(\d+)\])?_reg", name)
    if not match:
        raise ReplayError(f"flop {instance} is not named after a register")
    path = match.group(1).replace(".", "/")
    return path, int(match.group(2)) if match.group(2) is not None else None


# ---------------------------------------------------------------------------
# Replay bench
# ---------------------------------------------------------------------------

def verilog_value(value):
    return f"{len(value)}'b{value}"


def escaped(name):
    return f"{name} " if name.startswith("\\") else name


def state_at_start(rtl, scope, netlist, sequential):
    """Value of each flop's register at the start of the file, by instance."""
    state = {}
    for cell, instance in netlist.flops(sequential):
        if cell not in FLOP_LOADS:
            raise ReplayError(f"no way to load the state of {cell} ({instance})")
        register, bit = register_of(instance)
        name = f"{scope}/{register}"
        var = rtl.find(name)
        value = rtl.value_at(name, rtl.start)
        if bit is None:
            if var.width != 1:
                raise ReplayError(f"flop {instance} names all {var.width} bits of {register}")
            state[instance] = (cell, name, None, value)
        else:
            state[instance] = (cell, name, bit, value[var.index(bit)])
    return state


def port_history(rtl, scope, netlist):
    """Changes of each input port, and its value at the start."""
    histories = {}
    for name, width in netlist.inputs.items():
        full = f"{scope}/{name}"
        if full not in rtl.vars:
            raise ReplayError(f"input port {name} of {netlist.top} is not in {rtl.path} under {scope}")
        if rtl.vars[full].width != width:
            raise ReplayError(f"port {name} is {width} bits in the netlist, {rtl.vars[full].width} in {rtl.path}")
        histories[name] = rtl.history(full)
    for name, width in netlist.outputs.items():
        full = f"{scope}/{name}"
        if full not in rtl.vars:
            raise ReplayError(f"output port {name} of {netlist.top} is not in {rtl.path} under {scope}")
        if rtl.vars[full].width != width:
            raise ReplayError(f"port {name} is {width} bits in the netlist, {rtl.vars[full].width} in {rtl.path}")
    return histories


def bench_text(rtl, netlist, histories, state):
    start = rtl.start
    lines = [
        f"`timescale {rtl.timescale}/{rtl.timescale}",
        "",
        f"module {TOP};",
    ]
    for name, width in netlist.inputs.items():
        lines.append(f"  reg  {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    for name, width in netlist.outputs.items():
        lines.append(f"  wire {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    connections = ",\n".join(f"    .{name}({name})" for name in netlist.order)
    lines += [f"  {netlist.top} {INSTANCE} (", connections, "  );", ""]

    lines.append("  initial begin")
    for name, history in histories.items():
        lines.append(f"    {name} = {verilog_value(_value_at(history, start))};")
    loads = []
    for instance, (cell, _, _, value) in state.items():
        if value in FLOP_LOADS[cell]:
            loads.append(f"{INSTANCE}.{escaped(instance)}.{FLOP_LOADS[cell][value]}")
    lines += [f"    force {net} = 1'b1;" for net in loads]
    lines.append("    #1;")
    lines += [f"    release {net};" for net in loads]
    lines += ["    #1;", f'    $dumpfile("{GATE_VCD}");', f"    $dumpvars(0, {INSTANCE});", f"    $dumpvars(1, {TOP});"]

    events = {}
    for name, history in histories.items():
        for stamp, value in history:
            if stamp > start:
                events.setdefault(stamp, []).append((name, value))
    now = start
    for stamp in sorted(events):
        lines.append(f"    #{stamp - now};")
        lines += [f"    {name} = {verilog_value(value)};" for name, value in events[stamp]]
        now = stamp
    lines += [f"    #{rtl.end - now + 1};", "    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def _value_at(history, time):
    value = None
    for stamp, new in history:
        if stamp > time:
            break
        value = new
    if value is None:
        raise ReplayError(f"no value at {time}")
    return value


def run_bench(folder, text, netlist, models):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{TOP}.v"
    bench.write_text(text)
    binary = folder / f"{TOP}.vvp"
    vcd = folder / GATE_VCD
    vcd.unlink(missing_ok=True)
    commands = [
        ["iverilog", "-g2012", "-o", str(binary), str(bench), str(netlist), *models],
        ["vvp", "-n", str(binary)],
    ]
    for command in commands:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise ReplayError(f"{command[0]} is not installed") from None
        (folder / f"{command[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise ReplayError(f"{command[0]} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    if "$finish called" not in done.stdout + done.stderr:
        raise ReplayError("the replay did not reach its end")
    return vcd


# ---------------------------------------------------------------------------
# Gate-level against RTL
# ---------------------------------------------------------------------------

def compare_from(rtl, scope, clock, reset, settle_edges):
    """Time from which outputs must agree: the start, or after a reset's release.

    A window that holds the release of reset compares from the
    `settle_edges`th rising edge of `clock` after it.
    """
    releases = [stamp for stamp, value, previous in _edges(rtl.history(f"{scope}/{reset}")) if value == "1"]
    if not releases:
        return rtl.start
    edges = [stamp for stamp, value, _ in _edges(rtl.history(f"{scope}/{clock}"))
             if value == "1" and stamp > releases[-1]]
    if len(edges) < settle_edges:
        raise ReplayError(f"fewer than {settle_edges} {clock} edges after the release of {reset}")
    return edges[settle_edges - 1]


def _edges(history):
    for (_, previous), (stamp, value) in zip(history, history[1:]):
        if value != previous:
            yield stamp, value, previous


def disagreements(rtl_history, gate_history, shift, start, end):
    """Times in [start, end] where the two differ; gate times less `shift`."""
    gate = [(stamp - shift, value) for stamp, value in gate_history]
    times = sorted({start} | {stamp for stamp, _ in rtl_history + gate if start <= stamp <= end})
    found = []
    for time in times:
        want, got = _value_at(rtl_history, time), _value_at(gate, time)
        if want != got:
            found.append((time, want, got))
    return found


def check_outputs(rtl, scope, gate, netlist, start):
    shift = OFFSET - rtl.start
    found = []
    for name in netlist.outputs:
        for time, want, got in disagreements(rtl.history(f"{scope}/{name}"), gate.history(f"{TOP}/{name}"),
                                             shift, start, rtl.end):
            found.append(f"{name} at {time}: RTL {want}, gates {got}")
    return found


def flop_output(instance):
    """Name of a flop's output in the gate-level file, which Icarus writes unescaped."""
    return f"{TOP}/{INSTANCE}/{instance.lstrip(chr(92))}/{FLOP_OUTPUT}"


def check_state(rtl, gate, state):
    """Each flop against its register at the end of the file."""
    found = []
    inverse = {"0": "1", "1": "0"}
    for instance, (_, name, bit, _) in state.items():
        value = rtl.value_at(name, rtl.end)
        if bit is not None:
            value = value[rtl.find(name).index(bit)]
        held = gate.value_at(flop_output(instance), rtl.end + OFFSET - rtl.start)
        if inverse.get(held, held) != value:
            found.append(f"{instance}: RTL {value}, gates {inverse.get(held, held)}")
    return found


# ---------------------------------------------------------------------------
# Replay
# ---------------------------------------------------------------------------

def cpu_seconds():
    """CPU seconds of this process and of the simulators it has run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total


def replay(vcd, scope, netlist_path, top, folder, clock="ckl", reset="rst_n", settle_edges=4,
           cell_dir=CELL_DIR):
    """Replays the ports of `scope` into the netlist and returns its figures."""
    spent = cpu_seconds()
    folder = pathlib.Path(folder).resolve()
    netlist = Netlist(pathlib.Path(netlist_path).resolve(), top)
    scope = scope.strip("/")
    rtl = Vcd(vcd, keep=lambda name: name.startswith(scope + "/"))
    if not any(name.startswith(scope + "/") for name in rtl.vars):
        raise ReplayError(f"{rtl.path} has no scope {scope}")
    for port in (clock, reset):
        if port not in netlist.inputs:
            raise ReplayError(f"{top} has no input {port}")
    models = sorted(glob.glob(str(pathlib.Path(cell_dir) / CELL_MODELS)))
    if not models:
        raise ReplayError(f"no cell models {CELL_MODELS} in {cell_dir}")

    histories = port_history(rtl, scope, netlist)
    state = state_at_start(rtl, scope, netlist, sequential_cells(pathlib.Path(cell_dir)))
    path = run_bench(folder, bench_text(rtl, netlist, histories, state), netlist.path, models)

    flop_outputs = {flop_output(instance) for instance in state}
    gate = Vcd(path, keep=lambda name: name.count("/") == 1 or name in flop_outputs)
    start = compare_from(rtl, scope, clock, reset, settle_edges)
    outputs = check_outputs(rtl, scope, gate, netlist, start)
    held = check_state(rtl, gate, state)
    return {
        "vcd": path,
        "scope": f"{TOP}/{INSTANCE}",
        "window_ns": (rtl.end - rtl.start) * rtl.unit * 1e9,
        "compared_ns": (rtl.end - start) * rtl.unit * 1e9,
        "flops": len(state),
        "output_disagreements": outputs,
        "state_disagreements": held,
        "cpu_s": cpu_seconds() - spent,
    }


def main():
    parser = argparse.ArgumentParser(description="Replays a VCD's ports into a gate-level netlist")
    parser.add_argument("vcd")
    parser.add_argument("scope", help="scope of the logic in the VCD, as a/b")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--top", default="hawq_logic")
    parser.add_argument("--clock", default="ckl")
    parser.add_argument("--reset", default="rst_n")
    parser.add_argument("--settle-edges", type=int, default=4)
    options = parser.parse_args()
    try:
        result = replay(options.vcd, options.scope, options.netlist, options.top, options.folder,
                        options.clock, options.reset, options.settle_edges)
    except ReplayError as error:
        print(f"replay failed: {error}", file=sys.stderr)
        return 1
    print(f"replay_vcd {result['vcd']}")
    print(f"replay_scope {result['scope']}")
    print(f"replay_window_ns = {result['window_ns']:.3f}")
    print(f"replay_compared_ns = {result['compared_ns']:.3f}")
    print(f"replay_flops = {result['flops']}")
    print(f"replay_cpu_s = {result['cpu_s']:.2f}")
    failed = False
    for kind in ("output", "state"):
        found = result[f"{kind}_disagreements"]
        print(f"replay_{kind}_disagreements = {len(found)}")
        for line in found[:10]:
            print(f"  {line}", file=sys.stderr)
        failed |= bool(found)
    if failed:
        print("replay failed: the gate-level netlist and the RTL disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
