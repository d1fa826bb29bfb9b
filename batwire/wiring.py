import argparse
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BUDGET = Path(__file__).parent / "data" / "wiring_budget.toml"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def spice_value(text):
    """A SPICE number with an optional scale suffix and farad unit, in SI units."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SCALE[suffix.lower()] if suffix else value


def read_lines(path):
    """Lines of a SPICE netlist with continuations joined, comments and blanks dropped."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text))
    return lines


def wiring(path):
    """Sum of the capacitors on each net of an extracted netlist, in farads.

    A capacitor between two nets counts for both; one to ground counts for
    its other net too.
    """
    totals = defaultdict(float)
    found = False
    for number, text in read_lines(path):
        if text[0] not in "cC":
            continue
        fields = text.split()
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor line has {len(fields)} fields: {text!r}")
        try:
            value = spice_value(fields[3])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if value < 0:
            raise ValueError(f"{path}:{number}: negative capacitance {fields[3]}")
        for net in set(fields[1:3]):
            totals[net] += value
        found = True
    if not found:
        raise ValueError(f"{path}: no capacitors, so the netlist was not extracted with wiring")
    return dict(totals)


def budgets(cell, path=BUDGET):
    """Budget of each net of a cell in fF."""
    table = tomllib.loads(Path(path).read_text())
    if cell not in table:
        raise ValueError(f"{path}: no budget for {cell}")
    return {net: float(value) for net, value in table[cell].items()}


def compare(totals, table, prefix="", aliases=None):
    """(net, drawn fF, budget fF, within) for every budgeted net, in the table's order.

    A budgeted net is looked up as prefix + net, or under its alias where the
    cell's port takes the name of a net of the level above (ck as cka).
    """
    aliases = aliases or {}
    names = {net: aliases.get(net, prefix + net) for net in table}
    missing = [name for name in names.values() if name not in totals]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)} in the netlist")
    rows = []
    for net, limit in table.items():
        drawn = totals[names[net]] * 1e15
        rows.append((names[net], drawn, limit, drawn <= limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batwire.wiring")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--cell", default="rx_sa", help="budget table to compare with")
    parser.add_argument("--prefix", action="append", default=[],
                        help="instance prefix of the cell's nets in a larger netlist, such as xsaa_ (repeatable)")
    parser.add_argument("--alias", action="append", default=[],
                        help="NET=NAME, a budgeted net found under another name, such as ck=cka")
    parser.add_argument("--budget", default=str(BUDGET))
    args = parser.parse_args(argv)
    try:
        aliases = dict(alias.split("=", 1) for alias in args.alias if "=" in alias)
        if len(aliases) != len(args.alias):
            raise ValueError(f"an alias must read NET=NAME: {' '.join(args.alias)}")
        totals = wiring(args.netlist)
        table = budgets(args.cell, args.budget)
        rows = [row for prefix in (args.prefix or [""]) for row in compare(totals, table, prefix, aliases)]
    except (OSError, ValueError) as problem:
        print(f"wiring: {problem}", file=sys.stderr)
        return 2
    print(f"{'net':16s} {'drawn fF':>9s} {'budget fF':>9s}")
    for net, drawn, limit, within in rows:
        print(f"{net:16s} {drawn:9.2f} {limit:9.1f}{'' if within else '  over'}")
    over = [row[0] for row in rows if not row[3]]
    print(f"wiring: {len(rows) - len(over)} of {len(rows)} nets within budget" + (f", over: {' '.join(over)}" if over else ""))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
