"""Reading a drawn cell, and its port labels against the subcircuit that signoff simulates."""
import argparse
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


def top_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({str(error).split(' in Layout.read')[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path}: no cell {name}")
    return layout, cell


def drawn(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def subcircuit_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"{path}: unreadable netlist ({error.strerror})") from None

    # join continuation lines before looking for the header
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise RuleError(f"{path}: no subcircuit {name}")


def top_labels(layout, cell):
    names = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text.string.lower())
    return names


def check_ports(layout, cell, netlist):
    """Fail unless every port of the cell's subcircuit is labelled in the top cell."""
    ports = subcircuit_ports(netlist, cell.name)
    if not ports:
        raise RuleError(f"{netlist}: subcircuit {cell.name} has no ports")
    missing = [port for port in ports if port not in top_labels(layout, cell)]
    if missing:
        raise RuleError(f"cell {cell.name} has no label for port(s) {' '.join(missing)} of {netlist}")


def parse_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", default="qvco_core")
    parser.add_argument("--netlist", help="subcircuit whose ports the top cell must label")
    return parser.parse_args()


def open_cell(arguments):
    layout, cell = top_cell(arguments.gds, arguments.top)
    # a stale or foreign gds would give figures of another circuit
    if arguments.netlist:
        check_ports(layout, cell, arguments.netlist)
    return layout, cell
