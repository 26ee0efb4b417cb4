"""Flat transistor cells"""

import itertools
import math
from collections import Counter, defaultdict
from dataclasses import dataclass, field

from ... import circuit
from ...params import MIN_L, MIN_W
from .. import cells, tech, templates
from ..tech import PITCH

RAILS = {"n": "VSS", "p": "VDD"}
TAPS = {"n": "p", "p": "n"}

# Widest row pair before the cell is split into more pairs, in columns (about 60 um)
MAX_COLUMNS = 130
MOST_PAIRS = 8

# Longest side over the shortest that still counts as roughly square, and the share of the
# wiring that one more row pair must save
MOST_ASPECT = 2.0
PAIR_SAVING = 0.1

# Width over the forced width that still counts as narrow, for cells that cannot be square
NARROW_SLACK = 0.1

# Moves of the upper rows, in columns, tried when no plan fits unmoved
SHIFTS = (1, 2)

# Width that a run of the device list may add over the narrowest balanced cut, to split fewer nets
CUT_SLACK = 0.15

# Least number of devices in a block that is drawn alike with the block listed after it
TWIN_DEVICES = 6

# Height of a row without devices, in tracks; its pin track must clear the rail by the met1 spacing
EMPTY_ROW = 3

# What reaches a row's pin track without being routed: a pin down to its own rail, or a lone pin
STUB = "<stub>"


class LayoutError(ValueError):
    pass


def check(cell):
    if not isinstance(cell, circuit.Cell):
        raise LayoutError(f"expected an isadel.circuit.Cell, got {type(cell).__name__}")
    if not cell.devices:
        raise LayoutError(f"{cell.name}: the cell has no devices")
    for device in cell.devices:
        if device.kind not in RAILS:
            raise LayoutError(f"{cell.name}: device {device.name} has kind '{device.kind}', not 'n' or 'p'")
        if device.b != RAILS[device.kind]:
            raise LayoutError(f"{cell.name}: device {device.name} has its bulk on {device.b}, but every "
                              f"{device.kind}fet sits on the {RAILS[device.kind]} rail")
        if not isinstance(device.nf, int) or device.nf < 1:
            raise LayoutError(f"{cell.name}: device {device.name} has nf = {device.nf}, not a whole number from 1")
        if device.w < MIN_W or device.l < MIN_L[device.model]:
            raise LayoutError(f"{cell.name}: device {device.name} at w = {device.w} um, l = {device.l} um is under "
                              f"the least size {MIN_W}/{MIN_L[device.model]} um")
    missing = [rail for rail in ("VDD", "VSS") if rail not in cell.ports]
    if missing:
        raise LayoutError(f"{cell.name}: {' and '.join(missing)} must be ports, because every row pair has both rails")
    used = {net for device in cell.devices for net in (device.d, device.g, device.s)}
    unused = [port for port in cell.ports if port not in used and port not in RAILS.values()]
    if unused:
        raise LayoutError(f"{cell.name}: port {unused[0]} reaches no device")


def orient(device):
    """Drain, source and tie of a device; drain and source swap when only the drain is on the rail"""
    rail = RAILS[device.kind]
    drain, source = device.d, device.s
    if drain == rail and source != rail:
        drain, source = source, drain
    return drain, source, source == rail


@dataclass
class Slot:
    """A device in its row, with the net of every column that reaches the row's pin track"""

    device: object
    drawn: object
    column: int
    drain: str
    source: str
    tie: bool
    pins: dict = field(default_factory=dict)
    spare: list = field(default_factory=list)

    @property
    def span(self):
        return self.drawn.width // PITCH

    def find_pins(self):
        offsets = cells.device_columns(self.drawn, self.device.nf)
        self.pins = {self.column + offsets[0]: self.device.g}
        self.spare = []
        for index, offset in enumerate(offsets[1:]):
            column = self.column + offset
            if index % 2:
                self.pins[column] = self.drain
            elif self.tie:
                self.spare.append(column)
            else:
                self.pins[column] = self.source

    def shift(self, columns):
        self.column += columns
        self.find_pins()


@dataclass
class Row:
    kind: str
    slots: list
    height: int
    access: dict = field(default_factory=dict)

    @property
    def rail(self):
        return RAILS[self.kind]

    def end(self):
        ends = [slot.column + slot.span for slot in self.slots] + [column + 1 for column in self.access]
        return max(ends, default=1)

    def pins(self):
        found = {}
        for slot in self.slots:
            found.update(slot.pins)
        found.update(self.access)
        return found

    def routed(self):
        """Pins that the channel routes: all but those on the row's own rail, which drop to it"""
        return {column: net for column, net in self.pins().items() if net != self.rail or column in self.access}

    def widths(self):
        return [slot.device.w for slot in self.slots]


