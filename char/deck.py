from dataclasses import dataclass

# the input ramp starts after DELAY; a straight ramp crosses 20 to 80 percent in 0.6 of its length
DELAY = 10e-12
RAMP = 0.6
# delay and slope are read where the output has passed STOP of its swing; the
# run then goes on to SETTLE times that time, so that the supply charge holds
# the inner nodes' tail too; a run that reaches LIMIT fails
STOP = 0.98
SETTLE = 3
LIMIT = 200e-9
# largest time step up to the stop: a share of the output transition of the point before
SHARE = 10
FIRST_STEP = 1e-12
SUPPLY = "vvpwr"
# each source's current is integrated on a capacitor of COUNTER farads, which a
# resistor of DRAIN ohms holds at its operating point
COUNTER = 1e-12
DRAIN = 1e9


@dataclass(frozen=True)
class Point:
    id: int
    pin: str
    side: int
    edge: str
    slew: int
    load: int


def name(pin):
    return f"v{pin.lower()}"


def level(value, vdd):
    return vdd if value else 0.0


def constant(pin, value, vdd):
    v = level(value, vdd)
    return f"alter @{name(pin)}[pwl] = [ 0 {v:.6g} 1e-9 {v:.6g} ]"


def power(sources):
    # the power that the sources of (name, volts) deliver, as an ngspice expression
    return "-(" + " + ".join(f"i({source}) * {volts:g}" for source, volts in sources) + ")"


def ramp(pin, edge, slew, vdd):
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    length = slew * 1e-9 / RAMP
    return (f"alter @{name(pin)}[pwl] = [ 0 {start:.6g} {DELAY:.6g} {start:.6g} "
            f"{DELAY + length:.6g} {end:.6g} ]")


def output_edge(function, pin, edge, side):
    before = function.evaluate({**side, pin: edge == "fall"})
    after = function.evaluate({**side, pin: edge == "rise"})
    if before == after:
        raise ValueError(f"{pin} {edge} does not switch {function.output} under {side}")
    return "rise" if after else "fall"


def plan(function, grid, only=None):
    index_1, index_2 = grid
    points = []
    for pin in only or function.inputs:
        for side in range(len(function.sides(pin))):
            for edge in ("rise", "fall"):
                for slew in range(len(index_1)):
                    for load in range(len(index_2)):
                        points.append(Point(len(points), pin, side, edge, slew, load))
    return points


def build(cell, netlist, ports, function, corner, grid, models, options, step=None, only=None):
    # step fixes the largest time step and only names the pins whose arcs run, for tests
    index_1, index_2 = grid
    vdd = corner.vdd
    out = function.output
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
    nodes = []
    for port in ports:
        if port in supplies:
            nodes.append(supplies[port])
        elif port in function.inputs or port == out:
            nodes.append(port.lower())
        else:
            raise ValueError(f"port {port} of {cell} is neither a supply, an input nor {out}")
    for pin in function.inputs + [out]:
        if pin not in ports:
            raise ValueError(f"{cell} has no port {pin}")

    lines = [f"* characterisation of {cell} at {corner.name}", *models, f".include {netlist}",
             f".temp {corner.temp:g}", f"{SUPPLY} vpwr 0 {vdd:g}"]
    for pin in function.inputs:
        lines.append(f"{name(pin)} {pin.lower()} 0 pwl(0 0 1e-9 0)")

    # charge counters: the simulator integrates each source's current with its own method and step,
    # which holds the charge where the step is left free, unlike a sum over the saved points
    for source in [SUPPLY] + [name(pin) for pin in function.inputs]:
        lines += [f"f{source} 0 q{source} {source} 1", f"c{source} q{source} 0 {COUNTER:g}",
                  f"r{source} q{source} 0 {DRAIN:g}"]
    lines += [f"xdut {' '.join(nodes)} {cell}", f"cload {out.lower()} 0 {index_2[0]}p",
              f".option klu {' '.join(options)}".rstrip(), ".control", "set num_threads=1",
              # vectors made before the first analysis live in the const plot and outlast destroy
              "let leak = 0", "let row = 0", "let step = 0"]

    # leakage: an operating point per input state, the power from VPWR and from the input sources
    states = list(function.states())
    for number, state in enumerate(states):
        lines += [constant(pin, value, vdd) for pin, value in state.items()]
        inputs = [(name(pin), level(value, vdd)) for pin, value in state.items()]
        lines += ["op", f"let leak = {power([(SUPPLY, vdd)])}", f"let drawn = {power(inputs)}",
                  f'echo "LEAK {number} $&leak $&drawn"', "destroy all"]

    points = plan(function, grid, only)
    low, high = 0.2 * vdd, 0.8 * vdd
    previous = None
    for point in points:
        side = function.sides(point.pin)[point.side]
        edge = output_edge(function, point.pin, point.edge, side)
        sweep = (point.pin, point.side, point.edge)
        if sweep != previous:
            lines += [constant(pin, value, vdd) for pin, value in side.items()]
            lines += [f"let row = {FIRST_STEP * SHARE:g}"]
            previous = sweep
        if step is not None:
            lines += [f"let step = {step:g}"]
        elif point.load == 0:
            lines += [f"let step = row / {SHARE}"]
        source = name(point.pin)
        output = f"v({out.lower()})"
        stop = f"{output} > {STOP * vdd:.6g}" if edge == "rise" else f"{output} < {(1 - STOP) * vdd:.6g}"
        first, last = (low, high) if edge == "rise" else (high, low)
        lines += [
            ramp(point.pin, point.edge, index_1[point.slew], vdd),
            f"alter cload {index_2[point.load]}p",
            "delete all",
            f"save v({point.pin.lower()}) {output} v(q{SUPPLY}) v(q{source})",
            # the step is held to tstep while nostepsizelimit is unset
            "unset nostepsizelimit",
            f"stop when {stop}",
            f"tran $&step {LIMIT:g}",
            f"meas tran delay trig v({point.pin.lower()}) val={vdd / 2:.6g} {point.edge}=1 "
            f"targ {output} val={vdd / 2:.6g} {edge}=1",
            f"meas tran slope trig {output} val={first:.6g} {edge}=1 targ {output} val={last:.6g} {edge}=1",
            f"let settle = {SETTLE} * time[length(time) - 1]",
        ]

        # past the stop and the end of the input ramp the step is left to the truncation error
        if step is None:
            ramped = DELAY + index_1[point.slew] * 1e-9 / RAMP
            lines += [f"if time[length(time) - 1] < {ramped:.6g}", "delete all", f"stop when time > {ramped:.6g}",
                      "resume", "end", "set nostepsizelimit"]
        lines += [
            "delete all",
            "stop when time > $&settle",
            "resume",
            f"meas tran supply find v(q{SUPPLY}) at=$&settle",
            f"meas tran input find v(q{source}) at=$&settle",
            # the drain carries each counter's operating-point current, which is added back
            f"let charge = {COUNTER:g} * (supply - v(q{SUPPLY})[0]) + v(q{SUPPLY})[0] / {DRAIN:g} * settle",
            f"let gate = {COUNTER:g} * (input - v(q{source})[0]) + v(q{source})[0] / {DRAIN:g} * settle",
            f"let vstart = {output}[0]",
            f"let vend = {output}[length(time) - 1]",
            f'echo "ARC {point.id} $&delay $&slope $&charge $&gate $&vstart $&vend $&settle"',
        ]
        if point.load == 0:
            lines += ["let row = slope"]
        lines += [f"let step = slope / {SHARE}", f"if step < {FIRST_STEP:g}", f"let step = {FIRST_STEP:g}", "end",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, points
