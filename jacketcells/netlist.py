"""SPICE netlists"""


def number(value_nm):
    return f"{value_nm / 1000:g}"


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
        multiple = f" m={counts[key]}" if counts[key] > 1 else ""
        lines.append(f"X{instance} {' '.join(nets)} {model} w={number(w)} l={number(l)}{multiple}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
