#!/usr/bin/env python3
"""Folds the fingers of Magic's flat extraction back into one instance each.

Magic writes every finger of a drawn transistor as a device of its own, so the extracted
comparator held twice the transistors of its schematic, and every bench paid for each one
at each time point. Fingers with the same terminals, model, width and length become one
instance with m, whose diffusion areas and perimeters are the fingers' average, so the total
junction capacitance is unchanged. Wiring capacitance is kept as extracted. MIM capacitors
and transistors with every terminal on one net (the drawn dummies) carry no current and
load nothing, and are left out.

usage: merge.py EXTRACTED MERGED
"""

import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE value with an optional scale letter (0.1005p, 55.5f, 2u, 1e-15)."""
    body = text.lower()
    factor = 1.0
    if body and body[-1] in SCALE:
        factor = SCALE[body[-1]]
        body = body[:-1]
    try:
        return float(body) * factor
    except ValueError:
        raise NetlistError(f"not a number: {text}") from None


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters(words, line):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in: {line}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def merge(text):
    """The netlist with parallel fingers folded; returns the text and the instance counts
    before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the extraction")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the extraction")

    head, devices, others, tail = [], OrderedDict(), [], []
    before = 0
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            head.append(line)
            inside = True
            continue
        if lower.startswith(".ends"):
            tail.append(line)
            inside = False
            continue
        if not inside or not line.strip() or line.startswith("*"):
            (head if not devices and not others else tail).append(line)
            continue
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 6 and words[5] in TRANSISTORS:
            before += 1
            name, drain, gate, source, bulk, model = words[:6]
            values = parameters(words[6:], line)
            for key in ("w", "l") + DIFFUSION:
                if key not in values:
                    raise NetlistError(f"{key} missing in: {line}")
            if "m" in values and number(values["m"]) != 1:
                raise NetlistError(f"already multiplied: {line}")
            if drain == gate == source == bulk:
                continue
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            rest = tuple((key, value) for key, value in values.items() if key not in DIFFUSION)
            key = (model, drain, gate, source, bulk, rest)
            devices.setdefault(key, {"name": name, "values": values, "sums": dict.fromkeys(DIFFUSION, 0.0),
                                     "count": 0})
            group = devices[key]
            for item in DIFFUSION:
                group["sums"][item] += number(values[item])
            group["count"] += 1
        elif words[0][0] in "xX" and len(words) >= 4 and words[3] == "cap_cmim":
            before += 1
            if words[1] == words[2]:
                continue
            others.append(line)
        else:
            if words[0][0] in "xXmM":
                before += 1
            others.append(line)

    merged = []
    for (model, drain, gate, source, bulk, _), group in devices.items():
        count = group["count"]
        values = OrderedDict(group["values"])
        for item in DIFFUSION:
            values[item] = f"{group['sums'][item] / count:.6g}"
        words = [group["name"], drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in values.items()]
        if count > 1:
            words.append(f"m={count}")
        merged.append(" ".join(words))
    after = len(merged) + sum(1 for line in others if line.split()[0][0] in "xXmM")
    body = head + merged + others + tail
    return "\n".join(body) + "\n", before, after


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        sys.exit(2)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        sys.exit(1)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by layout/merge.py from {source.name}: {before} devices folded into {after}\n"
                      + text)
    print(f"merge: {before} devices in {source}, {after} in {target}")


if __name__ == "__main__":
    main()
