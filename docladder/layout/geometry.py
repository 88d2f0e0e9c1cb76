from dataclasses import dataclass

# source/drain strip length from gate edge to diffusion edge, as drawn by the kit's
# Magic generator for the g5v0d10v5 devices (end strips and strips shared by two fingers)
END_STRIP = 0.61
SHARED_STRIP = 0.84


@dataclass(frozen=True)
class Diffusion:
    ad: float
    as_: float
    pd: float
    ps: float


def diffusion(w, l, nf):
    """Drain and source junction areas (um2) and perimeters (um) of a device of total width w."""
    finger = w / nf
    strips = nf + 1
    drains = nf // 2 + (nf % 2)
    sources = strips - drains

    def side(count, ends):
        shared = count - ends
        area = finger * (ends * END_STRIP + shared * SHARED_STRIP)
        perimeter = ends * 2 * (finger + END_STRIP) + shared * 2 * SHARED_STRIP
        return round(area, 4), round(perimeter, 4)

    # odd nf: one end strip each; even nf: the sources hold both ends
    drain_ends = 1 if nf % 2 else 0
    source_ends = 2 - drain_ends
    ad, pd = side(drains, drain_ends)
    as_, ps = side(sources, source_ends)
    return Diffusion(ad, as_, pd, ps)
