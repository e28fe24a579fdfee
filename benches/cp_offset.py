#!/usr/bin/env python3
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo import characterise as ch  # noqa: E402

DECK = root / "benches" / "cp_offset.sp"
CODES = (0, 8, 15)
LOCK_MV = (300, 680, 850)
CELLS = ["bias", "clkbuf", "pfdcp", "tspc_div2"]


def point_deck(text, code, millivolts):
    """The deck with its loops over the pump codes and lock voltages cut down to one point."""
    for name, value in (("code", code), ("vlock", millivolts)):
        pattern = rf"^(\s*)foreach {name} .*$"
        if len(re.findall(pattern, text, flags=re.MULTILINE)) != 1:
            raise ValueError(f"{DECK.name} has no single loop over {name}")
        text = re.sub(pattern, rf"\g<1>foreach {name} {value}", text, flags=re.MULTILINE)
    return text


def offsets(values_by_point):
    """Offset of every lock point and code, in ps, from each deck's printout."""
    found = {}
    for (code, millivolts), values in values_by_point.items():
        name = f"offset_ps_{millivolts}mv_c{code}"
        if name not in values:
            raise ValueError(f"the deck of code {code} at {millivolts} mV printed no {name}")
        found[name] = values[name]
    return found


def worst_offset(found):
    if not found:
        raise ValueError("no offsets")
    return max(abs(value) for value in found.values())


def main():
    try:
        corner = ch.merged(ch.Corner.from_environment())
        title, body = DECK.read_text().split("\n", 1)
        head = ch.deck_head(corner, title, CELLS)
        points = [(code, millivolts) for code in CODES for millivolts in LOCK_MV]
        decks = {f"c{code}_{millivolts}mv": head + point_deck(body, code, millivolts) for code, millivolts in points}
        folders = ch.simulate_all(corner, decks)
        found = offsets({(code, millivolts): ch.printed_values(folders[f"c{code}_{millivolts}mv"])
                         for code, millivolts in points})
    except (ch.SimulationError, ValueError, OSError) as error:
        print(f"cpu_s = {sum(ch.RUN_CPU_S.values()):.0f}")
        sys.exit(f"cp_offset: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"offset_max_ps = {worst_offset(found):.4f}")
    print("cpu of each run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in ch.RUN_CPU_S.items()))
    print(f"cpu_s = {sum(ch.RUN_CPU_S.values()):.0f}")


if __name__ == "__main__":
    main()
