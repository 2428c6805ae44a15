from . import netlist, phases, power, raw, vce, wake

__all__ = ["netlist", "phases", "power", "raw", "vce", "wake"]
