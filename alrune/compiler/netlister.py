# ==============================================================================
# compiler/netlister.py  SPICE subcircuit from a placement description
# ==============================================================================


def _um(value):
    return f"{value:g}u"


def netlist(description, command):
    lines = [
        f"* {description.name}.spice  Netlist of the {description.name} cell",
        f"* Generated from {description.path} by: {command}",
        "",
        f".subckt {description.name} {' '.join(description.ports)}",
    ]
    counts = {}
    for grid in description.grids:
        for site in description.sites(grid):
            device = site.device
            if device.dummy:
                continue
            index = counts.get(device.name, 0)
            counts[device.name] = index + 1
            lines.append(f"X{device.name}_{index} {device.top} {device.bottom} "
                         f"cap_cmim w={_um(device.w)} l={_um(device.l)}")
    lines.append(f".ends {description.name}")
    return "\n".join(lines) + "\n"
