import fnmatch
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
TOP = "core"

# placement rules
# a section starts new rows. its fixed members come first in the order given, and the
# rest follow by the nets they share. members are kind:pattern on flat device names.
# a section without a pool is a hand-placed row, drawn flush left in its own order.
MATCHED = [("xcmp/xf1", "xcmp/xf2"), ("xcmp/xs1", "xcmp/xs2"), ("xcmp/xp1", "xcmp/xp2"), ("xcmp/xn1", "xcmp/xn2"),
           ("xcmp/xd1", "xcmp/xd2"), ("xcmp/xa2", "xcmp/xb2"), ("xcmp/xl2a", "xcmp/xl2b"), ("xcmp/xa4", "xcmp/xb4"),
           ("xcmp/xm", "xcmp/xo"), ("xcmp/xcs", "xcmp/xcr"), ("xcmp/xcd", "xcmp/xcl"), ("xcmp/xk4a", "xcmp/xk4b")]
# pairs after the first gain stage go without end dummies, because their mismatch is
# divided by that gain and the dummies doubled the length of the fast nets
UNGUARDED = ["xcmp/xa2", "xcmp/xl2a", "xcmp/xa4", "xcmp/xm", "xcmp/xcs", "xcmp/xcd", "xcmp/xk4a"]
SECTIONS = [(["cap:xcf", "*:xsn", "*:xsp"], None),
            (["*:xcmp/xd1", "*:xcmp/xn1", "*:xcmp/xf1", "*:xcmp/xnt", "*:xcmp/xct"], None),
            (["*:xcmp/xp1", "*:xcmp/xpt", "*:xcmp/xs1", "*:xcmp/xsu"], None),
            (["*:xcmp/xa2", "*:xcmp/xt2", "*:xcmp/xrd"], None),
            (["*:xcmp/xl2a"], None),
            (["*:xcmp/xt4", "*:xcmp/xa4", "*:xcmp/xk4a", "*:xcmp/xm", "*:xcmp/xcs", "*:xcmp/xpi", "*:xcmp/xni",
              "*:xcmp/xcd", "*:xcmp/xno", "*:xcmp/xpo"], None),
            ([], "*:*")]
# the summing node keeps a free track beside it, since a switch gate routed next to it
# put up to 1 fC into every reset
QUIET = ["out", "in"]
# fast comparator nets take the tracks nearest their row, since their delay grows by up
# to 0.6 ns for each fF of wiring
FAST = ["xcmp/o", "xcmp/x2", "xcmp/y2", "xcmp/o4", "xcmp/m", "xcmp/o5"]
LABELLED = ["cmp", "rst"]
SUPPLIES = ["vdda", "vssa"]
ROW_LIMIT = 48000
DUMMY_LENGTH = 1000
FINGER_LIMIT = 2000

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
          "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
          "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44)}
LABEL = (69, 5)

# lengths in nm; every pin rises on met1 into the channel above its row, narrow between its
# contacts and its via
TAP_TOP = 290
DIFF_Y = 600
STUB = 130
PIN_PITCH = 420
TRACK_PITCH = 460
SPINE_PITCH = 660
CAP_CLEARANCE = 700
IMPLANT_OVER_TAP = 125


def snap(value):
    return 5 * round(value / 5)


# netlist

class Device:
    def __init__(self, name, model, pins, width, length, fingers=1):
        self.name, self.model, self.pins, self.w, self.l, self.fingers = name, model, pins, width, length, fingers
        self.kind = "cap" if "cap_mim" in model else "p" if "pfet" in model else "n"


def read_spice(path, subcircuits):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        card = words[0].lower()
        if card == ".include":
            read_spice(path.parent / words[1].strip("'\""), subcircuits)
        elif card == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = subcircuits[words[1].lower()] = (ports, [])
        elif card == ".ends":
            body = None
        elif body is not None and not card.startswith("."):
            body[1].append([word.lower() for word in words])


