from char.deck import output_edge


class TableError(Exception):
    pass


def internal(result, edge, cload, vdd, leakage):
    # energy from VPWR less its leakage power over the run, and less the load's charge where VPWR delivers it
    energy = -result["charge"] * vdd - leakage * result["tend"]
    if edge == "rise":
        energy -= cload * vdd * (result["vend"] - result["vstart"])
    return energy


def assemble(function, grid, vdd, states, leak, points, arcs):
    # one arc per input and side state that sensitises it, with that state as its when
    index_1, index_2 = grid
    state_numbers = {tuple(state.items()): number for number, state in enumerate(states)}

    grouped = {}
    for point in points:
        side = function.sides(point.pin)[point.side]
        edge = output_edge(function, point.pin, point.edge, side)
        start = {name: side.get(name, point.edge == "fall") for name in function.inputs}
        result = dict(arcs[point.id])
        result["energy"] = internal(result, edge, index_2[point.load] * 1e-12, vdd,
                                    leak[state_numbers[tuple(start.items())]]["supply"])
        key = (point.pin, point.side, edge)
        if (point.slew, point.load) in grouped.setdefault(key, {}):
            raise TableError(f"{point.pin} under {function.when(side)} has two {edge} runs at one grid point")
        grouped[key][(point.slew, point.load)] = result

    result_arcs = []
    for pin in function.inputs:
        for number, side in enumerate(function.sides(pin)):
            rising = output_edge(function, pin, "rise", side)
            arc = {"related_pin": pin, "when": function.when(side),
                   "timing_sense": "positive_unate" if rising == "rise" else "negative_unate"}
            for edge in ("rise", "fall"):
                table = grouped.get((pin, number, edge), {})
                missing = [(row, column) for row in range(len(index_1)) for column in range(len(index_2))
                           if (row, column) not in table]
                if missing:
                    raise TableError(f"{pin} under {function.when(side)} has no {edge} of {function.output} "
                                     f"at {len(missing)} grid points")
                arc[f"cell_{edge}"] = [[table[(row, column)]["delay"] * 1e9 for column in range(len(index_2))]
                                       for row in range(len(index_1))]
                arc[f"{edge}_transition"] = [[table[(row, column)]["slope"] * 1e9 for column in range(len(index_2))]
                                             for row in range(len(index_1))]
                arc[f"{edge}_power"] = [[table[(row, column)]["energy"] * 1e12 for column in range(len(index_2))]
                                        for row in range(len(index_1))]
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


def leakage(function, states, leak):
    # the power that VPWR and the input sources deliver, in nW
    return [{"when": function.when(state), "value": (leak[number]["supply"] + leak[number]["inputs"]) * 1e9}
            for number, state in enumerate(states)]
