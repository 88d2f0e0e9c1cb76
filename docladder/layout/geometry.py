from dataclasses import dataclass

# source/drain strip width from gate edge to diffusion edge as the kit's Magic generator
# draws g5v0d10v5 devices, nfet and pfet alike: 0.29 um at the ends and between two
# gates (a contact of 0.17 um with 0.06 um to the gate and to the diffusion edge)
END_STRIP = 0.29
SHARED_STRIP = 0.29


@dataclass(frozen=True)
class Diffusion:
    ad: float
    as_: float
    pd: float
    ps: float


def island_fingers(group, nf):
    """Fingers per diffusion island: the input pair is cut into common-centroid units."""
    if group == "input":
        return 2 if nf % 2 == 0 else 1
    return nf


def diffusion(w, l, nf, island=None):
    """Drain and source junction areas (um2) and perimeters (um) of a device of total width w.

    Strips are counted from the left of each island, and even strips are sources, so an
    island of an even number of fingers has sources at both ends. The perimeter of a strip
    is its whole outline, gate edges included, as Magic extracts it.
    """
    island = island or nf
    if nf % island:
        raise ValueError(f"{nf} fingers do not split into islands of {island}")
    islands = nf // island
    finger = w / nf
    drains = island // 2 + island % 2
    sources = island + 1 - drains
    source_ends = 2 if island % 2 == 0 else 1
    drain_ends = 2 - source_ends

    def side(count, ends):
        shared = count - ends
        area = finger * (ends * END_STRIP + shared * SHARED_STRIP)
        perimeter = ends * 2 * (finger + END_STRIP) + shared * 2 * (finger + SHARED_STRIP)
        return round(islands * area, 4), round(islands * perimeter, 4)

    ad, pd = side(drains, drain_ends)
    as_, ps = side(sources, source_ends)
    return Diffusion(ad, as_, pd, ps)
