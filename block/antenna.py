"""Antenna findings of the routed block"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gatespacing import qa  # noqa: E402

# Lines of check_antennas -verbose, from a net down to each ratio of a layer and the ratio it is held to
LINES = {
    "net": re.compile(r"Net: (\S+)"),
    "pin": re.compile(r"  Pin: +\S+/\S+ \(\S+\)"),
    "layer": re.compile(r"    Layer: \S+"),
    "ratio": re.compile(r"      (?:Partial|Cumulative) area ratio: +(?:\d+\.\d+|inf)"),
    "required ratio": re.compile(r"      Required ratio: +(?:\d+\.\d+|inf) "
                                 r"\((?:Gate area|Side area|Cumulative area|Cumulative side area)\)( \(VIOLATED\))?"),
}
# The lines that each kind may follow, None being the start of the report, and the line due after each
AFTER = {"net": {None, "net", "required ratio"}, "pin": {"net", "required ratio"}, "layer": {"pin", "required ratio"},
         "ratio": {"layer", "required ratio"}, "required ratio": {"ratio"}}
DUE = {"pin": "layer", "layer": "ratio", "ratio": "required ratio"}
SUMMARY = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
LABELLED = re.compile(r"^net (?!of the gate at )(\S+) with ")
ANTENNA_RULES = ("Ant.a", "Ant.b", "Ant.c", "Ant.d", "Ant.e", "Ant.f", "Ant.g", "Ant.h", "Ant.i")


class AntennaError(Exception):
    pass


def openroad_nets(report, log):
    """The nets of OpenROAD's check_antennas report, and those it marks as violated. Every line must be understood,
    and the count must match the last summary that check_antennas printed in the flow's log."""
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise AntennaError(f"no such file: {path}")
    summaries = [line for line in log.read_text(errors="replace").splitlines() if "ANT-0002" in line]
    if not summaries:
        raise AntennaError(f"{log} holds no summary of check_antennas")
    count = SUMMARY.search(summaries[-1])
    if not count:
        raise AntennaError(f"{log}: unparsed summary of check_antennas {summaries[-1].strip()!r}")

    # Read each line in its place below a net. A net without a gate pin has no lines below it.
    nets, violated, current, previous = [], set(), None, None
    for number, line in enumerate(report.read_text(errors="replace").splitlines(), 1):
        line = line.rstrip()
        if not line:
            if previous in DUE:
                raise AntennaError(f"{report} line {number}: a blank line where a {DUE[previous]} line is due")
            continue
        kind = next((name for name, pattern in LINES.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise AntennaError(f"{report} line {number}: unparsed line {line.strip()!r}")
        found = LINES[kind].fullmatch(line)
        flagged = kind == "required ratio" and found.group(1) is not None
        if kind != "net" and current is None:
            raise AntennaError(f"{report} line {number}: {'a violation' if flagged else 'a ' + kind} outside any net")
        if previous not in AFTER[kind]:
            raise AntennaError(f"{report} line {number}: a {kind} line cannot follow a {previous} line")
        if kind == "net":
            current = found.group(1)
            nets.append(current)
        elif flagged:
            violated.add(current)
        previous = kind
    if previous in DUE:
        raise AntennaError(f"{report} ends early, after a {previous} line without its {DUE[previous]} line")
    if not nets:
        raise AntennaError(f"{report} lists no net")
    if len(violated) != int(count.group(1)):
        raise AntennaError(f"{report} marks {len(violated)} nets as violated, but check_antennas counted "
                           f"{count.group(1)}")
    return nets, sorted(violated)


def net_name(text):
    """The net that a finding's text names, as OpenROAD names it: "net a[0] with 2 gates: ..." gives a[0]. A net
    without a label keeps the deck's description of its place, which no OpenROAD net matches."""
    found = LABELLED.match(text)
    if found:
        return found.group(1)
    return text.split(" with ")[0]


def variant_findings(report):
    """The antenna findings of the variant deck, each with the net its text names, and its ring findings."""
    findings, _ = qa.parse_report(report, qa.find_deck("guard_ring_antenna"))
    antenna = [(f.rule, net_name(f.text), f) for f in findings if f.rule in ANTENNA_RULES]
    rings = [f for f in findings if f.rule not in ANTENNA_RULES]
    return antenna, rings


def kit_findings(report):
    """Categories and counts of the kit's antenna deck's markers."""
    try:
        root = qa.read_database(report)
    except qa.QaError as error:
        raise AntennaError(f"the kit's antenna deck: {error}") from error
    counts = {}
    for item in root.findall("items/item"):
        category = (item.findtext("category") or "").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts


def disagreements(openroad_violated, variant_nets):
    """Nets that one judge flags and the other does not, in both directions."""
    only_openroad = sorted(set(openroad_violated) - set(variant_nets))
    only_variant = sorted(set(variant_nets) - set(openroad_violated))
    return only_openroad, only_variant


def write(path, nets, violated, antenna, rings, kit, command):
    only_openroad, only_variant = disagreements(violated, [net for _, net, _ in antenna])
    lines = [f"Generated by {command}; rerun it rather than editing.", "",
             "Antenna judges of the routed block shift_block. The KLayout decks judge; OpenROAD's check_antennas reads",
             "the tech LEF's antenna rules, which differ from the kit's KLayout values.", "",
             f"OpenROAD check_antennas: {len(nets)} nets checked, {len(violated)} violated"
             + (f" ({', '.join(violated)})" if violated else ""),
             f"guard_ring_antenna deck: {len(antenna)} antenna findings, {len(rings)} ring findings"]
    for rule, net, finding in antenna:
        lines.append(f"  {rule} {finding.detail}: {finding.text}")
    for finding in rings:
        lines.append(f"  {finding.rule} {finding.detail}: {finding.text}")
    lines.append(f"kit's antenna deck: {sum(kit.values())} findings"
                 + (" (" + ", ".join(f"{name} {count}" for name, count in sorted(kit.items())) + ")" if kit else ""))
    lines.append("")
    if only_openroad or only_variant:
        lines.append("Nets on which OpenROAD and the KLayout decks disagree:")
        lines += [f"  {net}: violated in OpenROAD only" for net in only_openroad]
        lines += [f"  {net}: flagged by the guard_ring_antenna deck only" for net in only_variant]
    else:
        lines.append("OpenROAD and the KLayout decks agree on every net.")
    Path(path).write_text("\n".join(lines) + "\n")
    return not antenna and not rings and not kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/antenna.py")
    parser.add_argument("--openroad", required=True, help="check_antennas report of the flow")
    parser.add_argument("--log", required=True, help="the flow's log, with check_antennas' summary")
    parser.add_argument("--variant", required=True, help="report database of the guard_ring_antenna deck")
    parser.add_argument("--kit", required=True, help="report database of the kit's antenna deck")
    parser.add_argument("--out", required=True, help="the report to write")
    arguments = parser.parse_args(argv)
    try:
        nets, violated = openroad_nets(arguments.openroad, arguments.log)
        antenna, rings = variant_findings(arguments.variant)
        kit = kit_findings(arguments.kit)
    except (AntennaError, qa.QaError) as error:
        print(f"antenna: error: {error}", file=sys.stderr)
        return 2
    clean = write(arguments.out, nets, violated, antenna, rings, kit, "make block (python block/antenna.py)")
    print(Path(arguments.out).read_text(), end="")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
