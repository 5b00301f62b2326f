"""Stdcell chain of a timing path, simulated in ngspice."""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

DECK = Path(__file__).resolve().parent / "chain.sp"

# The macro bench takes each sequencer pin into a kit buffer of this size.
PIN_LOAD = "sg13g2_buf_2"
DRIVER = "sg13g2_buf_4"

# Edges of the stimulus (ns). The first edge into a register loads its old value,
# the data then changes, and the third edge is the one that is measured.
EDGES = (1.0, 4.0, 7.0)
DATA_CHANGE = 5.0
EDGE_TIME = 0.1
STOP = 10.0

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed\s*$", re.I | re.M)


class ChainError(Exception):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_rises: bool
    output_rises: bool
    fanout: int = 1


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    slack: float
    stages: list
    end_pin: str
    end_cell: str
    end_rises: bool
    source_rises: bool


@dataclass
class Cell:
    name: str
    inputs: list
    functions: dict = field(default_factory=dict)
    clock: str = ""
    next_state: str = ""
    clear: str = ""
    preset: str = ""


# Liberty boolean functions

def _tokens(text):
    found = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[()!'*&+|^]|\s+", text)
    if "".join(found) != text:
        raise ChainError(f"unreadable Liberty function {text!r}")
    return [token for token in found if not token.isspace()] + [None]


def parse_function(text):
    """A Liberty function as a callable of a dict of pin levels."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position]

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise ChainError(f"unbalanced Liberty function {text!r}")
            node = inner
        elif token == "!":
            operand = primary()
            node = lambda levels: not operand(levels)
        elif token in ("0", "1"):
            constant = token == "1"
            node = lambda levels: constant
        elif token and re.match(r"[A-Za-z_]", token):
            node = lambda levels, name=token: bool(levels[name])
        else:
            raise ChainError(f"unreadable Liberty function {text!r}")
        while peek() == "'":
            take()
            node = (lambda operand: lambda levels: not operand(levels))(node)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            node = (lambda left, right: lambda levels: left(levels) != right(levels))(node, primary())
        return node

    def both():
        node = exclusive()
        while peek() in ("*", "&") or (peek() and (peek() in ("(", "!") or re.match(r"[A-Za-z_01]", peek()))):
            if peek() in ("*", "&"):
                take()
            node = (lambda left, right: lambda levels: left(levels) and right(levels))(node, exclusive())
        return node

    def either():
        node = both()
        while peek() in ("+", "|"):
            take()
            node = (lambda left, right: lambda levels: left(levels) or right(levels))(node, both())
        return node

    result = either()
    if peek() is not None:
        raise ChainError(f"unreadable Liberty function {text!r}")
    return result


def _block(text, start):
    """The text of the brace block that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise ChainError("unbalanced Liberty block")


def read_cells(liberty_text, names):
    """Inputs, output functions and register pins of the named cells."""
    cells = {}
    for name in names:
        match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)", liberty_text)
        if not match:
            raise ChainError(f"the Liberty has no cell {name}")
        body = _block(liberty_text, match.end())
        cell = Cell(name, [])
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", body):
            pin_body = _block(body, pin.end())
            direction = re.search(r"direction\s*:\s*\"?(\w+)", pin_body)
            if direction and direction[1] == "input":
                cell.inputs.append(pin[1])
            function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", pin_body)
            if direction and direction[1] == "output" and function:
                cell.functions[pin[1]] = function[1]
        register = re.search(r"\bff\s*\(\s*\w+\s*,\s*\w+\s*\)", body)
        if register:
            register_body = _block(body, register.end())
            for key in ("clocked_on", "next_state", "clear", "preset"):
                value = re.search(rf"\b{key}\s*:\s*\"([^\"]*)\"", register_body)
                setattr(cell, {"clocked_on": "clock"}.get(key, key), value[1] if value else "")
        cells[name] = cell
    return cells


def operating_conditions(liberty_text):
    """Library name, process, voltage and temperature from a Liberty header."""
    library = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)", liberty_text, re.M)
    found = {}
    for key in ("nom_process", "nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{key}\s*:\s*(-?[\d.]+)\s*;", liberty_text, re.M)
        if not match:
            raise ChainError(f"the Liberty header gives no {key}")
        found[key] = float(match[1])
    if not library:
        raise ChainError("the Liberty names no library")
    return library[1], found["nom_process"], found["nom_voltage"], found["nom_temperature"]


def model_corner(library):
    """The kit's MOS corner of a stdcell library, from its name."""
    for word, corner in (("slow", "mos_ss"), ("fast", "mos_ff"), ("typ", "mos_tt")):
        if f"_{word}_" in library:
            return corner
    raise ChainError(f"no MOS corner for the library {library}")


