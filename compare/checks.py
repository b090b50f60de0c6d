from char import libread
from compare.figures import families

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


def within(measured, expected, bound, floor=0.0):
    return abs(measured - expected) <= max(bound * abs(expected), floor)


def first(arcs, out):
    for arc in arcs:
        if arc["out"] == out:
            return arc
    raise ValueError(f"no arc with an output {out}")


def delays(name, timing, output, slew, load):
    # the worst arc of each output edge against its own Liberty tables, delay and output slew
    for out in ("rise", "fall"):
        arc = timing[out]
        if arc["out"] != out:
            raise ValueError(f"{name}: the worst output {out} arc is {arc['pin']} {arc['edge']} with an output {arc['out']}")
        tables = output.timing[arc["pin"]].tables
        for figure, key, table_name in (("delay", "delay", f"cell_{out}"), ("slew", "slope", f"{out}_transition")):
            value = tables[table_name].values[slew][load] * 1e-9
            yield (f"{name} {out} {figure}", within(arc[key], value, DELAY, DELAY_FLOOR),
                   f"{arc['pin']} {arc['edge']}: {arc[key] * 1e12:.1f} ps against {table_name} {value * 1e12:.1f} ps")


def leakage(name, measured, cell, library):
    # the mean over input states of both runs' operating points
    expected = cell.leakage * library.units["leakage_power"]
    return (f"{name} leakage", within(measured, expected, LEAKAGE),
            f"{measured * 1e12:.3f} pW against cell_leakage_power {expected * 1e12:.3f} pW")


def one_point(table, data, libraries):
    # yields (name, passed, text) for every check of every twinsite cell and corner
    for family, cells, kit, function in families():
        for corner, library in libraries.items():
            vdd = data["corners"][corner]["vdd"]
            unit = libread.energy_unit(library)
            slew = data["slew"][corner]
            fanout = data["fanout"][corner]
            large = len(data["grids"][corner][1]) - 1
            for cell in cells:
                if cell == kit:
                    continue
                row = table[(corner, cell)]
                liberty = library.cells[cell]
                output = liberty.outputs[0]
                name = f"{cell} {corner}"

                expected = liberty.area
                yield (f"{name} area", within(row["area"], expected, AREA),
                       f"LEF {row['area']:.3f} um2, Liberty {expected:.3f} um2")

                load = data["grids"][corner][1][fanout]
                energy = load * 1e-12 * vdd * vdd
                arc = first(row["fanout"]["arcs"], "rise")
                power = output.power[arc["pin"]]["rise_power"].values[slew][fanout] * unit
                yield (f"{name} rise energy", within(arc["energy"], energy + power, ENERGY),
                       f"{arc['pin']} {arc['edge']}: {arc['energy'] * 1e15:.2f} fJ against C*VDD^2 {energy * 1e15:.2f} "
                       f"plus rise_power {power * 1e15:.2f} fJ")
                arc = first(row["fanout"]["arcs"], "fall")
                power = output.power[arc["pin"]]["fall_power"].values[slew][fanout] * unit
                yield (f"{name} fall energy", within(arc["energy"], power, ENERGY),
                       f"{arc['pin']} {arc['edge']}: {arc['energy'] * 1e15:.2f} fJ against fall_power {power * 1e15:.2f} fJ")

                load = data["grids"][corner][1][large]
                energy = load * 1e-12 * vdd * vdd
                rise = first(row["large"]["arcs"], "rise")["energy"]
                fall = first(row["large"]["arcs"], "fall")["energy"]
                yield (f"{name} large rise energy", within(rise, energy, LOAD_ENERGY),
                       f"{rise * 1e15:.1f} fJ against C*VDD^2 {energy * 1e15:.1f} fJ")
                yield (f"{name} large fall energy", fall < FALL_SHARE * energy,
                       f"{fall * 1e15:.1f} fJ under a tenth of C*VDD^2, {energy * 1e15 / 10:.1f} fJ")

                yield from delays(name, row["fanout"], output, slew, fanout)
                yield leakage(name, row["leakage"], liberty, library)

                for pin, measured in row["capacitance"].items():
                    expected = liberty.pins[pin].capacitance * 1e-12
                    yield (f"{name} capacitance {pin}", within(measured, expected, CAPACITANCE),
                           f"{measured * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
