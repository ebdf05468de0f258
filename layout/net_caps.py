"""Sum the wiring capacitance between nets of an extracted netlist."""
import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def read_caps(lines):
    """Capacitance in F for each unordered pair of nets, from the netlist's C lines."""
    caps = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        # A C element may carry parameters after its value, but nothing else.
        if len(fields) < 4 or any("=" not in field for field in fields[4:]):
            raise NetlistError(f"line {number}: not a capacitor: {line.strip()}")
        first, second = fields[1], fields[2]
        try:
            farads = value(fields[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        if first == second:
            continue
        pair = frozenset((first, second))
        caps[pair] = caps.get(pair, 0.0) + farads
    if not caps:
        raise NetlistError("no capacitors")
    return caps


def between(caps, first, second):
    return caps.get(frozenset((first, second)), 0.0)


def partners(caps, net):
    """Every net coupled to net, with its capacitance, largest first."""
    found = {}
    for pair, farads in caps.items():
        if net in pair:
            (other,) = pair - {net}
            found[other] = farads
    if not found:
        raise NetlistError(f"net {net} has no capacitance")
    return sorted(found.items(), key=lambda item: -item[1])


def report(caps, nets, floor):
    lines = []
    for net in nets:
        coupled = partners(caps, net)
        total = sum(farads for _, farads in coupled)
        lines.append(f"{net}: {total * 1e15:.1f} fF in all")
        for other, farads in coupled:
            if farads >= floor:
                lines.append(f"  {other:12s} {farads * 1e15:7.2f} fF")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", default=["RESP", "RESN"])
    parser.add_argument("--floor", type=float, default=1.0, help="smallest coupling listed, fF")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as netlist:
            caps = read_caps(netlist)
        print(report(caps, args.nets, args.floor * 1e-15))
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
