# ==============================================================================
# compiler/netlister.py  SPICE subcircuit from a placement description
# ==============================================================================


def _um(value):
    return f"{value:g}u"


def _mos_lines(description):
    """One device a name with its total W and finger count; dummies left out."""
    fingers = description.fingers()
    lines = []
    for name, device in description.devices.items():
        if name not in fingers:
            continue
        count = fingers[name]
        width = round(device.w * count, 6)
        lines.append(f"X{name} {device.d} {device.g} {device.s} {device.b} {description.unit_device} "
                     f"w={_um(width)} l={_um(device.l)} ng={count}")
    return lines


def netlist(description, command):
    lines = [
        f"* {description.name}.spice  Netlist of the {description.name} cell",
        f"* Generated from {description.path} by: {command}",
        "",
        f".subckt {description.name} {' '.join(description.ports)}",
    ]
    if description.is_mos:
        return "\n".join(lines + _mos_lines(description) + [f".ends {description.name}"]) + "\n"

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
