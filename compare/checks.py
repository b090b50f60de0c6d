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
CAPACITANCE = 0.20


def within(measured, expected, bound, floor=0.0):
    return abs(measured - expected) <= max(bound * abs(expected), floor)


def first(arcs, out):
    for arc in arcs:
        if arc["out"] == out:
            return arc
    raise ValueError(f"no arc with an output {out}")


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

                slowest = row["fanout"]["worst"]
                table_name = "cell_rise" if slowest["out"] == "rise" else "cell_fall"
                value = output.timing[slowest["pin"]].tables[table_name].values[slew][fanout] * 1e-9
                yield (f"{name} delay", within(slowest["delay"], value, DELAY, DELAY_FLOOR),
                       f"{slowest['pin']} {slowest['edge']}: {slowest['delay'] * 1e12:.1f} ps against "
                       f"{table_name} {value * 1e12:.1f} ps")

                for pin, measured in row["capacitance"].items():
                    expected = liberty.pins[pin].capacitance * 1e-12
                    yield (f"{name} capacitance {pin}", within(measured, expected, CAPACITANCE),
                           f"{measured * 1e15:.3f} fF against {expected * 1e15:.3f} fF")
