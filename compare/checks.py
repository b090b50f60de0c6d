from char import libread, logic
from compare import bench

# a factor of 2 or a swapped edge must fail every check; these bounds leave
# room for the two runs' different windows and steps only
ENERGY = 0.10
LOAD_ENERGY = 0.25
FALL_SHARE = 0.10
DELAY = 0.05
DELAY_FLOOR = 2e-12
AREA = 0.001
LEAKAGE = 0.10
CAPACITANCE = 0.20
JUNCTION = 0.01
BENCH = 0.05
SAME_POINT = 1e-6


def within(measured, expected, bound, floor=0.0):
    return abs(measured - expected) <= max(bound * abs(expected), floor)


def first(arcs, out):
    for arc in arcs:
        if arc["out"] == out:
            return arc
    raise ValueError(f"no arc with an output {out}")


def position(index, value):
    for number, point in enumerate(index):
        if abs(point - value) <= SAME_POINT * abs(value):
            return number
    return None


def at(table, slew, load, where):
    # every cell is characterised on the grid of its family's kit cell, so the
    # checks read its tables at points, never between them
    row = position(table.index_1, slew)
    if row is None:
        raise ValueError(f"{where}: slew {slew:g} is not a point of index_1 {table.index_1}")
    column = position(table.index_2, load)
    if column is None:
        raise ValueError(f"{where}: load {load:g} is not a point of index_2 {table.index_2}")
    return table.values[row][column]


def state(groups, function, arc, where):
    # the Liberty group of the arc's own side state
    when = function.when(function.sides(arc["pin"])[arc["side"]])
    found = groups.get(arc["pin"], {})
    if when not in found:
        raise ValueError(f"{where}: no group from {arc['pin']} when {when}")
    return found[when], when


def delays(name, timing, output, slew, load, time_unit, function):
    # the worst arc of each output edge against the Liberty tables of its own side state, delay and output slew
    for out in ("rise", "fall"):
        arc = timing[out]
        if arc["out"] != out:
            raise ValueError(f"{name}: the worst output {out} arc is {arc['pin']} {arc['edge']} with an output {arc['out']}")
        group, _ = state(output.timing, function, arc, name)
        tables = group.tables
        for figure, key, table_name in (("delay", "delay", f"cell_{out}"), ("slew", "slope", f"{out}_transition")):
            value = at(tables[table_name], slew, load, f"{name} {arc['pin']} {table_name}") * time_unit
            yield (f"{name} {out} {figure}", within(arc[key], value, DELAY, DELAY_FLOOR),
                   f"{arc['pin']} {arc['edge']}: {arc[key] * 1e12:.1f} ps against {table_name} {value * 1e12:.1f} ps")


def leakage(name, measured, cell, library):
    # the mean over input states of both runs' operating points
    expected = cell.leakage * library.units["leakage_power"]
    return (f"{name} leakage", within(measured, expected, LEAKAGE),
            f"{measured * 1e12:.3f} pW against cell_leakage_power {expected * 1e12:.3f} pW")


