"""Pin order of the xschem symbol of oveldo against its subcircuit."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
SYMBOL = CELLS / "oveldo.sym"
TESTBENCH = ROOT / "tests" / "cases" / "oveldo_symbol_tb.sch"
INSTANCE = "xldo"
DIRECTIONS = {"VIN": "inout", "VOUT": "out", "SENSE": "in", "VREF": "in", "SEL": "in", "GND": "inout"}
PIN = re.compile(r"^B 5 .*\{(.*)\}\s*$")


class SymbolError(Exception):
    pass


def subckt_pins(path, name="oveldo"):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise SymbolError(f"no .subckt {name} line in {path}")


def symbol_pins(path):
    """Pin name and direction of every pin box, in xschem's netlist order."""
    pins = []
    for line in Path(path).read_text().splitlines():
        match = PIN.match(line)
        if not match:
            continue
        attributes = dict(item.split("=", 1) for item in match.group(1).split())
        if "name" not in attributes or "sim_pinnumber" not in attributes:
            raise SymbolError(f"pin without a name or sim_pinnumber in {path}: {line}")
        pins.append((int(attributes["sim_pinnumber"]), attributes["name"], attributes.get("dir")))
    if not pins:
        raise SymbolError(f"no pins in {path}")
    return [(name, direction) for _, name, direction in sorted(pins)]


def instance_nets(symbol_folder, work):
    """Netlist the testbench with symbol_folder ahead of xschem's devices and return the instance's nets."""
    if shutil.which("xschem") is None:
        raise SymbolError("xschem is not installed")

    # xschem can exit 1 without a ~/.xschem folder, and CI runs with an empty HOME
    home = work / "home"
    (home / ".xschem").mkdir(parents=True)
    output = work / "netlist"
    output.mkdir()
    rcfile = work / "xschemrc"
    rcfile.write_text(
        "set XSCHEM_LIBRARY_PATH {}\n"
        f"append XSCHEM_LIBRARY_PATH {symbol_folder}\n"
        "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
    )

    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(output), str(TESTBENCH)]
    result = subprocess.run(command, cwd=work, env={**os.environ, "HOME": str(home)},
                            capture_output=True, text=True, timeout=60)
    netlist = output / (TESTBENCH.stem + ".spice")
    if result.returncode != 0 or not netlist.exists():
        raise SymbolError(f"xschem exited {result.returncode}:\n{result.stdout}{result.stderr}")

    lines = [line.split() for line in netlist.read_text().splitlines()]
    instances = [fields for fields in lines if fields and fields[0] == INSTANCE]
    if len(instances) != 1 or instances[0][-1] != "oveldo":
        raise SymbolError(f"no single {INSTANCE} ... oveldo line in {netlist}")
    return instances[0][1:-1]


def order_mismatches(nets, pins):
    """The testbench names the net on pin P n_p, so the nets must read n_p in the .subckt order."""
    expected = ["n_" + pin.lower() for pin in pins]
    if len(nets) != len(expected):
        return [f"{len(nets)} nets for {len(expected)} pins"]
    return [f"{pin}: {net}" for pin, net, want in zip(pins, nets, expected) if net != want]


# Subcircuit and symbol

def test_subckt_line_is_read():
    assert subckt_pins(CELLS / "oveldo.spice") == ["VIN", "VOUT", "SENSE", "VREF", "SEL", "GND"]


def test_missing_subckt_raises(tmp_path):
    deck = tmp_path / "other.spice"
    deck.write_text(".subckt oveldo_core VIN DRAIN VOUT CLAMP SENSE VREF SEL GND\n.ends\n")
    with pytest.raises(SymbolError):
        subckt_pins(deck)


def test_symbol_pins_follow_subckt():
    pins = symbol_pins(SYMBOL)
    assert [name for name, _ in pins] == subckt_pins(CELLS / "oveldo.spice")
    assert dict(pins) == DIRECTIONS


# Netlist from xschem

def test_instance_nets_follow_subckt(tmp_path):
    nets = instance_nets(CELLS, tmp_path)
    assert order_mismatches(nets, subckt_pins(CELLS / "oveldo.spice")) == []


def test_netlist_leaves_definition_to_cells(tmp_path):
    # an empty .subckt oveldo from the symbol would clash with cells/oveldo.spice in a chip deck
    instance_nets(CELLS, tmp_path)
    netlist = (tmp_path / "netlist" / (TESTBENCH.stem + ".spice")).read_text()
    assert not re.search(r"^\.subckt\s+oveldo\b", netlist, re.IGNORECASE | re.MULTILINE)


def test_swapped_pins_are_reported(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    text = SYMBOL.read_text()
    for old, new in [("name=VOUT dir=out sim_pinnumber=2", "name=VOUT dir=out sim_pinnumber=3"),
                     ("name=SENSE dir=in sim_pinnumber=3", "name=SENSE dir=in sim_pinnumber=2")]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (garbled / "oveldo.sym").write_text(text)

    nets = instance_nets(garbled, tmp_path)
    mismatches = order_mismatches(nets, subckt_pins(CELLS / "oveldo.spice"))
    assert mismatches == ["VOUT: n_sense", "SENSE: n_vout"]


def test_missing_symbol_raises(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(SymbolError, match="xschem exited"):
        instance_nets(empty, tmp_path)
