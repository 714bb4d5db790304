import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
UNITS = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1)


def is_mos(words):
    return len(words) > 5 and words[0][:1] in "Xx" and MOS.match(words[5]) is not None


def reduce(lines):
    """Parallel MOS fingers written as one device with m, and shorted dummies dropped.

    Fingers that share gate, bulk, model, length and width and join the same
    two nets become one device with m the number of fingers and the mean of
    their junctions, each finger's drain and source taken the first finger's
    way round. The simulator evaluates it once and scales it by m, so it
    carries the fingers' currents and charges exactly; merging them into one
    wider device with ng fingers would not, because the kit's models give a
    multi-finger device less gate fringe than separate ones. A dummy with all
    four terminals on one net carries no current and no charge, so it is left
    out.
    """
    kept, groups = [], {}
    for line in lines:
        words = line.split()
        if not is_mos(words):
            kept.append(("line", line))
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if drain == gate == source == bulk:
            continue
        if "ng" in params or "m" in params:
            raise ValueError(f"{words[0]}: an extracted finger with ng or m is not expected")
        key = (model, gate, bulk, frozenset((drain, source)), params["l"], params["w"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "params": params, "count": 0,
                           "sums": dict.fromkeys(JUNCTIONS, 0.0)}
            kept.append(("mos", key))
        group = groups[key]
        group["count"] += 1
        reversed_ = drain != group["nets"][0]
        for name in JUNCTIONS:
            group["sums"][SWAPPED[name] if reversed_ else name] += number(params[name])
    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for name in JUNCTIONS:
            params[name] = f"{group['sums'][name] / group['count']:.6g}"
        if group["count"] > 1:
            params["m"] = str(group["count"])
        out.append(" ".join([group["name"], *group["nets"], item[0]] + [f"{k}={v}" for k, v in params.items()]))
    return out


def main(source, target):
    lines = open(source).read().splitlines()
    if not lines or "extracted" not in lines[0]:
        sys.exit(f"{source}: not an extraction")
    out = reduce(lines[1:])
    before = sum(is_mos(line.split()) for line in lines)
    after = sum(is_mos(line.split()) for line in out)
    with open(target, "w") as handle:
        handle.write(f"{lines[0]}, {before} MOS reduced to {after} by layout/reduce.py\n")
        handle.write("\n".join(out) + "\n")
    print(f"wrote {target}: {before} MOS reduced to {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/reduce.py EXTRACTED REDUCED")
    main(*sys.argv[1:])
