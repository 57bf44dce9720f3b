"""Transistor count of a cell's schematic, for the saff_devices bench"""

import argparse
import re
import sys
from pathlib import Path

# Model names of transistors called as subcircuits, as the kit's are
TRANSISTOR_MODEL = re.compile(r"(?i)fet")


class BenchError(ValueError):
    """A netlist that can't be counted"""


def spice_lines(path):
    """Yield (line number, words) of a SPICE file, continuations joined, comments dropped"""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise BenchError(f"{path}: not a text netlist ({error.reason} at byte {error.start})") from None

    # Join continuation lines
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$\s|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    yield from joined


def element_nodes(words):
    """The words of an element line before its model, and the model"""
    named = [word for word in words[1:] if "=" not in word]
    return named[:-1], named[-1] if named else ""


def read_subcircuit(path, name):
    """Ports and element lines of the subcircuit NAME, nested definitions left out"""
    found, depth = None, 0
    for number, words in spice_lines(path):
        first = words[0].lower()
        where = f"{path}:{number}"

        # Follow subcircuit definitions
        if first == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{where}: .subckt without a name")
            if depth == 0 and words[1].lower() == name.lower():
                if found is not None:
                    raise BenchError(f"{where}: {name} is defined twice")
                found = {"ports": [word for word in words[2:] if "=" not in word], "elements": [], "closed": False}
            depth += 1
            continue
        if first == ".ends":
            if depth == 0:
                raise BenchError(f"{where}: .ends outside any subcircuit")
            depth -= 1
            if depth == 0 and found is not None and not found["closed"]:
                found["closed"] = True
            continue

        # Refuse what no SPICE reader takes
        if not re.match(r"[A-Za-z.]", first):
            raise BenchError(f"{where}: unreadable line starting {words[0][:20]!r}")

        # Keep the subcircuit's own elements
        if depth == 1 and found is not None and not found["closed"] and first[0] != ".":
            found["elements"].append((where, words))

    if found is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    if not found["closed"]:
        raise BenchError(f"{path}: subcircuit {name} has no .ends")
    return found


def count_transistors(path, name):
    """Transistors of the subcircuit NAME in a flat SPICE netlist"""
    count = 0
    for where, words in read_subcircuit(path, name)["elements"]:
        letter = words[0][0].lower()
        nodes, model = element_nodes(words)

        # Count MOSFET cards and kit transistors called as subcircuits
        if letter == "m" or letter == "x" and TRANSISTOR_MODEL.search(model):
            if len(nodes) != 4:
                raise BenchError(f"{where}: transistor {words[0]} has {len(nodes)} nodes, not 4")
            count += 1
        elif letter == "x":
            raise BenchError(f"{where}: {words[0]} calls subcircuit {model}, and only a flat cell is counted")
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
            ports = read_subcircuit(options.schematic, options.cell)["ports"]
            simulated = read_subcircuit(options.netlist, options.cell)["ports"]
            if [port.lower() for port in simulated] != [port.lower() for port in ports]:
                raise BenchError(f"{options.netlist}: {options.cell} has ports {' '.join(simulated)}, "
                                 f"the schematic {' '.join(ports)}")
            print(f"{options.cell} in {options.netlist}: same ports as the schematic")
    except BenchError as error:
        print(f"transistor count failed: {error}", file=sys.stderr)
        return 1

    print(f"count = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
