"""Band search as the logic runs it, counted on the event-driven loop."""
from .events import Loop

BITS = 5
SETTLE_CYCLES = 8
WINDOW_CYCLES = 64
TARGET = 64
FAIL_BEYOND = 4


def count_window(loop, band, n):
    """fb_clk rising edges between ref_logic rising edges 8 and 72 after the band is loaded."""
    loop.set_inputs(band=band, n=n)
    references, count = 0, 0
    while references < SETTLE_CYCLES + WINDOW_CYCLES:
        _, name, level = loop.next_edge()
        if not level:
            continue
        if name == "ref_logic":
            references += 1
        elif name == "fb_clk" and references >= SETTLE_CYCLES:
            count += 1
    return count


def run(loop, n):
    """Searches on a running loop, which is left with preset high and the pump off."""
    loop.set_inputs(preset=True, pfd_en=False, pump_off=True)
    band = 0
    trial, count = None, None
    for bit in reversed(range(BITS)):
        trial = band | 1 << bit
        count = count_window(loop, trial, n)
        if count <= TARGET:
            band = trial
    # the sixth window counts the neighbour across 64 even after an exact hit, so that
    # every search takes the same time
    best, best_count = trial, count
    other = trial - 1 if count > TARGET else trial + 1
    if 0 <= other < 2 ** BITS:
        other_count = count_window(loop, other, n)
        if abs(other_count - TARGET) < abs(count - TARGET):
            best, best_count = other, other_count
    return best, best_count, abs(best_count - TARGET) > FAIL_BEYOND


def search(corner, n, seed=1, ring_scale=1.0):
    loop = Loop(corner, seed=seed)
    loop.ring_scale = ring_scale
    return run(loop, n)