def one_point(table, data, libraries):
    # yields (name, passed, text) for every check of every twinsite cell, family and corner
    for family in data["families"]:
        function = logic.Function(family["function"])
        for corner, library in libraries.items():
            vdd = data["corners"][corner]["vdd"]
            unit = libread.energy_unit(library)
            grid = family["grids"][corner]
            fanout = family["fanout"][corner]
            large = len(grid[1]) - 1

            # the family's grid in the units of lib/, whose own grid may differ
            slew = grid[0][family["slew"][corner]] * 1e-9 / library.units["time"]
            load = grid[1][fanout] * 1e-12 / library.units["capacitive_load"]
            for cell in family["cells"]:
                # the kit cell and a cell with separate diode cells have no Liberty of this library
                if cell == family["kit"] or cell in bench.BESIDE:
                    continue
                name = f"{cell} {corner}"
                if cell not in library.cells:
                    yield (f"{name} liberty", False, f"{library.source} has no cell {cell}")
                    continue
                row = table[(family["family"], corner, cell)]
                liberty = library.cells[cell]
                if not liberty.outputs:
                    yield (f"{name} liberty", False, f"{library.source} gives {cell} no output pin")
                    continue
                output = liberty.outputs[0]

                expected = liberty.area
                yield (f"{name} area", within(row["area"], expected, AREA),
                       f"LEF {row['area']:.3f} um2, Liberty {expected:.3f} um2")

                energy = grid[1][fanout] * 1e-12 * vdd * vdd
                arc = first(row["fanout"]["arcs"], "rise")
                tables, when = state(output.power, function, arc, name)
                power = at(tables["rise_power"], slew, load, f"{name} {arc['pin']} when {when} rise_power") * unit
                yield (f"{name} rise energy", within(arc["energy"], energy + power, ENERGY),
                       f"{arc['pin']} {arc['edge']}: {arc['energy'] * 1e15:.2f} fJ against C*VDD^2 {energy * 1e15:.2f} "
                       f"plus rise_power {power * 1e15:.2f} fJ")
                arc = first(row["fanout"]["arcs"], "fall")
                tables, when = state(output.power, function, arc, name)
                power = at(tables["fall_power"], slew, load, f"{name} {arc['pin']} when {when} fall_power") * unit
                yield (f"{name} fall energy", within(arc["energy"], power, ENERGY),
                       f"{arc['pin']} {arc['edge']}: {arc['energy'] * 1e15:.2f} fJ against fall_power {power * 1e15:.2f} fJ")

                energy = grid[1][large] * 1e-12 * vdd * vdd
                rise = first(row["large"]["arcs"], "rise")["energy"]
                fall = first(row["large"]["arcs"], "fall")["energy"]
                yield (f"{name} large rise energy", within(rise, energy, LOAD_ENERGY),
                       f"{rise * 1e15:.1f} fJ against C*VDD^2 {energy * 1e15:.1f} fJ")
                yield (f"{name} large fall energy", fall < FALL_SHARE * energy,
                       f"{fall * 1e15:.1f} fJ under a tenth of C*VDD^2, {energy * 1e15 / 10:.1f} fJ")

                yield from delays(name, row["fanout"], output, slew, load, library.units["time"], function)
                yield leakage(name, row["leakage"], liberty, library)

                for pin, measured in row["capacitance"].items():
                    expected = liberty.pins[pin].capacitance * library.units["capacitive_load"]
                    yield (f"{name} capacitance {pin}", within(measured, expected, CAPACITANCE),
                           f"{measured * 1e15:.3f} fF against {expected * 1e15:.3f} fF")


def diode_points(table, data, libraries):
    # yields (name, passed, text) for the antenna diodes beside the kit's
    for pair in data:
        for cell in pair["cells"]:
            row = table[(pair["name"], next(iter(pair["corners"])), cell)]
            drawn, extracted = row["junction"], row["extracted_junction"]
            yield (f"{cell} junction area", within(drawn, extracted, JUNCTION),
                   f"schematic {drawn:.4f} um2 against the extracted netlist {extracted:.4f} um2")

            # the diode bench as signoff runs it, a second simulation of the same netlist
            corner = pair["bench"]["corner"]
            second = pair["bench"]["results"][cell]
            row = table[(pair["name"], corner, cell)]
            for figure in ("forward_current", "reverse_current"):
                yield (f"{cell} {corner} {figure.replace('_', ' ')}", within(row[figure], second[figure], BENCH),
                       f"{row[figure]:.4g} A against the diode bench's {second[figure]:.4g} A")

        for corner, library in libraries.items():
            unit = library.units["capacitive_load"]
            for cell in pair["cells"]:
                name = f"{cell} {corner}"
                row = table[(pair["name"], corner, cell)]
                if cell == pair["kit"]:
                    expected = pair["kit_capacitance"][corner] * 1e-12
                    yield (f"{name} capacitance DIODE", within(row["capacitance"], expected, CAPACITANCE),
                           f"{row['capacitance'] * 1e15:.3f} fF against the kit's Liberty {expected * 1e15:.3f} fF")
                    continue
                if cell not in library.cells:
                    yield (f"{name} liberty", False, f"{library.source} has no cell {cell}")
                    continue
                liberty = library.cells[cell]
                yield (f"{name} area", within(row["area"], liberty.area, AREA),
                       f"LEF {row['area']:.3f} um2, Liberty {liberty.area:.3f} um2")
                if "DIODE" not in liberty.pins:
                    yield (f"{name} capacitance DIODE", False, f"{library.source} gives {cell} no pin DIODE")
                    continue
                expected = liberty.pins["DIODE"].capacitance * unit
                yield (f"{name} capacitance DIODE", within(row["capacitance"], expected, CAPACITANCE),
                       f"{row['capacitance'] * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
