"""Errors, corners and edges shared by the block timing steps."""

from rerow.characterise.jobs import CORNERS as LIBRARY_CORNERS

# corner: Liberty, model section, supply and temperature, as the library was characterised
CORNERS = {
    name: (f"re12__{corner['library']}.lib", corner["process"], corner["vdd"], corner["temp"])
    for name, corner in LIBRARY_CORNERS.items()
}
EDGES = ("rise", "fall")


class TimingError(RuntimeError):
    pass