def flatten(subcircuits, name, prefix="", nets=None, devices=None):
    devices = [] if devices is None else devices
    ports, body = subcircuits[name]
    nets = nets or {port: port for port in ports}
    for words in body:
        if not words[0].startswith("x"):
            sys.exit(f"{prefix}{words[0]}: only kit devices and subcircuits can be drawn")
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, pins = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
        if model in subcircuits:
            flatten(subcircuits, model, prefix + words[0] + "/", dict(zip(subcircuits[model][0], pins)), devices)
        else:
            size = {key: round(float(values[key].rstrip("u")) * 1000) for key in ("w", "l")}
            devices.append(Device(prefix + words[0], model, pins, size["w"], size["l"], int(values.get("nf", 1))))
    return devices


# drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL)).insert(db.Text(text, x, y))


class Mos:
    """One diffusion island of fingers and contacted strips, with a tap strip below.

    Strips and gates on the body net go down to the tap's rail, and the others rise as pins.
    Only the first of a run of abutting blocks raises its rail as a body pin. The tap stops
    0.125 um inside its implant at each end of the run (nsd.5a, psd.5a), and runs on into
    the next block's tap elsewhere.
    """

    def __init__(self, model, width, length, gates, strips, body):
        self.model, self.w, self.l, self.gates, self.strips, self.body = model, width, length, gates, strips, body
        self.kind = "p" if "pfet" in model else "n"
        self.nets = set(gates + strips + [body])
        self.edge = snap(max(140, PIN_PITCH - length / 2))
        self.height = DIFF_Y + width + 495
        self.fit(True)

    def fit(self, body_pin, last=True):
        self.body_pin, self.last = body_pin, last
        self.centres = [(720 if body_pin else 280) + i * (2 * self.edge + self.l) for i in range(len(self.strips))]
        self.width = self.centres[-1] + 145 + 250

    def draw(self, canvas, x, y):
        box, cut, pins = canvas.box, canvas.cut, []
        width, left, right = self.w, x + self.centres[0] - 145, x + self.centres[-1] + 145
        top = y + DIFF_Y + width
        pad = top + 235

        # tap strip and rail
        tap_left, tap_right = x + IMPLANT_OVER_TAP * self.body_pin, x + self.width - IMPLANT_OVER_TAP * self.last
        box("tap", tap_left, y, tap_right, y + TAP_TOP)
        box("li", x, y + 60, x + self.width, y + 230)
        box("m1", x, y + 30, x + self.width, y + 260)
        for cx in range(tap_left + 205, tap_right - 204, 340):
            cut("licon", cx, y + 145, 170)
        for cx in range(x + 215, x + self.width - 214, 360):
            cut("mcon", cx, y + 145, 170)
        if self.body_pin:
            pins.append((x + 300, y + 30, y + 260, self.body))

        # gates on the body net join a neighbouring strip on it
        tied = {}
        for i, net in enumerate(self.gates):
            side = next((j for j in (i, i + 1) if self.strips[j] == self.body), None)
            if net == self.body and side is not None:
                tied[i] = side

        # diffusion and contacted strips
        box("diff", left, y + DIFF_Y, right, top)
        count = max(1, (width + 50) // 340)
        low = y + DIFF_Y + snap((width - (2 * count - 1) * 170) / 2)
        high = low + (2 * count - 1) * 170
        mcons = max(1, (high - low + 180) // 360)
        first = snap((low + high) / 2 - (mcons - 1) * 180)
        for j, (cx, net) in enumerate(zip(self.centres, self.strips)):
            cx += x
            for i in range(count):
                box("licon", cx - 85, low + 340 * i, cx + 85, low + 340 * i + 170)
            box("li", cx - 85, low - 90, cx + 85, high + 90)
            for i in range(mcons):
                cut("mcon", cx, first + 360 * i, 170)
            if net != self.body:
                pins.append((cx, first - 145, first + (mcons - 1) * 360 + 145, net))
            else:
                box("m1", cx - STUB, y + 30, cx + STUB, pad + 230 if j in tied.values() else first + (mcons - 1) * 360 + 145)

        # gates, contacted above the diffusion; neighbours on one net share a poly bar and a contact
        for i, net in enumerate(self.gates):
            gx = x + self.centres[i] + self.edge
            cx = gx + snap(self.l / 2)
            box("poly", gx, y + DIFF_Y - 130, gx + self.l, pad + 250)
            box("poly", cx - 135, pad - 80, cx + 135, pad + 250)
            if i and self.gates[i - 1] == net and i not in tied:
                box("poly", cx - 2 * self.edge - self.l, pad - 80, cx, pad + 250)
                continue
            box("licon", cx - 85, pad, cx + 85, pad + 170)
            box("npc", cx - 185, pad - 100, cx + 185, pad + 270)
            box("li", cx - 85, pad - 90, cx + 85, pad + 260)
            box("mcon", cx - 85, pad, cx + 85, pad + 170)
            if i in tied:
                strip = x + self.centres[tied[i]]
                box("m1", min(strip, cx) - STUB, pad - 60, max(strip, cx) + STUB, pad + 230)
            else:
                pins.append((cx, pad - 60, pad + 230, net))

        # implants and wells
        own, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        box(own, x, y + DIFF_Y - 125, x + self.width, top + 125)
        box(other, x, y - 125, x + self.width, y + TAP_TOP + 125)
        if self.kind == "p":
            box("nwell", x - 300, y - 180, x + self.width + 300, top + 180)
        if self.model.endswith("_lvt"):
            box("lvtn", min(left - 180, x), y + DIFF_Y - 180, x + self.width, top + 180)
        return pins


class Mim:
    """A MIM capacitor whose bottom plate reaches up to a via stack, and whose top plate reaches another through met4."""

    def __init__(self, device):
        self.device, self.body, self.kind = device, None, "cap"
        self.nets = set(device.pins)
        self.w, self.l = device.w, device.l
        self.width = self.w + 1800
        self.height = 1300 + self.l + 1950

    def draw(self, canvas, x, y):
        box, cut = canvas.box, canvas.cut
        x0, y0 = x + 900, y + 1300
        x1, y1 = x0 + self.w, y0 + self.l
        tx, ty = x0 + 540, y1 + 1700

        # on a narrow capacitor the bottom-plate stack moves out past the plate,
        # because its riser would otherwise pass within the spacing of the top plate's
        bx, by = max(x1 - 300, tx + 640), y1 + 450
        box("capm", x0, y0, x1, y1)
        box("m3", x0 - 140, y0 - 140, max(x1 + 140, bx + 250), y1 + 700)

        # met4 covers only the top-plate contacts, because Magic counts met4 over met3
        # as wiring capacitance even where the top plate lies between them
        for cx in (tx - 200, tx + 200):
            for cy in (y1 - 340, y1 - 740):
                cut("via3", cx, cy, 200)
        box("m4", tx - 365, y1 - 905, tx + 365, y1 - 175)
        box("m4", tx - 200, y1 - 905, tx + 200, ty + 250)
        box("m3", tx - 250, ty - 250, tx + 250, ty + 250)
        cut("via3", tx, ty, 200)

        # via stacks up to met1
        top, bottom = self.device.pins
        for cx, cy in ((tx, ty), (bx, by)):
            cut("via2", cx, cy, 200)
            box("m2", cx - 185, cy - 185, cx + 185, cy + 185)
            cut("via1", cx, cy, 150)
        return [(tx, ty - 160, ty + 160, top), (bx, by - 160, by + 160, bottom)]


# placement

def single(device):
    drain, gate, source, body = device.pins
    count = max(device.fingers, math.ceil(device.w / FINGER_LIMIT))
    while count > 1 and device.w / count < 420:
        count -= 1
    strips = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return [Mos(device.model, snap(device.w / count), device.l, [gate] * count, strips, body)]


def matched(one, two, dummies=True):
    """The pair's fingers in common-centroid order, sharing the terminal that the pair shares, between two dummies if asked.

    A dummy is at most DUMMY_LENGTH long, so a long-channel pair does not stretch its row.
    """
    shared = next(net for net in (one.pins[0], one.pins[2]) if net in (two.pins[0], two.pins[2]))
    own = {id(device): next(net for net in (device.pins[0], device.pins[2]) if net != shared) for device in (one, two)}
    count = next((n for n in range(2, one.w // 1000 + 1, 2) if one.w / n <= 3000 and one.w % (5 * n) == 0), 1)
    devices = [one if letter == "a" else two for letter in ("abba" * (count // 2) if count > 1 else "ab")]

    # a strip between the two devices carries the shared net, the others alternate
    kinds = [None] + ["shared" if a is not b else None for a, b in zip(devices, devices[1:])] + [None]
    for _ in kinds:
        for i, kind in enumerate(kinds):
            near = [kinds[j] for j in (i - 1, i + 1) if 0 <= j < len(kinds) and kinds[j]]
            if kind is None and near:
                kinds[i] = "own" if near[0] == "shared" else "shared"
    strips = [shared if kind == "shared" else own[id(devices[max(0, min(i, len(devices)) - 1) if i else 0])]
              for i, kind in enumerate(kinds)]
    for i, device in enumerate(devices):
        if {strips[i], strips[i + 1]} != {shared, own[id(device)]}:
            sys.exit(f"no common-centroid order for {one.name} and {two.name}")
    body, width = one.pins[3], one.w // count
    group = Mos(one.model, width, one.l, [device.pins[1] for device in devices], strips, body)
    if not dummies:
        return [group]
    dummy = min(one.l, DUMMY_LENGTH)
    return [Mos(one.model, width, dummy, [body], [body, body], body), group, Mos(one.model, width, dummy, [body], [body, body], body)]


def arrange(units, fixed, weights):
    """The fixed units in their order, then each next one the unit sharing the most recently used signal nets."""
    placed, rest, last = units[:fixed], units[fixed:], {}
    for step, unit in enumerate(placed):
        last.update({net: step for net in unit[1]})
    while rest:
        step = len(placed)
        best = max(rest, key=lambda unit: (sum(1 / (step - last[net]) for net in unit[1] if net in last), -rest.index(unit)))
        rest.remove(best)
        placed.append(best)
        last.update({net: step for net in best[1]})

    # then moves and swaps of units while they shorten the weighted net spans
    def length(order):
        x, spans = 0, {}
        for blocks, nets in order:
            size = sum(block.width for block in blocks)
            for net in nets:
                low, high = spans.get(net, (x + size / 2, x + size / 2))
                spans[net] = (min(low, x + size / 2), x + size / 2)
            x += size
        return sum((high - low) * weights[net] for net, (low, high) in spans.items())

    def trials(order):
        for i in range(fixed, len(order)):
            for j in range(fixed, len(order)):
                moved = order[:i] + order[i + 1:]
                moved.insert(j, order[i])
                yield moved
                swapped = list(order)
                swapped[i], swapped[j] = order[j], order[i]
                yield swapped

    best = length(placed)
    for _ in range(30):
        cost, trial = min(((length(trial), trial) for trial in trials(placed)), key=lambda pair: pair[0], default=(best, placed))
        if cost >= best - 1:
            break
        placed, best = trial, cost
    return placed


def gap(left, right):
    if "cap" in (left.kind, right.kind):
        return 0
    if left.kind != right.kind:
        return 500
    space = 0 if left.body == right.body else 1900 if left.kind == "p" else 400
    return max(space, 0 if left.height == right.height else 400)


def place(devices):
    by_name = {device.name: device for device in devices}
    pairs = {}
    for names in MATCHED:
        one, two = (by_name.get(name) for name in names)
        if not (one and two):
            print(f"note: the matched pair {' '.join(names)} is not in the schematic, so it is not drawn as one")
        elif (one.model, one.w, one.l, one.pins[3]) != (two.model, two.w, two.l, two.pins[3]):
            print(f"note: {' and '.join(names)} differ in size or body, so they are not drawn as a pair")
        elif not {one.pins[0], one.pins[2]} & {two.pins[0], two.pins[2]}:
            print(f"note: {' and '.join(names)} share no source or drain, so they are not drawn as a pair")
        else:
            pairs[names[0]] = names
    partner = {names[1]: names[0] for names in pairs.values()}

    def take(member, left):
        kind, pattern = member.split(":")
        units = []
        for device in devices:
            name = partner.get(device.name, device.name)
            if name in left and kind in ("*", device.kind) and fnmatch.fnmatchcase(device.name, pattern):
                left.discard(name)
                if device.kind == "cap":
                    blocks = [Mim(device)]
                elif name in pairs:
                    left.discard(pairs[name][1])
                    blocks = matched(*(by_name[n] for n in pairs[name]), name not in UNGUARDED)
                else:
                    blocks = single(device)
                units.append((blocks, {net for block in blocks for net in block.nets} - set(SUPPLIES)))
        return units

    # a net weighs more the less current its sources and drains can carry, and a capacitor's
    # nets most, since their wiring adds straight to a timing capacitor
    drive = {}
    for device in devices:
        for net in device.pins[0:3:2] if device.kind != "cap" else []:
            drive[net] = drive.get(net, 0) + device.w / device.l
    weights = {net: 1 / (0.5 + conductance) ** 3 for net, conductance in drive.items()}
    for device in devices:
        for net in device.pins:
            weights[net] = 2 if device.kind == "cap" else weights.get(net, 2)

    rows, left = [], {device.name for device in devices}
    for fixed, pool in SECTIONS:
        units = [unit for member in fixed for unit in take(member, left)]
        units = arrange(units + (take(pool, left) if pool else []), max(1, len(units)), weights)

        # fold into rows, breaking where the nets that cross the break weigh least
        start = 0
        while start < len(units):
            ends, length = [], 0
            for end in range(start, len(units)):
                length += sum(block.width for block in units[end][0])
                if end > start and length > ROW_LIMIT:
                    break
                ends.append((end + 1, length))
            if ends[-1][0] < len(units):
                def crossing(end):
                    before = set().union(*(nets for _, nets in units[start:end]))
                    after = set().union(*(nets for _, nets in units[end:]))
                    return sum(weights[net] for net in before & after)
                end = min((end for end, length in ends if length >= 0.7 * ROW_LIMIT), key=crossing, default=ends[-1][0])
            else:
                end = len(units)
            rows.append(([block for blocks, _ in units[start:end] for block in blocks], pool is None))
            start = end
    if left:
        sys.exit(f"no section takes {sorted(left)}")

    # the order snakes from row to row, and a row of capacitors lies on the side where the last one ended
    snaked, forward = [], True
    for row, kept in rows:
        if kept:
            snaked.append((row, False))
        elif row[0].kind == "cap":
            snaked.append((row, not forward))
        else:
            snaked.append((row if forward else row[::-1], not forward))
            forward = not forward
    return snaked


def positions(row):
    starts = [True] + [before.kind == "cap" or gap(before, block) > 0 or before.body != block.body
                       for before, block in zip(row, row[1:])]
    for i, block in enumerate(row):
        if block.kind != "cap":
            following = row[i + 1] if i + 1 < len(row) else None
            block.fit(starts[i], following is None or following.kind == "cap" or starts[i + 1])
    xs, x = [], 0
    for i, block in enumerate(row):
        x += gap(row[i - 1], block) if i else 0
        xs.append(x)
        x += block.width
    return xs, x


# routing

def assign_tracks(spans):
    """First-fit packing of net spans into tracks, shortest first so that local nets lie next to their row.

    Quiet nets go first, on the lowest track with the one above kept clear, and fast nets next.
    """
    used, tracks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[0] not in QUIET, item[0] not in FAST, item[1][1] - item[1][0], item[1])):
        track = 0
        while track < len(used) and any(low < end + 200 and start < high + 200 for start, end in used[track]):
            track += 1
        while len(used) <= track + 1:
            used.append([])
        used[track].append((low, high))
        if net in QUIET:
            used[track + 1].append((low - 1000, high + 1000))
        tracks[net] = track
    return tracks


def main(output):
    subcircuits = {}
    read_spice(ROOT / "cells" / f"{TOP}.spice", subcircuits)
    devices = flatten(subcircuits, TOP)
    ports = subcircuits[TOP][0]
    rows, reversed_rows = zip(*place(devices))

    # x positions, reversed rows flush right
    placed = [positions(row) for row in rows]
    width = max(length for _, length in placed)
    offsets = [[x + (width - length) * flush for x in xs] for flush, (xs, length) in zip(reversed_rows, placed)]
    heights = [max(block.height for block in row) for row in rows]

    def draw(canvas, bases):
        layers = []
        for row, xs, base, height in zip(rows, offsets, bases, heights):
            layers.append([pin for block, x in zip(row, xs) for pin in block.draw(canvas, x, base + height - block.height)])
        return layers

    # pins first, since the spines and the channel heights follow from them
    layers = draw(Canvas(), [0] * len(rows))
    channels = {}
    for k, pins in enumerate(layers):
        for x, _, _, net in pins:
            channels.setdefault(net, {}).setdefault(k, []).append(x)
    blocked = [[(x - CAP_CLEARANCE, x + block.width + CAP_CLEARANCE) for block, x in zip(row, xs) if block.kind == "cap"]
               for row, xs in zip(rows, offsets)]

    # spines on met3 join the tracks of a net that several channels carry; they keep off the caps
    spines, taken = {}, set()
    for net, where in sorted(channels.items(), key=lambda item: (item[0] not in QUIET, -len(item[1]), item[0])):
        if len(where) < 2:
            continue
        ranges = [(min(xs), max(xs)) for xs in where.values()]
        every = sorted(x for xs in where.values() for x in xs)
        middle = every[len(every) // 2]
        crossed = [span for k in range(min(where) + 1, max(where) + 1) for span in blocked[k]]

        def cost(column):
            x = column * SPINE_PITCH
            return sum(max(0, low - x) + max(0, x - high) for low, high in ranges), abs(x - middle)

        free = [c for c in range(1, width // SPINE_PITCH + 40) if c not in taken
                and not any(low - 165 < c * SPINE_PITCH < high + 165 for low, high in crossed)]
        column = min(free, key=cost)
        taken.update((column - 1, column, column + 1) if net in QUIET else (column,))
        spines[net] = column * SPINE_PITCH

    # tracks in the channel above each row
    spans, tracks = [], []
    for k, pins in enumerate(layers):
        span = {}
        for x, _, _, net in pins:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        for net in span:
            if net in spines:
                span[net] = (min(span[net][0], spines[net]), max(span[net][1], spines[net]))
        span = {net: (low - 215, high + 215) for net, (low, high) in span.items()}
        spans.append(span)
        tracks.append(assign_tracks(span))
    # over transistors the first track may cross the gate contacts, since pins rise on met1 under it
    bases, channel_bases, y = [], [], 0
    for row, height, track in zip(rows, heights, tracks):
        bases.append(y)
        top = y + height
        channel_bases.append(top + (300 if any(block.kind == "cap" for block in row) else -100))
        y = max(channel_bases[-1] + 220 + (max(track.values()) + 1) * TRACK_PITCH, top + 1800) + 300

    # the drawing
    canvas = Canvas()
    layers = draw(canvas, bases)
    track_y, landings = {}, {}
    for k, pins in enumerate(layers):
        for net, track in tracks[k].items():
            ty = track_y[(k, net)] = channel_bases[k] + 220 + track * TRACK_PITCH
            canvas.box("m2", spans[k][net][0], ty - 85, spans[k][net][1], ty + 85)
        for x, y0, y1, net in pins:
            ty = track_y[(k, net)]
            canvas.box("m1", x - STUB, y0, x + STUB, y1)
            canvas.box("m1", x - 85, y1, x + 85, ty)
            canvas.box("m1", x - STUB, ty - 160, x + STUB, ty + 160)
            canvas.cut("via1", x, ty, 150)
            landings.setdefault(ty, []).append((x - 160, x + 160))
    for net, sx in spines.items():
        ys = [track_y[(k, net)] for k in channels[net]]
        canvas.box("m3", sx - 165, min(ys) - 165, sx + 165, max(ys) + 165)
        for ty in ys:
            canvas.cut("via2", sx, ty, 200)
            landings.setdefault(ty, []).append((sx - 185, sx + 185))

    # the tracks widen at their vias, and landings closer than the spacing rule merge
    for ty, spans_here in landings.items():
        merged = []
        for low, high in sorted(spans_here):
            if merged and low < merged[-1][1] + 140:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            canvas.box("m2", low, ty - 140, high, ty + 140)

    # port and probe labels
    for net in ports + LABELLED:
        k = min(channels[net])
        xs = channels[net][k]
        canvas.label(net, snap((min(xs) + max(xs)) / 2), track_y[(k, net)])

    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(output))
    box = canvas.cell.dbbox()
    print(f"{TOP}: {len(devices)} devices in {len(rows)} rows, {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / f"{TOP}.gds")
