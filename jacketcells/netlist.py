"""SPICE netlists"""


def number(value_nm):
    return f"{value_nm / 1000:g}"


def multiplier(count):
    """Units in parallel as one instance.

    m multiplies the current, and the kit's models scale each instance's mismatch draw by
    1/sqrt(w l mult) only, so both must be given or a group draws the mismatch of one unit.
    """
    return f" mult={count} m={count}" if count > 1 else ""


def subckt(name, ports, devices, header, grouped=False):
    """One .subckt; each device is (instance, nets, model, w_nm, l_nm).

    Grouped, the units that share nets and size become one instance with m, named after its first
    unit. A simulation then evaluates each group once, and LVS merges the drawn units the same way.
    """
    lines = [f"* {header}", f".subckt {name} {' '.join(ports)}"]
    counts, first = {}, {}
    for instance, nets, model, w, l in devices:
        key = (tuple(nets), model, w, l) if grouped else instance
        counts[key] = counts.get(key, 0) + 1
        first.setdefault(key, (instance, nets, model, w, l))
    for key, (instance, nets, model, w, l) in first.items():
        lines.append(f"X{instance} {' '.join(nets)} {model} w={number(w)} l={number(l)}{multiplier(counts[key])}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