# Path report

PIN_LINE = re.compile(r"^\s*(?:(\d+)\s+[\d.]+\s+)?[\d.]+\s+-?[\d.]+\s+-?[\d.]+\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def worst_path(report):
    """The first path of a 'report_checks -fields {input_pin fanout capacitance slew}' text."""
    start = re.search(r"(?m)^Startpoint: (\S+)", report)
    end = re.search(r"(?m)^Endpoint: (\S+)", report)
    slack = re.search(r"(?m)^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", report)
    if not (start and end and slack) or not start.start() < end.start() < slack.start():
        raise ChainError("no whole path in the timing report")
    arrival = report[end.end():report.index("data arrival time", end.end())]

    # Keep the pins after the last break, the launching clock or data port
    pins = []
    for line in arrival.splitlines():
        if "input external delay" in line:
            pins = []
            continue
        match = PIN_LINE.match(line)
        if match:
            fanout, edge, pin, cell = match.groups()
            pins.append((pin, cell, edge == "^", int(fanout) if fanout else None))
    if len(pins) < 2:
        raise ChainError("the path has no cells")

    # Start at the source port or at the clock port of a launching register
    first = 0
    for index, (pin, cell, _, _) in enumerate(pins):
        if cell == "in":
            first = index
    pins = pins[first:]
    if pins[0][1] != "in":
        raise ChainError("the path does not start at a port")
    source_rises = pins[0][2]

    stages = []
    index = 1
    while index + 1 < len(pins):
        (input_pin, cell, input_rises, _), (output_pin, output_cell, output_rises, fanout) = pins[index], pins[index + 1]
        instance, _, input_name = input_pin.rpartition("/")
        output_instance, _, output_name = output_pin.rpartition("/")
        if output_instance != instance or output_cell != cell or fanout is None:
            raise ChainError(f"the path's pins {input_pin} and {output_pin} are not one cell's")
        stages.append(Stage(instance, cell, input_name, output_name, input_rises, output_rises, fanout))
        index += 2
    if index != len(pins) - 1:
        raise ChainError("the path does not end at a pin")
    end_pin, end_cell, end_rises, _ = pins[-1]
    return TimingPath(start[1], end[1], float(slack[1]), stages, end_pin.rpartition("/")[2], end_cell, end_rises, source_rises)


# Side inputs and register levels

def sensitising(cell, stage):
    """Static levels of a stage's other inputs, and for a register its data before and after."""
    if stage.output_pin not in cell.functions:
        raise ChainError(f"{cell.name} has no function on {stage.output_pin}")
    function = cell.functions[stage.output_pin]
    others = [pin for pin in cell.inputs if pin != stage.input_pin]

    if cell.clock:
        if stage.input_pin != cell.clock.strip() or not stage.input_rises:
            raise ChainError(f"{cell.name} is not launched by a rising {stage.input_pin}")
        inverted = {"IQ": False, "IQN": True}.get(function.strip())
        if inverted is None:
            raise ChainError(f"{cell.name}: output function {function} is not the register's")
        levels = {}
        for pin in others:
            if pin == cell.next_state.strip():
                continue
            for level in (True, False):
                inactive = all(not parse_function(expression)({pin: level}) for expression in (cell.clear, cell.preset)
                               if expression and pin in expression)
                if inactive:
                    levels[pin] = level
                    break
            else:
                raise ChainError(f"{cell.name}: {pin} cannot be held inactive")
        data_after = stage.output_rises != inverted
        return levels, cell.next_state.strip(), data_after

    evaluate = parse_function(function)
    for values in itertools.product((False, True), repeat=len(others)):
        levels = dict(zip(others, values))
        before = evaluate(levels | {stage.input_pin: not stage.input_rises})
        after = evaluate(levels | {stage.input_pin: stage.input_rises})
        if before != after and after == stage.output_rises:
            return levels, None, None
    raise ChainError(f"{cell.name}: no levels make {stage.output_pin} follow {stage.input_pin} as the path does")


def idle_levels(cell, pin):
    """Static levels of every other input of a cell that only loads a net."""
    levels = {}
    for other in cell.inputs:
        if other != pin:
            levels[other] = other.endswith("_B") or other.endswith("_N")
    return levels


# Deck

def subcircuit_pins(stdcell_spice, names):
    """Pin order of each named subcircuit in the stdcell SPICE."""
    pins = {}
    text = Path(stdcell_spice).read_text()
    for name in names:
        match = re.search(rf"(?mi)^\.subckt\s+{re.escape(name)}\s+(.*(?:\n\+.*)*)", text)
        if not match:
            raise ChainError(f"the stdcell SPICE has no {name}")
        pins[name] = match[1].replace("\n+", " ").split()
    return pins


def instance_line(name, cell, order, nets):
    connections = []
    for pin in order[cell]:
        if pin == "VDD":
            connections.append("vdd")
        elif pin == "VSS":
            connections.append("0")
        else:
            connections.append(nets.get(pin, f"{name}_{pin.lower()}"))
    return f"X{name} {' '.join(connections)} {cell}"


def pwl(levels, supply):
    """A PWL source through the given levels, one change at each stimulus edge."""
    points = [f"0 {supply if levels[0] else 0}"]
    for time, (before, after) in zip(EDGES, zip(levels, levels[1:])):
        points.append(f"{time}n {supply if before else 0}")
        points.append(f"{time + EDGE_TIME}n {supply if after else 0}")
    return " ".join(points)


def deck(path, cells, order, corner, supply, temperature, models, stdcells, title):
    """The chain deck at one corner, supply and temperature, with its measures."""
    lines = []
    nets = ["n0"] + [f"n{index + 1}" for index in range(len(path.stages))]
    data_pwl = None

    for index, stage in enumerate(path.stages):
        cell = cells[stage.cell]
        levels, data_pin, data_after = sensitising(cell, stage)
        connections = {stage.input_pin: nets[index], stage.output_pin: nets[index + 1]}
        for pin, level in levels.items():
            connections[pin] = "vdd" if level else "0"
        if data_pin:
            connections[data_pin] = "data"
            data_pwl = (f"0 {supply if not data_after else 0} {DATA_CHANGE}n {supply if not data_after else 0} "
                        f"{DATA_CHANGE + EDGE_TIME}n {supply if data_after else 0}")
        lines.append(f"* {stage.instance}, {stage.input_pin} to {stage.output_pin}")
        lines.append(instance_line(f"stage{index + 1}", stage.cell, order, connections))

        # Load each stage with its next stage, once for every fanout
        if index + 1 < len(path.stages):
            following = path.stages[index + 1]
            load_cell, load_pin = following.cell, following.input_pin
        elif path.end_cell == "out":
            load_cell, load_pin = PIN_LOAD, "A"
        else:
            load_cell, load_pin = path.end_cell, path.end_pin
        load_copies = stage.fanout - 1 if index + 1 < len(path.stages) else stage.fanout
        for copy in range(load_copies):
            load_levels = idle_levels(cells[load_cell], load_pin) if load_cell in cells else {}
            load_nets = {load_pin: nets[index + 1]} | {pin: "vdd" if level else "0" for pin, level in load_levels.items()}
            lines.append(instance_line(f"load{index + 1}_{copy + 1}", load_cell, order, load_nets))

    # Alternate the source so that its last edge has the path's direction
    rises = path.source_rises
    source = pwl([not rises, rises, not rises, rises], supply)
    measures = []
    for index in range(len(path.stages)):
        measures.append(_measure(f"stage{index + 1}", nets[index], path.stages[index].input_rises,
                                 nets[index + 1], path.stages[index].output_rises, supply))
    measures.append(_measure("chain", nets[0], path.stages[0].input_rises, nets[-1], path.stages[-1].output_rises, supply))

    text = Template(DECK.read_text()).substitute(
        title=title, models=models, corner=corner, stdcells=stdcells, temperature=f"{temperature:g}",
        supply=f"{supply:g}", source=source, driver=DRIVER,
        data=data_pwl or f"0 0 {STOP}n 0", stages="\n".join(lines), stop=f"{STOP:g}n",
        measures="\n".join(measures))
    return text


def _measure(name, trigger, trigger_rises, target, target_rises, supply):
    return (f"meas tran {name} trig v({trigger}) val={supply / 2:g} {'rise' if trigger_rises else 'fall'}=last "
            f"targ v({target}) val={supply / 2:g} {'rise' if target_rises else 'fall'}=last")


def delays(log, count):
    """Stage delays and the chain's delay (ns) from an ngspice log."""
    if found := FAILURE.search(log):
        raise ChainError(f"ngspice failed: {found[0].strip()}")
    values = {}
    for name in [f"stage{index + 1}" for index in range(count)] + ["chain"]:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
        if not match:
            raise ChainError(f"the log has no {name}")
        try:
            value = float(match[1]) * 1e9
        except ValueError:
            raise ChainError(f"{name} is not a number: {match[1]!r}") from None
        if not 0 < value < STOP - EDGES[-1]:
            raise ChainError(f"{name} of {value:.4f} ns is out of range")
        values[name] = value
    return values
