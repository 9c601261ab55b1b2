"""Errors, corners and edges shared by the block timing steps."""

# corner: Liberty, model section, supply and temperature
CORNERS = {
    "tt": ("re12__tt_025C_1v80.lib", "tt", 1.8, 25),
    "ss": ("re12__ss_100C_1v60.lib", "ss", 1.6, 100),
}
EDGES = ("rise", "fall")


class TimingError(RuntimeError):
    pass