@dataclass
class Pair:
    """Two rows facing a routing channel; the lower row sits on the pair's base track"""

    index: int
    lower: Row
    upper: Row
    base: int = 0
    tracks: int = 2
    track: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    direct: list = field(default_factory=list)
    drops: set = field(default_factory=set)
    shields: list = field(default_factory=list)

    @property
    def height(self):
        return self.lower.height + self.upper.height + (self.tracks - 2) * PITCH

    def channel(self, index):
        """Track of channel track index, counted from the lower row's pin track"""
        return self.base + self.lower.height // PITCH - 1 + index

    @property
    def low_pin(self):
        return self.channel(0)

    @property
    def high_pin(self):
        return self.channel(self.tracks - 1)

    @property
    def top(self):
        return self.base + self.height // PITCH

    def points(self):
        """Columns of every net that the channel routes, from both rows"""
        found = defaultdict(set)
        for row in (self.lower, self.upper):
            for column, net in row.routed().items():
                found[net].add(column)
        return found


# Placement
def arrange(devices, widths):
    """Columns of a run of devices in list order; a device lines up with its partner in the other row"""
    cursor = {"n": 1, "p": 1}
    placed = []
    taken = set()
    for device in devices:
        column = cursor[device.kind]
        nets = {device.d, device.s, device.g} - set(RAILS.values())
        others = [index for index, (other, _) in enumerate(placed) if other.kind != device.kind and index not in taken]
        partner = next((index for index in others if device.g in nets and placed[index][0].g == device.g), None)
        if partner is None:
            partner = next((index for index in others
                            if nets & {placed[index][0].d, placed[index][0].s, placed[index][0].g}), None)
        if partner is not None:
            taken.add(partner)
            column = max(column, placed[partner][1])
        placed.append((device, column))
        cursor[device.kind] = column + widths[device.name]
    return dict((device.name, column) for device, column in placed), max(cursor.values())


def matched(first, second):
    """One size, and a shared source off the rails (a pair) or a shared gate and source (a mirror).

    Logic gates that share an input look like a mirror, so a mirror counts only above the least length.
    """
    if (first.kind, first.w, first.l, first.nf) != (second.kind, second.w, second.l, second.nf):
        return False
    source, other = orient(first)[1], orient(second)[1]
    if source != other:
        return False
    return source not in RAILS.values() or (first.g == second.g and first.l > MIN_L[first.model])


