"""Source and drain junctions of drawn devices"""

from dataclasses import dataclass

from .layout import tech


@dataclass(frozen=True)
class Junctions:
    """AD and AS in um^2, PD and PS in um, of one finger"""

    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def finger_pitch(l):
    """Stripe to stripe distance in nm for a gate l nm long"""
    return tech.up_to_pitch(l + tech.LICON + 2 * tech.LICON_GATE)


def islands(l, nf):
    """Left and right edges in nm of the diffusion beside each gate, one pair per stripe"""
    span = finger_pitch(l) // tech.PITCH
    stripes = [tech.column(1 + index * span) for index in range(nf + 1)]

    # Gates centred between stripes, diffusion ending SD_EXTRA past the end stripes
    edges = [stripes[0] - tech.SD_EXTRA]
    for stripe in stripes[:-1]:
        low = tech.snap(stripe + span * tech.PITCH // 2 - l / 2)
        edges += [low, low + l]
    edges.append(stripes[-1] + tech.SD_EXTRA)
    return list(zip(edges[::2], edges[1::2]))


def junctions(w, l, nf):
    """Junctions of one finger of a device of nf fingers, w and l in um"""
    width, length = tech.nm(w), tech.nm(l)

    # Sum sources on the even stripes and drains on the odd ones
    area, perimeter = [0, 0], [0, 0]
    for index, (left, right) in enumerate(islands(length, nf)):
        area[index % 2] += (right - left) * width
        perimeter[index % 2] += 2 * (right - left + width)

    # Perimeters include the gate edges, because the kit's models run with perMod = 1 and take
    # one finger width off PD and PS themselves. The netlist writes nf fingers as m = nf copies
    # of one finger, so each copy carries an nf-th of the totals.
    return Junctions(
        drain_area=area[1] / nf / 1e6,
        source_area=area[0] / nf / 1e6,
        drain_perimeter=perimeter[1] / nf / 1e3,
        source_perimeter=perimeter[0] / nf / 1e3,
    )
