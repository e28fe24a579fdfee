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


def code_deck(text, code):
    """The deck with its loop over the pump codes cut down to one code."""
    pattern = r"^foreach code .*$"
    if len(re.findall(pattern, text, flags=re.MULTILINE)) != 1:
        raise ValueError(f"{DECK.name} has no single loop over the pump codes")
    return re.sub(pattern, f"foreach code {code}", text, flags=re.MULTILINE)


def offsets(values_by_code):
    """Offset of every lock point and code, in ps, from each deck's printout."""
    found = {}
    for code, values in values_by_code.items():
        for millivolts in LOCK_MV:
            name = f"offset_ps_{millivolts}mv_c{code}"
            if name not in values:
                raise ValueError(f"the deck of code {code} printed no {name}")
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
        decks = {f"code{code}": head + code_deck(body, code) for code in CODES}
        folders = ch.simulate_all(corner, decks)
        found = offsets({code: ch.printed_values(folders[f"code{code}"]) for code in CODES})
    except (ch.SimulationError, ValueError, OSError) as error:
        sys.exit(f"cp_offset: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"offset_max_ps = {worst_offset(found):.4f}")
    print("cpu of each run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in ch.RUN_CPU_S.items()))


if __name__ == "__main__":
    main()