def grouped(devices, segments):
    """The device list with the members of each matched group moved up to the first of them.

    Groups stay inside their segment, so a block listed alike keeps its devices. Returns the
    devices, their groups and their segments in the new order.
    """
    group = list(range(len(devices)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for first in range(len(devices)):
        for second in range(first + 1, len(devices)):
            if segments[first] == segments[second] and matched(devices[first], devices[second]):
                group[root(second)] = root(first)
    order, seen = [], set()
    for index in range(len(devices)):
        if root(index) not in seen:
            seen.add(root(index))
            order += [member for member in range(len(devices)) if root(member) == root(index)]
    return [devices[index] for index in order], [root(index) for index in order], [segments[index] for index in order]


def alike(first, second):
    """Blocks of one length whose devices agree in kind and size and whose nets map one to one"""
    if len(first) != len(second):
        return False
    forward, backward = {}, {}
    for one, other in zip(first, second):
        if (one.kind, one.w, one.l, one.nf) != (other.kind, other.w, other.l, other.nf):
            return False
        for net, twin in ((one.d, other.d), (one.g, other.g), (one.s, other.s)):
            if forward.setdefault(net, twin) != twin or backward.setdefault(twin, net) != net:
                return False
    return True


def twins(devices):
    """Segment of every device. Consecutive blocks listed alike (two paths of a pump, two flip-flops)
    are the copies of a twin, each a segment of its own; the stretches between them are segments too.
    Returns the segments and, for each, the twin and copy it belongs to or None."""
    found = [None] * len(devices)
    index, twin = 0, 0
    while index < len(devices):
        for length in range((len(devices) - index) // 2, TWIN_DEVICES - 1, -1):
            first = devices[index:index + length]
            if alike(first, devices[index + length:index + 2 * length]):
                copies = 2
                while alike(first, devices[index + copies * length:index + (copies + 1) * length]):
                    copies += 1
                for copy in range(copies):
                    for offset in range(length):
                        found[index + copy * length + offset] = (twin, copy)
                twin += 1
                index += copies * length
                break
        else:
            index += 1
    segments, marks = [], []
    for index, mark in enumerate(found):
        if index == 0 or mark != found[index - 1]:
            marks.append(mark)
        segments.append(len(marks) - 1)
    return segments, marks


def cuts(groups):
    """Places in a grouped list where a cut splits no matched group"""
    return {0, len(groups)} | {index for index in range(1, len(groups)) if groups[index] != groups[index - 1]}


def partition(items, cost, count, empty=False, allowed=None):
    """Cut items into count runs in order, with the least largest cost of a run"""
    size = len(items)
    allowed = set(range(size + 1)) if allowed is None else allowed
    best = {(0, 0): (0, [])}
    for runs in range(1, count + 1):
        for end in range(size + 1):
            found = None
            for start in range(end + 1 if empty else end):
                before = best.get((start, runs - 1))
                if before is None or start not in allowed or end not in allowed:
                    continue
                value = max(before[0], cost(start, end))
                if found is None or value < found[0]:
                    found = (value, before[1] + [items[start:end]])
            if found is not None:
                best[(end, runs)] = found
    return best.get((size, count), (None, None))[1]


def crossings(devices):
    """Signal nets that a cut before each device of the list would split"""
    first, last = {}, {}
    for index, device in enumerate(devices):
        for net in {device.d, device.g, device.s} - set(RAILS.values()):
            first.setdefault(net, index)
            last[net] = index
    return [sum(1 for net in first if first[net] < index <= last[net]) for index in range(len(devices) + 1)]


def run_widths(devices, widths):
    known = {}

    def cost(start, end):
        if (start, end) not in known:
            known[(start, end)] = arrange(devices[start:end], widths)[1]
        return known[(start, end)]

    return cost


def fill(devices, groups, cost, least, count):
    """Runs of the list filled in order, a matched group at a time, up to the width least"""
    starts = sorted(cuts(groups))
    runs, start = [], 0
    for end, following in zip(starts[1:], starts[2:] + [None]):
        if following is not None and cost(start, following) <= least:
            continue
        runs.append(devices[start:end])
        start = end
    return runs if len(runs) == count else None


def split_together(devices, groups, widths, count):
    """Runs cut from the device list, so that each NMOS and PMOS pair stays in one row pair"""
    if len(devices) < count:
        return None
    cost = run_widths(devices, widths)
    balanced = partition(devices, cost, count, allowed=cuts(groups))
    if balanced is None:
        return None
    return fill(devices, groups, cost, max(arrange(run, widths)[1] for run in balanced), count)


def split_fewest(devices, groups, widths, count):
    """Runs cut from the device list where they split the fewest nets, each at most CUT_SLACK wider
    than the narrowest balanced cut allows"""
    if len(devices) < count:
        return None
    cost = run_widths(devices, widths)
    allowed = cuts(groups)
    balanced = partition(devices, cost, count, allowed=allowed)
    if balanced is None:
        return None
    limit = (1 + CUT_SLACK) * max(arrange(run, widths)[1] for run in balanced)
    split = crossings(devices)
    best = {(0, 0): (0, [])}
    for runs in range(1, count + 1):
        for end in range(1, len(devices) + 1):
            found = None
            for start in range(end):
                before = best.get((start, runs - 1))
                if before is None or start not in allowed or end not in allowed or cost(start, end) > limit:
                    continue
                value = before[0] + (split[start] if start else 0)
                if found is None or value < found[0]:
                    found = (value, before[1] + [devices[start:end]])
            if found is not None:
                best[(end, runs)] = found
    return best.get((len(devices), count), (None, balanced))[1]


def split_apart(devices, groups, widths, count):
    """Runs cut from the NMOS and the PMOS list apart, both filled up to the width that the wider list needs"""
    lists = [[(device, group) for device, group in zip(devices, groups) if device.kind == kind] for kind in ("n", "p")]
    least = 0
    for listed in lists:
        sums = [0]
        for device, _ in listed:
            sums.append(sums[-1] + widths[device.name])
        runs = partition(listed, lambda start, end: sums[end] - sums[start], count, empty=True,
                         allowed=cuts([group for _, group in listed]))
        if runs is None:
            return None
        least = max(least, max(sum(widths[device.name] for device, _ in run) for run in runs))

    # Fill each row's runs in order, a matched group at a time
    rows = []
    for listed in lists:
        runs, run = [], []
        for start in sorted(cuts([group for _, group in listed]))[:-1]:
            block = [device for device, group in listed[start:] if group == listed[start][1]]
            if run and sum(widths[device.name] for device in run + block) > least:
                runs.append(run)
                run = []
            run += block
        filled = [found for found in runs + [run] if found]
        if len(filled) > count:
            return None
        rows.append(filled + [[] for _ in range(count)])
    order = {device.name: index for index, device in enumerate(devices)}
    runs = [sorted(n + p, key=lambda device: order[device.name]) for n, p in zip(rows[0][:count], rows[1][:count])]
    runs = [run for run in runs if run]
    return runs if len(runs) == count else None


def between(devices, segments, marks):
    """Order of the segments, with a stretch that both copies of a twin use moved between them"""
    order = sorted(set(segments))
    nets = defaultdict(set)
    for device, segment in zip(devices, segments):
        nets[segment] |= {device.d, device.g, device.s} - set(RAILS.values())
    for place, segment in enumerate(order[:-1]):
        mark, following = marks[segment], marks[order[place + 1]]
        if mark is None or following is None or mark[0] != following[0]:
            continue
        copies = (segment, order[place + 1])
        for side in (place + 2, place - 1):
            if 0 <= side < len(order) and marks[order[side]] is None and \
                    all(nets[order[side]] & nets[copy] for copy in copies):
                moved = order.pop(side)
                order.insert(order.index(copies[1]), moved)
                break
    return order


def split_twins(devices, groups, segments, marks, widths, count):
    """Runs cut segment by segment to about the width that count balanced runs would have.

    The copies of a twin are alike, so they are cut at the same places and drawn alike.
    """
    least = math.ceil((arrange(devices, widths)[1] - 1) / count) + 1
    runs = []
    for segment in between(devices, segments, marks):
        members = [index for index, found in enumerate(segments) if found == segment]
        part, marks = [devices[index] for index in members], [groups[index] for index in members]
        cost = run_widths(part, widths)
        pieces = max(1, math.ceil((cost(0, len(part)) - 1) / (least - 1)))
        while pieces <= len(part):
            balanced = partition(part, cost, pieces, allowed=cuts(marks))
            if balanced is not None:
                runs += balanced
                break
            pieces += 1
        else:
            return None
    return runs


SPLITS = {"together": split_together, "fewest": split_fewest, "apart": split_apart}


def make_row(kit, kind, devices, columns):
    ties = {device.name: orient(device) for device in devices}
    height = max((kit.canvas.mos(kind, device.w, device.l, device.nf, ties[device.name][2]).height
                  for device in devices), default=EMPTY_ROW * PITCH)
    slots = []
    for device in devices:
        drain, source, tie = ties[device.name]
        drawn = kit.canvas.mos(kind, device.w, device.l, device.nf, tie, height)
        slot = Slot(device, drawn, columns[device.name], drain, source, tie)
        slot.find_pins()
        slots.append(slot)
    return Row(kind, slots, height)


def give_access(pair):
    """Reach the other row's rail through its nearest tied source, or a strap column at that row's end"""
    for near, far in ((pair.lower, pair.upper), (pair.upper, pair.lower)):
        wanted = [column for column, net in near.pins().items() if net == far.rail]
        if not wanted:
            continue
        middle = sum(wanted) / len(wanted)
        spare = [column for slot in far.slots for column in slot.spare]
        column = min(spare, key=lambda column: (abs(column - middle), column)) if spare else far.end()
        far.access[column] = far.rail


def place(kit, cell, runs, offset=0, turn=True):
    """Rows of every run, the upper row of each pair moved right by offset columns"""
    widths = {device.name: kit.canvas.mos(device.kind, device.w, device.l, device.nf, orient(device)[2]).width // PITCH
              for device in cell.devices}
    pairs = []
    for index, run in enumerate(runs):
        columns, _ = arrange(run, widths)
        kinds = ("n", "p") if index % 2 == 0 else ("p", "n")
        kind_of = {device.name: device.kind for device in run}
        columns = {name: column + (offset if kind_of[name] == kinds[1] else 0) for name, column in columns.items()}
        rows = [make_row(kit, kind, [device for device in run if device.kind == kind], columns) for kind in kinds]
        pair = Pair(index, *rows)
        give_access(pair)
        pairs.append(pair)
    width = max(row.end() for pair in pairs for row in (pair.lower, pair.upper)) + 1

    # Run every odd pair right to left, so that each run ends next to the start of the next
    for pair in pairs[1::2] if turn else []:
        for row in (pair.lower, pair.upper):
            moves = {}
            for slot in row.slots:
                shift = width - slot.span - 2 * slot.column
                moves.update({column: column + shift for column in range(slot.column, slot.column + slot.span)})
                slot.shift(shift)

            # A tied source keeps its place in its device, which moves without being mirrored
            row.access = {moves.get(column, width - 1 - column): net for column, net in row.access.items()}
    return pairs, width


# Routing
def choose_risers(pairs, width):
    """Met3 column of every net that has pins in more than one pair"""
    spans = defaultdict(dict)
    for pair in pairs:
        for net, columns in pair.points().items():
            spans[net][pair.index] = (min(columns), max(columns))
    risers = {}
    for net in sorted(spans, key=lambda net: (-len(spans[net]), net)):
        found = spans[net]
        if len(found) < 2:
            continue
        low, high = min(found), max(found)

        def cost(column):
            return sum(max(0, first - column) + max(0, column - last) for first, last in found.values())

        free = [column for column in range(2, width - 2)
                if all(abs(column - other) > 1 or high < first or low > last
                       for other, first, last in risers.values())]
        if not free:
            raise LayoutError(f"no free met3 column for net {net} across pairs {low} to {high}")
        middle = sum(first + last for first, last in found.values()) / (2 * len(found))
        column = min(free, key=lambda column: (cost(column), abs(column - middle), column))
        risers[net] = (column, low, high)
    return risers


def choose_ports(pairs, ports, width):
    """Pair and side of every signal port, the side nearer the net's pins"""
    sides = {}
    for net in ports:
        if net in RAILS.values():
            continue
        best = None
        for pair in pairs:
            columns = pair.points().get(net)
            if not columns:
                continue
            for side, distance in (("left", min(columns)), ("right", width - 1 - max(columns))):
                if best is None or distance < best[0]:
                    best = (distance, pair.index, side)
        sides[net] = best[1:]
    return sides


def split_bands(below, noisy, near, far, first_seen):
    """Switching nets of a channel in a band at the NMOS row's side and a band at the other.

    Every constraint that ends up pointing from one band into another must be broken on met3,
    so the split with fewest of them wins. Then fewer bands (and shields) win, then fewer
    switching pins whose drops cross the other nets' band.
    """
    names = sorted(noisy, key=lambda net: first_seen[net])
    near_pins, far_pins = (Counter(net for net in row.routed().values() if net in noisy) for row in (near, far))
    best = None
    for choice in itertools.product((0, 2), repeat=len(names)):
        band = dict(zip(names, choice))
        place = lambda net: band.get(net, 1)
        broken = sum(1 for net in below for other, _ in below[net] if place(other) > place(net))
        used = len(set(choice))
        crossing = sum(far_pins[net] if band[net] == 0 else near_pins[net] for net in names)
        cost = (broken, used, crossing)
        if best is None or cost < best[0]:
            best = (cost, band)
    band = best[1]
    return [{net for net in names if band[net] == 0}, {net for net in names if band[net] == 2}]


def tie_column(pair, width):
    """Column where met1 can run from the NMOS rail to the shield: a cell edge without pins"""
    taken = set(pair.lower.pins()) | set(pair.upper.pins())
    for column in (0, width - 1):
        if column not in taken:
            return column
    raise LayoutError(f"pair {pair.index}: both edge columns hold pins, so the shield cannot be tied to VSS")


def route_channel(pair, extras, blocked, switching=frozenset(), width=None):
    """Tracks of the channel's nets by the left-edge rule under the vertical constraints.

    Tracks are counted from the NMOS row, so that a pair and its mirror image are routed alike.
    A column where both rows have pins of different nets puts the NMOS row's net nearer the
    NMOS row. A cycle of those constraints is broken on met3 (see below). blocked holds the met3
    columns of the supply straps and of the nets that pass through the pair. Ties go by where a
    net first appears, never by its name, so that two copies of a block get the same tracks.

    When the channel holds switching nets and other signal nets, the switching nets get a band
    of their own at one side, and a VSS shield track separates it from the rest.
    """
    near, far = (pair.lower, pair.upper) if pair.lower.kind == "n" else (pair.upper, pair.lower)
    routed_near, routed_far = near.routed(), far.routed()
    points = pair.points()
    for net, columns in extras.items():
        points[net] |= columns
    first_seen = {}
    for routed in (routed_near, routed_far):
        for column in sorted(routed):
            first_seen.setdefault(routed[column], (0, column))
    for net, columns in extras.items():
        first_seen.setdefault(net, (1, min(columns)))
    spans = {}
    for net, columns in points.items():
        if net in extras or len(columns) > 1:
            spans[net] = (min(columns), max(columns))
        else:
            (column,) = columns
            if routed_near.get(column) == net and routed_far.get(column) == net:
                pair.direct.append(column)

    def item(routed, column):
        net = routed.get(column)
        return net if net in spans else STUB

    below = defaultdict(set)
    not_zero, not_top = set(), set()
    for column in sorted(set(near.pins()) & set(far.pins())):
        first, second = item(routed_near, column), item(routed_far, column)
        if first == second:
            continue
        if first in spans and second in spans:
            below[second].add((first, column))
        elif second in spans:
            not_zero.add(second)
        elif first in spans:
            not_top.add(first)

    order = sorted(spans, key=lambda net: (spans[net], first_seen[net]))
    track = {}
    used = defaultdict(list)
    met3 = set(blocked)
    index = 0

    # Split the channel into bands, and break on met3 every constraint that points back across them
    noisy = {net for net in spans if net in switching}
    quiet = {net for net in spans if net not in switching and net not in RAILS.values()}
    bands = [set(spans)]
    shields = []
    if noisy and quiet:
        low, high = split_bands(below, noisy, near, far, first_seen)
        bands = [band for band in (low, set(spans) - noisy, high) if band]
        place = {net: number for number, band in enumerate(bands) for net in band}
        for net in sorted(spans, key=lambda net: first_seen[net]):
            for other, column in sorted(below[net], key=lambda edge: (edge[1], first_seen[edge[0]])):
                if place[other] <= place[net]:
                    continue
                if any(abs(column - taken) <= 1 for taken in met3):
                    raise LayoutError(f"pair {pair.index}: no met3 column to keep switching net "
                                      f"{net if net in noisy else other} apart at column {column}")
                below[net].discard((other, column))
                pair.drops.add((net, column))
                not_top.add(other)
                met3.add(column)
    band = bands.pop(0)

    while len(track) < len(spans):
        # Leave a track for a shield when a band is done
        if not band - set(track):
            band = bands.pop(0)
            shields.append(index)
            index += 1

        def ready(net):
            return all(other in track and track[other] < index for other, _ in below[net])

        waiting = [net for net in order if net in band and net not in track and ready(net)]
        candidates = [net for net in waiting if not (index == 0 and net in not_zero)]
        if candidates:
            for net in candidates:
                first, last = spans[net]
                if all(last + 2 <= start or end + 2 <= first for start, end, _ in used[index]):
                    used[index].append((first, last, net))
                    track[net] = index
            index += 1
            continue
        if waiting:
            index += 1
            continue

        # Break one constraint that lies on a cycle and whose column is free for met3: its pin in
        # the far row then drops on met3 from that row's pin track
        above = defaultdict(set)
        for net in band:
            if net not in track:
                for other, column in below[net]:
                    if other not in track:
                        above[other].add(net)

        def reaches(start, goal):
            seen, stack = set(), [start]
            while stack:
                net = stack.pop()
                if net == goal:
                    return True
                if net not in seen:
                    seen.add(net)
                    stack.extend(above[net])
            return False

        edges = sorted((len(below[net]), column, first_seen[net], first_seen[other], net, other)
                       for net in band if net not in track for other, column in below[net] if other not in track)
        for _, column, _, _, net, other in edges:
            if all(abs(column - taken) > 1 for taken in met3) and reaches(net, other):
                below[net].discard((other, column))
                pair.drops.add((net, column))
                not_top.add(other)
                met3.add(column)
                break
        else:
            raise LayoutError(f"pair {pair.index}: the channel's constraints form a cycle that met3 cannot break")

    # Add an empty track at the far side when the last one would hit a met3 drop or a pin that
    # must stay short of it
    top = max(track.values(), default=0)
    on_top = [(spans[net], net) for net, index in track.items() if index == top]
    clash = any(net in not_top for _, net in on_top)
    clash |= any(track[net] != top and any(other != net and not (last + 2 <= column or column + 2 <= first)
                                           for (first, last), other in on_top)
                 for net, column in pair.drops)
    pair.tracks = max(2, top + (2 if clash else 1))
    pair.drops = {(net, column) for net, column in pair.drops if track[net] != pair.tracks - 1}
    if near is not pair.lower:
        track = {net: pair.tracks - 1 - index for net, index in track.items()}
        shields = [pair.tracks - 1 - index for index in shields]
    pair.track = track
    pair.spans = spans

    # Run each shield along the switching nets and out to its tie at the cell edge
    if shields:
        column = tie_column(pair, width)
        reach = [spans[net] for net in noisy] + [(column, column)]
        first, last = min(first for first, _ in reach), max(last for _, last in reach)
        pair.shields = [(index, first, last, column) for index in shields]
    return met3


@dataclass
class Plan:
    pairs: list
    width: int
    risers: dict
    ports: dict
    wires: dict = field(default_factory=dict)

    @property
    def height(self):
        return sum(pair.height for pair in self.pairs)

    def size(self):
        return self.width * PITCH, self.height

    def aspect(self):
        width, height = self.size()
        return max(width, height) / min(width, height)

    def wiring(self):
        return sum(self.wires.values())


def measure(layout):
    """Length of every net's wiring in nm: tracks, drops from the pins, direct columns and risers"""
    wires = defaultdict(int)
    for pair in layout.pairs:
        for net, index in pair.track.items():
            first, last = pair.spans[net]
            left = 0 if first == 0 else tech.column(first) - tech.MET2_END
            right = layout.width * PITCH if last == layout.width - 1 else tech.column(last) + tech.MET2_END
            wires[net] += right - left
        for row, pin in ((pair.lower, pair.low_pin), (pair.upper, pair.high_pin)):
            for column, net in row.routed().items():
                if net in pair.track:
                    wires[net] += abs(pin - pair.channel(pair.track[net])) * PITCH
        for column in pair.direct:
            wires[pair.lower.routed()[column]] += (pair.high_pin - pair.low_pin) * PITCH
        rail = pair.base if pair.lower.kind == "n" else pair.top - 1
        for index, first, last, column in pair.shields:
            wires["VSS"] += (last - first) * PITCH
        if pair.shields:
            wires["VSS"] += max(abs(pair.channel(index) - rail) for index, *_ in pair.shields) * PITCH
    for net, (column, low, high) in layout.risers.items():
        tracks = [pair.channel(pair.track[net]) for pair in layout.pairs if net in pair.track]
        wires[net] += (max(tracks) - min(tracks)) * PITCH
    return dict(wires)


def plan(kit, cell, runs, offset=0, turn=True):
    pairs, width = place(kit, cell, runs, offset, turn)
    risers = choose_risers(pairs, width)
    ports = choose_ports(pairs, cell.ports, width)
    base = 0
    for pair in pairs:
        extras = defaultdict(set)
        for net, (column, low, high) in risers.items():
            if low <= pair.index <= high and net in pair.points():
                extras[net].add(column)
        for net, (index, side) in ports.items():
            if index == pair.index:
                extras[net].add(0 if side == "left" else width - 1)
        passing = [0, width - 1] + [column for column, low, high in risers.values() if low <= pair.index <= high]
        route_channel(pair, extras, passing, cell.switching, width)
        pair.base = base
        base = pair.top
    layout = Plan(pairs, width, risers, ports)
    layout.wires = measure(layout)
    return layout


def pick(by_count, forced=0):
    """The plan with the least wiring among those that fit, or None.

    by_count holds the plans of one pair count each, fewest pairs first. forced is the width in
    columns that the widest matched group or device sets. A plan fits when it is no wider than
    MAX_COLUMNS (or forced, if that is more) and within MOST_ASPECT or hardly wider than forced.
    Each further pair must save PAIR_SAVING of the wiring, because a split moves devices that
    were drawn side by side into different pairs.
    """
    widest = max(MAX_COLUMNS, forced)
    best = None
    for found in by_count:
        fitting = [layout for layout in found if layout.width <= widest
                   and (layout.aspect() <= MOST_ASPECT or layout.width <= (1 + NARROW_SLACK) * forced)]
        if not fitting:
            continue
        layout = min(fitting, key=lambda layout: (layout.wiring(), layout.size()[0] * layout.size()[1]))
        if best is None or layout.wiring() < (1 - PAIR_SAVING) * best.wiring():
            best = layout
    return best


def best_plan(kit, cell):
    """The picked plan, one that draws blocks listed alike alike when such a plan fits; when
    none fits, the one nearest a square"""
    widths = {device.name: kit.canvas.mos(device.kind, device.w, device.l, device.nf, orient(device)[2]).width // PITCH
              for device in cell.devices}
    segments, marks = twins(cell.devices)
    devices, groups, segments = grouped(cell.devices, segments)
    blocks = defaultdict(int)
    for device, group in zip(devices, groups):
        blocks[group] += widths[device.name]
    forced = max(blocks.values()) + 2
    counts = range(1, min(MOST_PAIRS, len(devices)) + 1)
    errors = []

    def attempt(runs, offset, turn, name):
        try:
            return [plan(kit, cell, runs, offset, turn)]
        except LayoutError as error:
            errors.append(f"{len(runs)} pairs cut {name}, upper rows {offset} right: {error}")
            return []

    def by_count(found):
        counted = defaultdict(list)
        for layout in found:
            counted[len(layout.pairs)].append(layout)
        return [counted[count] for count in sorted(counted)]

    # Move the upper rows only when nothing fits unmoved, because that changes which pins share a column
    plans = []
    for offset in (0,) + SHIFTS:
        if any(mark is not None for mark in marks):
            alike, tried = [], set()
            for count in counts:
                runs = split_twins(devices, groups, segments, marks, widths, count)
                key = runs and tuple(tuple(device.name for device in run) for run in runs)
                if runs is not None and key not in tried:
                    tried.add(key)
                    alike += attempt(runs, offset, False, "by twins")
            plans += alike
            best = pick(by_count(alike), forced)
            if best is not None:
                return best
        found = []
        for count in counts:
            for name, split in SPLITS.items():
                runs = split(devices, groups, widths, count)
                if runs is None:
                    continue
                for turn in (True, False)[:1 if len(runs) == 1 else 2]:
                    found += attempt(runs, offset, turn, name)
        plans += found
        best = pick(by_count(found), forced)
        if best is not None:
            return best
    if not plans:
        raise LayoutError(f"{cell.name}: no plan could be routed ({'; '.join(errors[:3])})")
    narrow = [layout for layout in plans if layout.width <= max(MAX_COLUMNS, forced)] or plans
    return min(narrow, key=lambda layout: (abs(math.log(layout.size()[0] / layout.size()[1])), layout.wiring()))


# Drawing
def draw(kit, cell, name=None):
    check(cell)
    layout = best_plan(kit, cell)
    builder = cells.Builder(kit, name or cell.name)
    width = layout.width

    for pair in layout.pairs:
        top = pair.top * PITCH

        # Place both rows, the lower one upright on the base and the upper one mirrored under the top
        for row, y, transform in ((pair.lower, pair.base * PITCH, "R0"), (pair.upper, top, "MX")):
            for slot in row.slots:
                instance = builder.place(slot.drawn, slot.column * PITCH, y, transform)
                found = {templates.pin_point(pin)[0] for pin in instance.pins.values()}
                if not set(slot.pins) <= found:
                    raise LayoutError(f"{cell.name}: pins of {slot.device.name} are not where they were planned")

        # Draw the rails, the n-well over the PMOS row and the implants across gaps
        builder.place(kit.canvas.rail(TAPS[pair.lower.kind], width), 0, pair.base * PITCH)
        builder.place(kit.canvas.rail(TAPS[pair.upper.kind], width), 0, top, "MX")
        for row, edge, sign in ((pair.lower, pair.base * PITCH, 1), (pair.upper, top, -1)):
            if not row.slots:
                continue
            if row.kind == "p":
                reach = tech.DIFF_START + tech.nm(max(row.widths())) + tech.NWELL_DIFF
                builder.rect("nwell", -180, edge, width * PITCH + 180, edge + sign * reach)
            narrowest = tech.DIFF_START + tech.nm(min(row.widths()))
            implant = "nsdm" if row.kind == "n" else "psdm"
            builder.rect(implant, 0, edge + sign * tech.IMPLANT_SPLIT, width * PITCH,
                         edge + sign * (narrowest + tech.IMPLANT_DIFF))
            builder.rect("lvtn", 0, edge + sign * (tech.DIFF_START - tech.LVTN_GATE), width * PITCH,
                         edge + sign * (narrowest + tech.LVTN_GATE))

        # Run pins on a row's own rail down to it, and bring the other rail into the channel
        for row, rail, pin in ((pair.lower, pair.base, pair.low_pin), (pair.upper, pair.top - 1, pair.high_pin)):
            for column, net in row.pins().items():
                if net == row.rail or column in row.access:
                    builder.column_wire(column, min(rail, pin), max(rail, pin))

        # Drop every pin to its track; upper pins that break a cycle drop on met3
        for row, pin in ((pair.lower, pair.low_pin), (pair.upper, pair.high_pin)):
            for column, net in row.routed().items():
                if net not in pair.track:
                    continue
                track = pair.channel(pair.track[net])
                if (net, column) in pair.drops:
                    builder.via1(column, pin)
                    builder.riser(column, pin, track)
                elif track == pin:
                    builder.via1(column, pin)
                else:
                    builder.design.route(grid=kit.metal12, mn=[[column, pin], [column, track]], via_tag=[False, True])
        for column in pair.direct:
            builder.column_wire(column, pair.low_pin, pair.high_pin)

        # Draw the tracks, out to the edge for ports
        for net, index in pair.track.items():
            first, last = pair.spans[net]
            left = 0 if first == 0 else None
            right = width * PITCH if last == width - 1 else None
            builder.segment(pair.channel(index), first, last, left=left, right=right)

        # Draw the shields and tie them to the NMOS rail in their edge column
        rail = pair.base if pair.lower.kind == "n" else pair.top - 1
        for index, first, last, column in pair.shields:
            shield = pair.channel(index)
            left = 0 if first == 0 else None
            right = width * PITCH if last == width - 1 else None
            builder.segment(shield, first, last, left=left, right=right)
            builder.via1(column, shield)
        if pair.shields:
            tracks = [pair.channel(index) for index, *_ in pair.shields] + [rail]
            builder.column_wire(pair.shields[0][3], min(tracks), max(tracks))

    # Join nets that cross pairs on met3
    for net, (column, low, high) in layout.risers.items():
        tracks = sorted(pair.channel(pair.track[net]) for pair in layout.pairs
                        if low <= pair.index <= high and net in pair.track)
        builder.riser(column, tracks[0], tracks[-1])
        for track in tracks[1:-1]:
            builder.via2(column, track)

    # Join the rails of each supply on met3 at the cell's edges
    rails = defaultdict(set)
    for pair in layout.pairs:
        rails[pair.lower.rail].add(pair.base)
        rails[pair.upper.rail].add(pair.top - 1)
    for net, column in (("VSS", 0), ("VDD", width - 1)):
        found = sorted(rails[net])
        distinct = [track for track in found if track - 1 not in found]
        if len(distinct) > 1:
            for track in distinct:
                builder.via1(column, track)
            builder.riser(column, distinct[0], distinct[-1])
            for track in distinct[1:-1]:
                builder.via2(column, track)

    # Label the ports, signals on met2 at the edge and supplies on their rails
    for net, (index, side) in layout.ports.items():
        pair = layout.pairs[index]
        y = tech.column(pair.channel(pair.track[net]))
        builder.label("met2", net, 100 if side == "left" else width * PITCH - 100, y)
    for net in ("VSS", "VDD"):
        track = min(rails[net])
        builder.label("met1", net, 100, tech.column(track))

    builder.width, builder.height = layout.size()
    builder.margin = 0
    builder.pairs = len(layout.pairs)
    builder.wires = layout.wires
    builder.routes = {}
    return builder
