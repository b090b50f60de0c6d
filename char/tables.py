from char.deck import output_edge


class TableError(Exception):
    pass


def slowest(candidates):
    # the side state with the largest delay at a point; ties keep the first
    if not candidates:
        raise TableError("no side state to pick from")
    return max(candidates, key=lambda candidate: candidate["delay"])


def internal(result, edge, cload, vdd, leakage):
    # energy from VPWR less leakage over the run, and less the load's charge where VPWR delivers it
    energy = -result["charge"] * vdd - leakage * result["tend"]
    if edge == "rise":
        energy -= cload * vdd * (result["vend"] - result["vstart"])
    return energy


def assemble(function, grid, vdd, states, leak, points, arcs):
    index_1, index_2 = grid
    supply = {number: current * vdd for number, current in leak.items()}
    state_numbers = {tuple(state.items()): number for number, state in enumerate(states)}

    # side state of each point, and the leakage of the state a run starts in
    grouped = {}
    for point in points:
        side = function.sides(point.pin)[point.side]
        edge = output_edge(function, point.pin, point.edge, side)
        start = {name: side.get(name, point.edge == "fall") for name in function.inputs}
        result = dict(arcs[point.id])
        result["energy"] = internal(result, edge, index_2[point.load] * 1e-12, vdd,
                                    supply[state_numbers[tuple(start.items())]])
        grouped.setdefault((point.pin, edge), {}).setdefault((point.slew, point.load), []).append(result)

    result_arcs = []
    for pin in function.inputs:
        arc = {"related_pin": pin, "timing_sense": function.sense(pin)}
        for edge in ("rise", "fall"):
            table = grouped.get((pin, edge))
            if table is None:
                raise TableError(f"{pin} has no {edge} of {function.output}")
            delay, slope, energy = [], [], []
            for row in range(len(index_1)):
                picked = [slowest(table[(row, column)]) for column in range(len(index_2))]
                delay.append([value["delay"] * 1e9 for value in picked])
                slope.append([value["slope"] * 1e9 for value in picked])
                energy.append([value["energy"] * 1e12 for value in picked])
            arc[f"cell_{edge}"] = delay
            arc[f"{edge}_transition"] = slope
            arc[f"{edge}_power"] = energy
        result_arcs.append(arc)
    return result_arcs


def capacitance(function, points, arcs, vdd):
    # gate charge over the swing at the smallest slew and load, first side state
    pins = {}
    for point in points:
        if point.side == 0 and point.slew == 0 and point.load == 0:
            charge = abs(arcs[point.id]["gate"])
            pins.setdefault(point.pin, {})[f"{point.edge}_capacitance"] = charge / vdd * 1e12
    for pin in function.inputs:
        if set(pins.get(pin, {})) != {"rise_capacitance", "fall_capacitance"}:
            raise TableError(f"no capacitance of {pin} for both edges")
    return pins


def leakage(function, states, leak, vdd):
    return [{"when": function.when(state), "value": leak[number] * vdd * 1e9}
            for number, state in enumerate(states)]
