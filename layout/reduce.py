import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1)


def reduce(lines):
    """Parallel MOS fingers merged into one device and shorted dummies dropped.

    Fingers that share gate, bulk, model, length and width and join the same
    two nets become one device of the summed width and junctions, with ng the
    number of fingers, which is how the kit's models take a multi-finger
    device. A dummy with all four terminals on one net carries no current and
    no charge, so it is left out.
    """
    kept, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and MOS.match(words[5])):
            kept.append(("line", line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], params["w"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "params": params, "ng": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            kept.append(("mos", key))
        group = groups[key]
        group["ng"] += int(params.get("ng", "1"))
        for name in SUMMED:
            group["sums"][name] += number(params[name])
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for name in SUMMED:
            params[name] = f"{group['sums'][name]:.6g}"
        params["ng"] = str(group["ng"])
        out.append(" ".join([group["name"], *group["nets"], item[0]] + [f"{k}={v}" for k, v in params.items()]))
    return out


def main(source, target):
    lines = open(source).read().splitlines()
    if not lines or "extracted" not in lines[0]:
        sys.exit(f"{source}: not an extraction")
    out = reduce(lines[1:])
    before = sum(1 for line in lines if MOS.search(line.split()[5] if len(line.split()) > 5 else ""))
    after = sum(1 for line in out if MOS.search(line.split()[5] if len(line.split()) > 5 else ""))
    with open(target, "w") as handle:
        handle.write(f"{lines[0]}, {before} MOS reduced to {after} by layout/reduce.py\n")
        handle.write("\n".join(out) + "\n")
    print(f"wrote {target}: {before} MOS reduced to {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/reduce.py EXTRACTED REDUCED")
    main(*sys.argv[1:])
