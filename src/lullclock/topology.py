"""Topology templates"""

from dataclasses import dataclass

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class TopologyError(KeyError):
    """A cell or device that no topology template holds"""

    # Print the message bare, since KeyError quotes it
    def __str__(self):
        return str(self.args[0]) if self.args else ""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "VNB" if self.kind == "n" else "VPB"


@dataclass(frozen=True)
class Template:
    cell: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    devices: tuple
    notes: str

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise TopologyError(f"{self.cell} has no device {name}")


def _n(name, drain, gate, source):
    return Device(name, "n", drain, gate, source)


def _p(name, drain, gate, source):
    return Device(name, "p", drain, gate, source)


SAFF_NOTES = """\
25-transistor single-ended-latch sense-amplifier flip-flop (Teotia and Shah,
Power and Area Efficient Sense Amplifier Based Flip Flop, Section 3).
Q is the latch node C itself: the count leaves no room for an output buffer.
N5 sits in series with the keeper's NMOS (NI3) and is gated by SB. When a 1
is written SB is low, so N5 releases the keeper's pull-down and P5 alone
charges C against the keeper's weak PMOS. While CLK is low SB is precharged
high, N5 conducts and the keeper holds a stored 0 statically."""

SAFF = Template(
    cell="lullclock__saff_1",
    ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"),
    inputs=("CLK", "D"),
    outputs=("Q", "Q_N"),
    devices=(
        # sensing stage
        _p("P1", "SB", "CLK", "VPWR"),
        _p("P2", "RB", "CLK", "VPWR"),
        _p("P3", "SB", "RB", "VPWR"),
        _p("P4", "RB", "SB", "VPWR"),
        _n("N1", "SB", "RB", "A"),
        _n("N2", "RB", "SB", "B"),
        _n("N3", "A", "D", "COM"),
        _n("N4", "B", "DB", "COM"),
        _n("N6", "COM", "CLK", "VGND"),
        _n("N7", "A", "X", "B"),
        # completion NAND2 of SB and RB
        _p("PXS", "X", "SB", "VPWR"),
        _p("PXR", "X", "RB", "VPWR"),
        _n("NXS", "X", "SB", "XN"),
        _n("NXR", "XN", "RB", "VGND"),
        # data inverter
        _p("PDB", "DB", "D", "VPWR"),
        _n("NDB", "DB", "D", "VGND"),
        # INV1, SB to S
        _p("PI1", "S", "SB", "VPWR"),
        _n("NI1", "S", "SB", "VGND"),
        # pass-transistor latch
        _p("P5", "Q", "SB", "VPWR"),
        _n("N8", "Q", "X", "S"),
        _p("PI2", "Q_N", "Q", "VPWR"),
        _n("NI2", "Q_N", "Q", "VGND"),
        _p("PI3", "Q", "Q_N", "VPWR"),
        _n("NI3", "Q", "Q_N", "K"),
        _n("N5", "K", "SB", "VGND"),
    ),
    notes=SAFF_NOTES,
)

INV_NOTES = """\
Static inverter, Y = !A, on the kit's pins."""

INV_1 = Template(
    cell="lullclock__inv_1",
    ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    inputs=("A",),
    outputs=("Y",),
    devices=(
        _p("PY", "Y", "A", "VPWR"),
        _n("NY", "Y", "A", "VGND"),
    ),
    notes=INV_NOTES,
)


def _buffer(cell, notes):
    """Two inverters in a row, A to AB to X"""
    return Template(
        cell=cell,
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "X"),
        inputs=("A",),
        outputs=("X",),
        devices=(
            # input inverter
            _p("PAB", "AB", "A", "VPWR"),
            _n("NAB", "AB", "A", "VGND"),
            # output inverter
            _p("PX", "X", "AB", "VPWR"),
            _n("NX", "X", "AB", "VGND"),
        ),
        notes=notes,
    )


BUF_1 = _buffer("lullclock__buf_1", """\
Buffer, X = A: an input inverter driving the output inverter.""")

CLKBUF_1 = _buffer("lullclock__clkbuf_1", """\
Clock buffer, X = A: the buffer's two inverters, sized so that the rising
and falling delays differ by at most 10% of their mean.""")

TEMPLATES = {template.cell: template for template in (SAFF, INV_1, BUF_1, CLKBUF_1)}


def template(cell):
    try:
        return TEMPLATES[cell]
    except KeyError:
        raise TopologyError(f"no topology template for {cell}") from None
