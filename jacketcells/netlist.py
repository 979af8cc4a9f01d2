"""SPICE netlists"""


def number(value_nm):
    return f"{value_nm / 1000:g}"


def subckt(name, ports, devices, header):
    """One .subckt; each device is (instance, nets, model, w_nm, l_nm)."""
    lines = [f"* {header}", f".subckt {name} {' '.join(ports)}"]
    for instance, nets, model, w, l in devices:
        lines.append(f"X{instance} {' '.join(nets)} {model} w={number(w)} l={number(l)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
