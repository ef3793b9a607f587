"""Merge the parallel fingers of an extracted netlist into one instance each, with m= counting them."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

from .measure import KIT_MOS, MeasureError

AREAS = {"d": ("ad", "pd"), "s": ("as", "ps")}


def _cards(text):
    cards = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise MeasureError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip())
    return cards


def _mos(card):
    words = card.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or not KIT_MOS.fullmatch(nodes[4].lower()):
        return None
    values = OrderedDict((key.lower(), value) for key, value in values.items())
    count = values.pop("m", "1")
    try:
        count = int(float(count))
    except ValueError as error:
        raise MeasureError(f"{words[0]}: m={count} is not a number") from error
    if count < 1:
        raise MeasureError(f"{words[0]}: m={count}")
    drain, gate, source, bulk, model = nodes

    # A MOS is symmetric, so the drain and source swap with their areas into one order.
    ends = []
    for node, side in ((drain, "d"), (source, "s")):
        area, perimeter = AREAS[side]
        ends.append((node, values.pop(area, None), values.pop(perimeter, None)))
    ends.sort(key=lambda end: (end[0], str(end[1]), str(end[2])))
    key = (model, gate, bulk, tuple(ends), tuple(sorted(values.items())))
    return key, count


def _mos_card(name, key, count):
    model, gate, bulk, ends, values = key
    (drain, drain_area, drain_perimeter), (source, source_area, source_perimeter) = ends
    words = [name, drain, gate, source, bulk, model]
    for label, value in (("ad", drain_area), ("pd", drain_perimeter), ("as", source_area), ("ps", source_perimeter)):
        if value is not None:
            words.append(f"{label}={value}")
    words += [f"{label}={value}" for label, value in values]
    words.append(f"m={count}")
    return " ".join(words)


def reduce(text):
    cards = _cards(text)
    head = [index for index, card in enumerate(cards) if card.lower().startswith(".subckt")]
    tail = [index for index, card in enumerate(cards) if card.lower().startswith(".ends")]
    if len(head) != 1 or len(tail) != 1 or tail[0] < head[0]:
        raise MeasureError("the netlist must hold exactly one .subckt with its .ends")
    groups = OrderedDict()
    kept = []
    for card in cards[head[0] + 1:tail[0]]:
        if not card.strip() or card.lstrip().startswith("*"):
            continue
        if card[0] not in "XxMm":
            kept.append(card)
            continue
        found = _mos(card)
        if found is None:
            if len(card.split()) < 3:
                raise MeasureError(f"instance without nodes: {card}")
            kept.append(card)
            continue
        key, count = found
        groups[key] = groups.get(key, 0) + count
    if not groups:
        raise MeasureError("no kit MOS in the netlist")
    merged = [_mos_card(f"Xmos{index}", key, count) for index, (key, count) in enumerate(groups.items())]
    return "\n".join([*cards[:head[0] + 1], *merged, *kept, *cards[tail[0]:], ""])


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m vigtank.reduce EXTRACTED MERGED")
    source, target = map(Path, argv)
    try:
        text = source.read_text()
        merged = reduce(text)
    except (OSError, UnicodeDecodeError, MeasureError) as error:
        sys.exit(f"reduce: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with its parallel fingers merged by vigtank.reduce\n" + merged)


if __name__ == "__main__":
    main(sys.argv[1:])
