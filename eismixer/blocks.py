"""Devices of the mixer core found by their nets, for runs on the whole mixer."""

from dataclasses import dataclass

from . import netlist, pumped
from .ngspice import SimulationError

QUAD = ("em3", "em4", "em5", "em6")            # emitter nets of Q3..Q6
COLUMNS = ("col3", "col4", "col5", "col6")     # their collectors, under the cascode row
PAIRS = {"a": ("em3", "em4"), "b": ("em5", "em6")}    # RFP side first; pair A is fed by LO+


def core_net(name):
    return f"xdut.xcore.{name}"


@dataclass
class Devices:
    quad: dict        # emitter net -> ngspice device name
    load: list
    dump: list


def find_devices(deck, root):
    """The quad and the cascode row, by their nets: an extracted core renumbers its devices."""
    hbts, _ = pumped.find_devices(netlist.read_text(deck, root))
    quad = {h.flat["e"].split(".")[-1]: h.qname for h in hbts if h.flat["e"] in {core_net(n) for n in QUAD}}
    columns = {core_net(n) for n in COLUMNS}
    load = [h.qname for h in hbts if h.flat["e"] in columns and h.flat["c"] in ("xdut.if_p", "xdut.if_n")]
    dump = [h.qname for h in hbts if h.flat["e"] in columns and h.flat["c"] == "vcc"]
    if len(quad) != 4 or not load or not dump:
        raise SimulationError(f"core devices not found: {len(quad)} quad, {len(load)} load, {len(dump)} dump")
    return Devices(quad, load, dump)


def collector(name):
    return f"@{name}[ic]"


def collector_current(record, name):
    try:
        return record[f"i(@{name}[ic])"]
    except KeyError:
        raise SimulationError(f"record lacks the collector current of {name}") from None
