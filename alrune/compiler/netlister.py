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


def _grid_subckt(description):
    lines = [f".subckt {description.name} {' '.join(description.ports)}"]
    if description.is_mos:
        return lines + _mos_lines(description) + [f".ends {description.name}"]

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
    return lines + [f".ends {description.name}"]


def _block_subckt(block):
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    for instance in block.instances:
        nets = " ".join(instance.pins.values())
        if instance.cell is not None:
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        elif instance.ng:
            lines.append(f"X{instance.name} {nets} {instance.device} "
                         f"w={_um(instance.w)} l={_um(instance.l)} ng={instance.ng}")
        else:
            lines.append(f"X{instance.name} {nets} {instance.device} w={_um(instance.w)} l={_um(instance.l)}")
    return lines + [f".ends {block.name}"]


def _subckt(description):
    return _block_subckt(description) if description.is_block else _grid_subckt(description)


def netlist(description, command):
    lines = [
        f"* {description.name}.spice  Netlist of the {description.name} cell",
        f"* Generated from {description.path} by: {command}",
        "",
    ]

    # a block carries every cell it uses, so the file stands alone
    if description.is_block:
        for cell in description.cells():
            lines += [f"* subcircuit of {cell.path}"] + _subckt(cell) + [""]
    return "\n".join(lines + _subckt(description)) + "\n"
