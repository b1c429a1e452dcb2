"""Cases of the closed-loop logic bench"""

CORNERS = ("tt", "ss_hot", "ff_cold")
SETTINGS = tuple(range(4, 21))
UNREACHABLE = ("top_short", "floor_fast")
BAD_SETTINGS = (0, 3, 21, 31)


def names():
    """Every case as the cocotb regression names it, in the order it runs them."""
    found = [f"setting/corner={corner}/k={k}" for corner in CORNERS for k in SETTINGS]
    found += [f"unreachable/corner={corner}/case={case}" for corner in CORNERS for case in UNREACHABLE]
    for test in ("half_step", "start_off", "loss", "reset_search"):
        found += [f"{test}/corner={corner}" for corner in CORNERS]
    found += [f"bad_setting/corner={corner}/k={k}" for corner in CORNERS for k in BAD_SETTINGS]
    return found
