"""Transistor count of a cell's schematic, for the saff_devices bench"""

import argparse
import re
import sys

from .spice import SpiceError, element_nodes, read_subcircuit

# Model names of transistors called as subcircuits, as the kit's are
TRANSISTOR_MODEL = re.compile(r"(?i)fet")


def count_transistors(path, name):
    """Transistors of the subcircuit NAME in a flat SPICE netlist"""
    count = 0
    for statement in read_subcircuit(path, name).elements:
        words, where = statement.words, statement.where
        letter = words[0][0].lower()
        nodes, model = element_nodes(words)

        # Count MOSFET cards and kit transistors called as subcircuits
        if letter == "m" or letter == "x" and TRANSISTOR_MODEL.search(model):
            if len(nodes) != 4:
                raise SpiceError(f"{where}: transistor {words[0]} has {len(nodes)} nodes, not 4")
            count += 1
        elif letter == "x":
            raise SpiceError(f"{where}: {words[0]} calls subcircuit {model}, and only a flat cell is counted")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="SPICE file of the cell's schematic")
    parser.add_argument("cell", help="subcircuit to count")
    parser.add_argument("--netlist", help="netlist that signoff simulates, which must hold the cell with the same ports")
    options = parser.parse_args(argv)

    try:
        # Count the schematic's transistors
        count = count_transistors(options.schematic, options.cell)
        print(f"{options.cell} in {options.schematic}: {count} transistors")

        # Check the simulated cell against the schematic
        if options.netlist:
            ports = read_subcircuit(options.schematic, options.cell).ports
            simulated = read_subcircuit(options.netlist, options.cell).ports
            if [port.lower() for port in simulated] != [port.lower() for port in ports]:
                raise SpiceError(f"{options.netlist}: {options.cell} has ports {' '.join(simulated)}, "
                                 f"the schematic {' '.join(ports)}")
            print(f"{options.cell} in {options.netlist}: same ports as the schematic")
    except SpiceError as error:
        print(f"transistor count failed: {error}", file=sys.stderr)
        return 1

    print(f"count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
