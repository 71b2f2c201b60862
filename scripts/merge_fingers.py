# ------------------------------------------------------------------------------
# merge_fingers.py  Parallel MOS fingers of an extraction as one device
# ------------------------------------------------------------------------------
# Usage: merge_fingers.py IN.spice OUT.spice
#
# Magic writes every finger of a transistor as a device of its own. Fingers
# with the same model, length and nets (source and drain in either order)
# become one device with the widths, areas and perimeters summed and nf set
# to the finger count, which is how the schematic and the kit's models give a
# multi-finger device. Capacitors, resistors and every other line pass
# unchanged.

import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE = ("w", "l", "ad", "as", "pd", "ps")


def parse_device(fields):
    """One X line split into nets, model and parameters."""
    params = {}
    words = []
    for f in fields[1:]:
        if "=" in f:
            key, value = f.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(f)
    if len(words) < 2:
        raise ValueError("device line without nets and model: " + " ".join(fields))
    return fields[0], words[:-1], words[-1], params


def number(value, line):
    try:
        return float(value)
    except ValueError:
        raise ValueError("unreadable value %r in: %s" % (value, line))


def merge(lines):
    out = []
    groups = {}
    order = []
    inside = False
    for line in lines:
        text = line.rstrip("\n")
        low = text.strip().lower()
        if low.startswith("+"):
            raise ValueError("continuation lines are not read: " + text)
        if low.startswith(".subckt"):
            inside = True
        if low.startswith(".ends"):
            for key in order:
                out.append(write_group(groups[key]))
            groups, order = {}, []
            inside = False
        fields = text.split()
        if inside and fields and fields[0][0] in "xX":
            name, nets, model, params = parse_device(fields)
            if MOS.match(model):
                if len(nets) != 4:
                    raise ValueError("a transistor needs four nets: " + text)
                for key in ("w", "l"):
                    if key not in params:
                        raise ValueError("transistor without %s: %s" % (key, text))
                d, g, s, b = nets
                lkey = "%.4f" % number(params["l"], text)
                key = (model, lkey, g, b, frozenset((d, s)))
                if key not in groups:
                    groups[key] = {"name": name, "nets": nets, "model": model,
                                   "l": params["l"], "nf": 0, "w": 0.0,
                                   "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                    order.append(key)
                grp = groups[key]
                same = nets[0] == grp["nets"][0]
                grp["w"] += number(params["w"], text)
                grp["nf"] += int(number(params.get("nf", "1"), text))
                # a finger drawn the other way round adds its drain to the source
                for mine, theirs in (("ad", "ad"), ("as", "as"), ("pd", "pd"), ("ps", "ps")):
                    if not same:
                        theirs = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[mine]
                    grp[mine] += number(params.get(theirs, "0"), text)
                continue
        out.append(text)
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return out


def write_group(grp):
    nets = " ".join(grp["nets"])
    return ("%s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g"
            % (grp["name"], nets, grp["model"], grp["w"], grp["l"], grp["nf"],
               grp["ad"], grp["as"], grp["pd"], grp["ps"]))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as f:
            lines = f.readlines()
    except OSError as err:
        sys.exit("merge_fingers: " + str(err))
    try:
        out = merge(lines)
    except ValueError as err:
        sys.exit("merge_fingers: " + str(err))
    if not any(l.strip().lower().startswith(".subckt") for l in out):
        sys.exit("merge_fingers: no subcircuit in " + argv[1])
    with open(argv[2], "w") as f:
        f.write("* merged from %s by scripts/merge_fingers.py\n" % argv[1])
        f.write("\n".join(out) + "\n")
    before = sum(1 for l in lines if l[:1] in "xX")
    after = sum(1 for l in out if l[:1] in "xX")
    print("merge_fingers: %s, %d devices as %d" % (argv[2], before, after))


if __name__ == "__main__":
    main(sys.argv)
