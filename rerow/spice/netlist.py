"""Reading SPICE files: the ports and elements of subcircuits and one section of a model library."""

import os
import re
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


class NetlistError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None


def subckt_ports(path):
    """Port lists of every .subckt in a netlist file, keyed by name, parameters left out."""
    text = re.sub(r"\n\+", " ", read(path))
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: a .subckt line without a name")
        name = fields[1]
        if name in found:
            raise NetlistError(f"{path}: .subckt {name} is defined twice")
        ports = []
        for field in fields[2:]:
            if field.lower() == "params:":
                break
            if "=" not in field:
                ports.append(field)
        found[name] = ports
    return found


def subckt_elements(path, cell):
    """The element lines of one subcircuit, continuation lines joined and comments left out."""
    found, inside = None, False
    for line in re.sub(r"\n\+", " ", read(path)).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if found is not None:
                raise NetlistError(f"{path}: {cell} is defined twice")
            found, inside = [], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            found.append(line)
    if found is None:
        raise NetlistError(f"{path} does not define {cell}")
    return found


def model_library():
    """The kit's combined model library under $PDK_ROOT, which loads faster than libs.tech/ngspice."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not path.is_file():
        raise NetlistError(f"no device models at {path}")
    return path


def model_section(library, section):
    """The lines of one .lib section with absolute includes.

    ngspice reads every section's files on a .lib line, which costs about 6 s, so the section is
    written out instead.
    """
    lines = read(library).splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == [".lib", section])
        end = next(i for i in range(start, len(lines)) if lines[i].split() == [".endl", section])
    except StopIteration:
        raise NetlistError(f"{library}: no complete section {section}") from None
    text = ""
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields[:1] == [".include"] and len(fields) == 2:
            included = fields[1].strip('"')
            line = f".include {Path(library).parent / included}"
        text += line + "\n"
    return text
