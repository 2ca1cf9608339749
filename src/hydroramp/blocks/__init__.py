"""Blocks: primitive cells placed as instances, described once for every view."""
from __future__ import annotations

from dataclasses import dataclass

from ..record import Record, RecordError


@dataclass(frozen=True)
class Instance:
    name: str                          # instance name without the 'x' that the SPICE writer adds
    cell: str                          # the primitive cell, named by its role
    part: str
    record: Record
    nets: tuple                        # (cell port, block net), in the cell's port order


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple                       # the block's ports, in order
    instances: tuple                   # Instance, in netlist order
    rows: tuple                        # placement: rows bottom up, each ((instance, orientation), ...) left to right
    rings: tuple = ()                  # the block's own rings round all its instances, inside out
    tracks: tuple = ()                 # the spine's first tracks, left to right; a supply may repeat as a shield

    def instance(self, name: str) -> Instance:
        return next(i for i in self.instances if i.name == name)

    def cells(self) -> dict:
        """Primitive cell name -> (part, record), in instance order."""
        return {i.cell: (i.part, i.record) for i in self.instances}

    def nets(self) -> list:
        """Every net of the block: the ports, then the inner nets in order of first use."""
        out = list(self.ports)
        for inst in self.instances:
            out += [n for _, n in inst.nets if n not in out]
        return out


# Nets that the layout carries on Metal4 rails; a spine track of one may repeat as a shield
SUPPLIES = ("vss", "vdd")

# R0, or mirrored about the x axis; both keep every port at the cell's left edge
ORIENTATIONS = ("R0", "MX")


def check(block: Block, ports_of) -> None:
    """The block's wiring against its parts: `ports_of(part, record)` gives a primitive's ports.
    Every primitive port is wired, no port is unknown, every block port is used, no inner net is left with
    one pin, a cell name stands for one record, and every instance is placed once."""
    where = f"block {block.name}"
    records = {}
    for inst in block.instances:
        if records.setdefault(inst.cell, (inst.part, inst.record)) != (inst.part, inst.record):
            raise RecordError("cell", inst.cell, f"one part and record a cell name ({where})")
        ports = list(ports_of(inst.part, inst.record))
        wired = [p for p, _ in inst.nets]
        if wired != ports:
            raise RecordError("nets", f"{inst.name}: {' '.join(wired)}",
                              f"the ports of {inst.cell} in order, {' '.join(ports)} ({where})")
    pins = {}
    for inst in block.instances:
        for _, net in inst.nets:
            pins[net] = pins.get(net, 0) + 1
    unused = [p for p in block.ports if p not in pins]
    if unused:
        raise RecordError("ports", " ".join(unused), f"every block port wired to an instance ({where})")
    single = [n for n, k in pins.items() if k == 1 and n not in block.ports]
    if single:
        raise RecordError("nets", " ".join(single), f"an inner net on two pins at least ({where})")
    # Every block port is a pin by now, so the pins hold every net
    clash = sorted({i.name for i in block.instances} & set(pins))
    if clash:
        raise RecordError("instances", " ".join(clash), f"instance names apart from net names ({where})")
    placed = [name for row in block.rows for name, _ in row]
    names = [i.name for i in block.instances]
    if sorted(placed) != sorted(names):
        raise RecordError("rows", " ".join(placed), f"each instance placed once: {' '.join(names)} ({where})")
    bad = [o for row in block.rows for _, o in row if o not in ORIENTATIONS]
    if bad:
        raise RecordError("rows", " ".join(bad), f"orientations {', '.join(ORIENTATIONS)} ({where})")
    unknown = [n for n in block.tracks if n not in pins]
    twice = sorted({n for n in block.tracks if block.tracks.count(n) > 1} - set(SUPPLIES))
    if unknown or twice:
        raise RecordError("tracks", " ".join(unknown + twice),
                          f"nets of the block, each once but a supply ({where})")


def wire(name: str, cell: str, part: str, record: Record, ports: list, **nets) -> Instance:
    """An instance with its ports wired by keyword, in the cell's port order; a port left out or unknown fails."""
    missing = [p for p in ports if p not in nets]
    unknown = [p for p in nets if p not in ports]
    if missing or unknown:
        raise RecordError("nets", f"{name}: {' '.join(sorted(nets))}",
                          f"exactly the ports of {cell}, {' '.join(ports)}")
    return Instance(name, cell, part, record, tuple((p, nets[p]) for p in ports))


def wiring(records: dict, parts: dict):
    """A function that wires an instance of a cell of `records` (cell -> (part, record)) by keyword, each port
    of its part once; `parts` maps a part's name to its module."""
    def inst(name: str, cell: str, **nets) -> Instance:
        part, rec = records[cell]
        return wire(name, cell, part, rec, parts[part].ports(rec), **nets)
    return inst
