# ----------------------------------------------------------------------------
# integrator_layout.py    Floor plan and wiring of the integrator cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as kdb

from modulator.integrator import CLOCKS
from modulator.ota_layout import (BRIDGE, CLEAR, DNW_BAND, DNW_EDGE, GAP, LINE, NTAP_MIDDLE,
                                  PAD2_X, PIN, PITCH, REACH, RING, SUPPLY_GAP, TRUNK, VIA1_REACH,
                                  Board, Wire, check, local, middle, size)
from sislay import tech
from sislay.cell import BuildError, drawing
from sislay.geometry import Shapes, via_stack
from sislay.primitives import DnwRing, Switch
from sislay.primitives.dnw import TAP_TO_WELL
from sislay.tech import rule

# ---- Floor plan (nm) -------------------------------------------------------

LANE = 1500                 # VCMI trunk to the array's outline
FAN_CLEAR = 1000            # top-plate switches to the lowest fan line
OUT_CLEAR = 3000            # the OTA's outline to the output trunks and lines
RING_TIES = 10000           # cuts from the island's rings to the straps, one in this length
OTA_TIES = 4                # AVDD and AVSS columns from the OTA's lines to the straps
SEARCH = 40000              # farthest a row, a column or a tie moves to find room

TOP_ROW = ("s1eN", "s2eN", "s2eP", "s1eP")
BAND = ("VCMI", "P1E", "P1EB")      # met4 lines under the top-plate switches, from the top
SUMMING = ("SUMP", "SUMN")

SPACE = {"met2": rule("m2_space"), "met3": rule("m3_space"), "met4": rule("m4_space")}
NWELL_SPACE = rule("dnwell_nwell_space")


class Circuit:
    """An integrator as the OTA's board reads a cell: parts by role and their nets."""

    def __init__(self, integrator):
        self.cell = integrator
        self.name = integrator.name
        self._parts = integrator.parts()

    def parts(self) -> dict:
        return {role: part for role, (part, _) in self._parts.items()}

    def connections(self) -> dict:
        return {role: nets for role, (_, nets) in self._parts.items()}

    def nets(self, role: str) -> dict:
        part, nets = self._parts[role]
        return dict(zip(part.ports(), nets))


@dataclass
class Plan:
    """The island's inner box from 0, 0, and where the wiring runs."""
    width: int
    height: int
    lines: dict             # top-plate net -> y of its fan line
    lanes: dict             # (side, net) -> x of a trunk beside the top-plate switches
    vcmi_x: int
    rows: list              # (nMOS, pMOS) bottom-plate switches, from the bottom
    left: dict              # net -> x of its trunk between the array and the nMOS switches
    right: dict             # net -> x of its trunk right of the pMOS switches
    jogs: dict              # summing net -> x of its turn to the OTA's input


def snap(value: int) -> int:
    return value - value % tech.GRID_NM


def snap_up(value: int) -> int:
    return -(-value // tech.GRID_NM) * tech.GRID_NM


def spines(board: Board, net: str) -> list:
    """The array's top-plate spines on a net, on met4."""
    caps = board.parts["caps"]
    return [caps.ports[name] for name, found in caps.nets.items()
            if found == net and caps.layers[name] == "met4"]


def bottom_spine(board: Board, net: str) -> kdb.Box:
    caps = board.parts["caps"]
    return next(caps.ports[name] for name, found in caps.nets.items()
                if found == net and caps.layers[name] == "met1")


def column_rows(circuit: Circuit) -> list:
    """Bottom-plate switches as (nMOS, pMOS) pairs on one plate, side N from the
    middle downwards and side P upwards."""
    parts = circuit.parts()
    roles = [role for role, part in parts.items()
             if isinstance(part, Switch) and role not in TOP_ROW]
    rows = {}
    for role in roles:
        partner = role[:2] + "p" + role[3:]
        if parts[role].device == "nfet" and parts.get(partner, None) is not None \
                and parts[partner].device == "pfet":
            if circuit.nets(role)["S"] != circuit.nets(partner)["S"]:
                raise BuildError(f"{circuit.name}: {role} and {partner} lie on different plates")
            rows.setdefault(role[-1], []).append((role, partner))
    paired = {role for side in rows.values() for row in side for role in row}
    if paired != set(roles):
        raise BuildError(f"{circuit.name}: bottom-plate switches without a partner: "
                         f"{', '.join(sorted(set(roles) - paired))}")
    return rows.get("N", [])[::-1] + rows.get("P", [])


# ---- Floor plan ------------------------------------------------------------


def place(board: Board) -> Plan:
    """Top-plate switches along the bottom, the array over them, the bottom-plate
    switches right of the array; the OTA right of the island, its inputs level with
    the summing lines.

    The top-plate spines leave the array at its lower left and turn right on met4
    lines, one a net, in the band between the switches and the array. A spine must
    not cross the line of a net whose spine lies left of it, so the lines stand in
    the order of their leftmost spine, the leftmost lowest.

    Each bottom-plate switch stands beside its partner of the other type on the same
    plate, so that a transmission gate's S and D buses join between the two. The
    nMOS gates reach trunks between the array and the pairs, the pMOS gates and the
    signals trunks right of them, and no bus crosses a switch of another net.
    """
    circuit = board.ota
    vcmi_x = CLEAR // 2
    array_x = vcmi_x + TRUNK // 2 + LANE

    # top-plate switches: the left lane holds P1E and P1EB, the right one VCMI, P1E, P1EB
    lanes = {("left", "P1E"): vcmi_x + PITCH, ("left", "P1EB"): vcmi_x + 2 * PITCH}
    x = snap_up(lanes["left", "P1EB"] + REACH - local(board, TOP_ROW[0], "G").left)
    for role in TOP_ROW:
        board.put(role, x, CLEAR)
        x = board.parts[role].box.right + GAP
    last = board.parts[TOP_ROW[-1]]
    for index, net in enumerate(BAND):
        lanes["right", net] = last.ports["D"].right + REACH + index * PITCH
    row_top = max(board.parts[role].box.top for role in TOP_ROW)

    # fan lines in the order of each net's leftmost spine
    caps_nets = circuit.nets("caps")
    caps_ports = {port.name: port for port in drawing(circuit.parts()["caps"]).ports}
    leftmost = {}
    for name, net in caps_nets.items():
        port = caps_ports[name]
        if port.layer == "met4" and net != "AVSS":
            leftmost[net] = min(leftmost.get(net, port.box.left), port.box.left)
    order = sorted(leftmost, key=leftmost.get)
    lines = {net: row_top + FAN_CLEAR + LINE // 2 + index * PITCH
             for index, net in enumerate(order)}
    spine_low = min(port.box.bottom for port in caps_ports.values() if port.layer == "met4")
    array_y = snap_up(max(lines.values()) + LINE // 2 + SPACE["met4"] - spine_low)
    caps = board.put("caps", array_x, array_y)

    # bottom-plate pairs; VREFN, on an nMOS alone, stands with the nMOS gates
    rows = column_rows(circuit)
    left, right = {}, {}
    for nmos, pmos in rows:
        one, two = circuit.nets(nmos), circuit.nets(pmos)
        left.setdefault(one["G"], len(left))
        if one["D"] != two["D"]:
            left.setdefault(one["D"], len(left))
    for net, index in left.items():
        left[net] = caps.box.right + (index + 1) * PITCH
    nmos_x = snap_up(max(left.values()) + REACH
                     - min(local(board, nmos, "G").left for nmos, _ in rows))
    pmos_x = nmos_x + max(size(board, nmos).width() for nmos, _ in rows) + GAP
    y = array_y
    for nmos, pmos in rows:
        shift = local(board, nmos, "S").bottom - local(board, pmos, "S").bottom
        y = free_height(board, nmos, y - min(0, shift))
        board.put(nmos, nmos_x, y)
        board.put(pmos, pmos_x, y + shift)
        y = max(board.parts[nmos].box.top, board.parts[pmos].box.top) + GAP
    top = max([caps.box.top] + [board.parts[role].box.top for row in rows for role in row])
    height = top + CLEAR

    # trunks right of the pairs: pMOS gates, then the signals
    start = max(board.parts[pmos].ports[name].right for _, pmos in rows
                for name in ("G", "D")) + REACH
    for name in ("G", "D"):
        for _, pmos in rows:
            right.setdefault(circuit.nets(pmos)[name], start + len(right) * PITCH)
    width = max(right.values()) + TRUNK // 2 + CLEAR

    # the OTA past the island's deep n-well, its input pins level with the summing lines
    ota_x = width + DNW_EDGE + NWELL_SPACE
    inp, inn = local(board, "ota", "INP"), local(board, "ota", "INN")
    centre = (lines["SUMP"] + lines["SUMN"]) // 2
    board.put("ota", ota_x, snap(centre - (inp.center().y + inn.center().y) // 2))

    jog = width + DNW_BAND + CLEAR
    lower, upper = sorted(SUMMING, key=lines.get)
    jogs = {lower: jog, upper: jog + PITCH}
    plan = Plan(width, height, lines, lanes, vcmi_x, rows, left, right, jogs)
    inside(board, plan)
    return plan


def free_height(board: Board, role: str, y: int) -> int:
    """The least height from y at which a switch's S bus, run left onto its spine,
    keeps clear of the array's own met2 and meets the spine."""
    caps = board.parts["caps"]
    spine = bottom_spine(board, board.ota.nets(role)["S"])
    bus = local(board, role, "S")
    used = kdb.Region()
    for box in drawing(board.ota.parts()["caps"]).shapes.boxes["met2"]:
        box = box.moved(caps.box.left, caps.box.bottom)
        if box.right > spine.center().x - VIA1_REACH - SPACE["met2"]:
            used.insert(box)
    pad = VIA1_REACH + tech.GRID_NM
    for step in range(SEARCH // tech.GRID_NM):
        low = y + step * tech.GRID_NM
        if low + bus.top + pad > spine.top:
            break
        run = kdb.Box(spine.center().x - VIA1_REACH, low + bus.bottom, caps.box.right,
                      low + bus.top).enlarged(SPACE["met2"], SPACE["met2"])
        if low + bus.bottom - pad >= spine.bottom and \
                used.interacting(kdb.Region(run)).is_empty():
            return low
    raise BuildError(f"{board.ota.name}: no height for {role}'s S bus across the spines")


def inside(board: Board, plan: Plan):
    """Every switch and the array CLEAR inside the island; the OTA's input pair keeps
    nwell.7 from the island's deep n-well and lies below the straps."""
    island = kdb.Box(CLEAR, CLEAR, plan.width - CLEAR, plan.height - CLEAR)
    for role, part in board.parts.items():
        if role != "ota" and not (island.contains(part.box.p1) and island.contains(part.box.p2)):
            raise BuildError(f"{board.ota.name}: {role} lies outside its island")
    ota = board.parts["ota"].box
    if ota.left < plan.width + DNW_EDGE + NWELL_SPACE:
        raise BuildError(f"{board.ota.name}: the OTA lies closer than nwell.7 to the island")
    if ota.top > plan.height - 2 * PITCH or ota.bottom < -DNW_BAND:
        raise BuildError(f"{board.ota.name}: the OTA reaches past the island's top or bottom")


# ---- Wiring helpers --------------------------------------------------------


def reach(board: Board, net: str, bus: kdb.Box, x: int, grow: str = "both") -> int:
    """A bus run on to a trunk at x with its via2, or the via2 alone over the bus;
    returns its y."""
    if bus.left + PAD2_X // 2 <= x <= bus.right - PAD2_X // 2:
        return board.drop(net, bus, x, grow)
    end = x + PAD2_X // 2 if x > bus.right else x - PAD2_X // 2
    return board.drop(net, board.extend(net, bus, end), x, grow)


def land(board: Board, net: str, spine: kdb.Box, y: int, end: int):
    """A met2 run from x = end left onto a met1 spine, with its via1."""
    x = spine.center().x
    half = rule("via_size") // 2 + rule("m2_enc_via")
    board.rect(net, "met2", x - VIA1_REACH, y - half, end, y + half)
    board.via1(net, x, y)


def stack(board: Board, net: str, x: int, y: int, bottom: str, top: str):
    """Cuts at one point, met1 and met3 pads along y."""
    for layer, box in stack_pads(board.shapes, x, y, bottom, top).items():
        if layer in SPACE:
            board.wires.append(Wire(net, layer, box))


def stack_pads(shapes: Shapes, x: int, y: int, bottom: str, top: str) -> dict:
    """The pads of a stack by layer, drawn into shapes (a scratch set to only measure them)."""
    return via_stack(shapes, bottom, top, x, y, vertical=("met1", "met3"))


def clear(board: Board, net: str, layer: str, box: kdb.Box, also: kdb.Region = None) -> bool:
    """No wire or part port of another net on the layer within its spacing of box, and
    nothing of also."""
    grown = box.enlarged(SPACE[layer], SPACE[layer])
    for wire in board.wires:
        if wire.layer == layer and wire.net != net and wire.box.overlaps(grown):
            return False
    for part in board.parts.values():
        for name, port in part.ports.items():
            if part.layers[name] == layer and part.nets[name] != net and port.overlaps(grown):
                return False
    return also is None or also.interacting(kdb.Region(grown)).is_empty()


def around(start: int, low: int, high: int):
    """Grid points from start outwards, within [low, high]."""
    for step in range(2 * SEARCH // tech.GRID_NM):
        value = start + (step + 1) // 2 * tech.GRID_NM * (1 if step % 2 else -1)
        if low <= value <= high:
            yield value


def first(candidates, fits):
    return next((value for value in candidates if fits(value)), None)


# ---- Top plates and summing nodes ------------------------------------------


def wire_top_plates(board: Board, plan: Plan):
    """Top-plate switches up to their fan lines, their clocks down to the band below
    them and the bottom edge; the summing lines on to the OTA's inputs.

    The middle pair holds P2E and P2EB on joined buses. The outer pair runs VCMI,
    P1E and P1EB out to the lanes at either end, which meet on met4 lines under the
    switches. S and D go up at the pairs' outer ends, away from the gate trunks.
    """
    parts = board.parts
    s1n, s2n, s2p, s1p = (parts[role] for role in TOP_ROW)
    bottom, top = -DNW_BAND, plan.height + DNW_BAND

    # P2E and P2EB: two trunks in the gap of the middle pair
    gap = middle(s2n.box.right, s2p.box.left)
    for net, name, x in (("P2E", "G", gap - PITCH // 2), ("P2EB", "GD", gap + PITCH // 2)):
        bar = board.join(net, s2n.ports[name], s2p.ports[name])
        trunk = board.trunk(net, snap(x), bottom + TRUNK // 2, board.drop(net, bar, snap(x)))
        board.pin(net, "met3", kdb.Box(trunk.left, bottom, trunk.right, bottom + PIN))

    # VCMI, P1E and P1EB: the lanes, the band's lines; the left lanes make the pins
    band = {net: CLEAR // 4 - index * PITCH for index, net in enumerate(BAND)}
    ends = {net: [] for net in BAND}
    for part, side in ((s1n, "left"), (s1p, "right")):
        for name, grow in (("D", "up"), ("G", "down"), ("GD", "up")):
            net = part.nets[name]
            x = plan.vcmi_x if (side, net) == ("left", "VCMI") else plan.lanes[side, net]
            y = reach(board, net, part.ports[name], x, grow)
            ends[net].append(x)
            if side == "right":
                board.trunk(net, x, band[net], y)
            elif net != "VCMI":
                trunk = board.trunk(net, x, bottom + TRUNK // 2, y)
                board.pin(net, "met3", kdb.Box(trunk.left, bottom, trunk.right, bottom + PIN))
            board.via3(x, band[net])
    for net, y in band.items():
        board.line(net, y, *ends[net])
    trunk = board.trunk("VCMI", plan.vcmi_x, band["VCMI"], top - TRUNK // 2)
    board.pin("VCMI", "met3", kdb.Box(trunk.left, top - PIN, trunk.right, top))

    # S and D up to the fan lines
    ups = []
    for part, names in ((s1n, ("S",)), (s2n, ("S", "D")), (s2p, ("S", "D")), (s1p, ("S",))):
        for index, name in enumerate(names):
            bus = part.ports[name]
            low, high = bus.left + PAD2_X // 2, bus.right - PAD2_X // 2
            if part in (s1n, s2p):
                x = high - index * PITCH
            else:
                x = low + index * PITCH
            ups.append((part.nets[name], snap(x), bus, "down" if name == "S" else "up"))
    for net, x, bus, grow in ups:
        board.trunk(net, x, board.drop(net, bus, x, grow), plan.lines[net])
        board.via3(x, plan.lines[net])

    # fan lines: every spine down to its line; both plate lines end together
    end = max(x for net, x, _, _ in ups if net not in SUMMING) + LINE // 2
    for net, y in plan.lines.items():
        boxes = spines(board, net)
        start = min(spine.left for spine in boxes)
        if min(x for found, x, _, _ in ups if found == net) - LINE // 2 < start:
            raise BuildError(f"{board.ota.name}: {net} meets its fan line left of its start")
        for spine in boxes:
            board.rect(net, "met4", spine.left, y - LINE // 2, spine.right,
                       spine.bottom + tech.GRID_NM)
        right = plan.jogs[net] + LINE // 2 if net in SUMMING else end
        board.rect(net, "met4", start, y - LINE // 2, right, y + LINE - LINE // 2)

    # summing lines down or up to the OTA's input pins, which end on met2
    for net in SUMMING:
        pin = board.port("ota", net)
        if pin.left != parts["ota"].box.left:
            raise BuildError(f"{board.ota.name}: {net} pin is not at the OTA's left edge")
        x, y = plan.jogs[net], plan.lines[net]
        run = board.rect(net, "met2", x - PAD2_X // 2, pin.bottom, pin.left + PIN // 2, pin.top)
        board.trunk(net, x, y, board.drop(net, run, x))
        board.via3(x, y)


# ---- Bottom plates -----------------------------------------------------------


def wire_bottom_plates(board: Board, plan: Plan):
    """S buses joined in each pair and run left onto their spine, D buses joined where
    both switches pass one signal; gates to their trunks; clocks down to the bottom
    edge, signals up to the top edge."""
    bottom, top = -DNW_BAND, plan.height + DNW_BAND
    drops = {}
    for nmos, pmos in plan.rows:
        one, two = board.parts[nmos], board.parts[pmos]
        plate = one.nets["S"]
        board.join(plate, one.ports["S"], two.ports["S"])
        source = one.ports["S"]
        land(board, plate, bottom_spine(board, plate), source.center().y,
             source.left + tech.GRID_NM)
        if one.nets["D"] == two.nets["D"]:
            board.join(one.nets["D"], one.ports["D"], two.ports["D"])
        for part, slots in ((one, plan.left), (two, plan.right)):
            for name, grow in (("G", "down"), ("D", "up")):
                net = part.nets[name]
                if net in slots:
                    drops.setdefault(net, []).append(
                        reach(board, net, part.ports[name], slots[net], grow))

    vcm_y = vcm_line(board)
    for net, x in list(plan.left.items()) + list(plan.right.items()):
        ys = drops[net]
        if net in CLOCKS[board.ota.name]:
            trunk = board.trunk(net, x, bottom + TRUNK // 2, *ys)
            board.pin(net, "met3", kdb.Box(trunk.left, bottom, trunk.right, bottom + PIN))
        elif net == "VCM":
            board.trunk(net, x, vcm_y, *ys)
            board.via3(x, vcm_y)
        else:
            trunk = board.trunk(net, x, min(ys), top - TRUNK // 2)
            board.pin(net, "met3", kdb.Box(trunk.left, top - PIN, trunk.right, top))


def vcm_line(board: Board) -> int:
    """Height of the met4 line that joins the switches' VCM to the OTA's."""
    return board.parts["ota"].box.top + PITCH


# ---- OTA pins and outputs ----------------------------------------------------


def wire_ota(board: Board, plan: Plan) -> int:
    """VCM and IBIAS up to the top edge; OUTP and OUTN out at the right, up beside the
    OTA and back over it onto their bottom-plate spines. Returns the cell's right edge."""
    ota = board.parts["ota"]
    top = plan.height + DNW_BAND
    for net in ("VCM", "IBIAS"):
        pin = board.port("ota", net)
        trunk = board.trunk(net, pin.center().x, pin.top - PIN // 2, top - TRUNK // 2)
        board.pin(net, "met3", kdb.Box(trunk.left, top - PIN, trunk.right, top))
    low = ota.box.top + OUT_CLEAR
    if "VCM" in plan.right:
        x = board.port("ota", "VCM").center().x
        board.line("VCM", vcm_line(board), plan.right["VCM"], x)
        board.via3(x, vcm_line(board))
        low += PITCH

    # trunks right of the OTA, lines over it at the least free heights
    xs = {"OUTN": ota.box.right + OUT_CLEAR, "OUTP": ota.box.right + OUT_CLEAR + PITCH}
    right = xs["OUTP"] + PITCH
    high = plan.height - RING - 2 * PITCH
    for net in ("OUTN", "OUTP"):
        pin = board.port("ota", net)
        line = board.rect(net, "met4", pin.left, pin.bottom, right, pin.top)
        board.pin(net, "met4", kdb.Box(right - PIN, line.bottom, right, line.top))
        board.via3(xs[net], pin.center().y)
        spine = bottom_spine(board, net)
        y = output_height(board, net, spine, xs[net], low, high)
        board.trunk(net, xs[net], pin.center().y, y)
        board.via3(xs[net], y)
        board.line(net, y, spine.center().x, xs[net])
        stack(board, net, spine.center().x, y, "met1", "met4")
        low = y + PITCH
    return right


def output_height(board: Board, net: str, spine: kdb.Box, x: int, low: int, high: int) -> int:
    """The least height in [low, high) where an output's line and its cuts onto the
    spine keep clear of the array's met2 and of every other net's wiring."""
    caps = board.parts["caps"]
    used = kdb.Region()
    for box in drawing(board.ota.parts()["caps"]).shapes.boxes["met2"]:
        used.insert(box.moved(caps.box.left, caps.box.bottom))
    for y in range(snap_up(low), high, tech.GRID_NM):
        pads = stack_pads(Shapes(), spine.center().x, y, "met1", "met4")
        line = kdb.Box(spine.left, y - LINE // 2, x + LINE // 2, y + LINE // 2)
        if (clear(board, net, "met2", pads["met2"], used)
                and clear(board, net, "met3", pads["met3"])
                and clear(board, net, "met4", line + pads["met4"])):
            return y
    raise BuildError(f"{board.ota.name}: no height for {net} over the OTA")


# ---- Supplies ------------------------------------------------------------------


def wire_supplies(board: Board, plan: Plan, right: int):
    """Straps over the island's top band across the whole cell, and every ring,
    the array's dummies and the OTA's lines on them."""
    width, height = plan.width, plan.height
    parts = board.parts
    caps = parts["caps"]
    vss = board.rect("AVSS", "met4", -DNW_BAND, height - RING, right,
                     height + RING + TAP_TO_WELL)
    vdd = board.rect("AVDD", "met4", -DNW_BAND, vss.top + SUPPLY_GAP, right, height + DNW_BAND)
    vss_y, vdd_y = middle(vss.bottom, vss.top), middle(vdd.bottom, vdd.top)
    board.pin("AVDD", "met4", vdd, "POWER")
    board.pin("AVSS", "met4", vss, "GROUND")

    # the island's p-tap and n-tap up to their straps where no trunk crosses
    half = max(PAD2_X, TRUNK) // 2 + tech.GRID_NM
    rings = (("AVSS", height + RING // 2), ("AVDD", height + NTAP_MIDDLE))
    taken = []

    def free(x):
        return all(abs(x - other) >= RING_TIES // 2 for other in taken) and all(
            clear(board, net, layer, kdb.Box(x - half, y - half, x + half, y + half))
            for net, y in rings for layer in ("met2", "met3"))

    for x in range(2 * PITCH, width - 2 * PITCH, RING_TIES):
        spot = first(around(snap(x), 2 * PITCH, width - 2 * PITCH), free)
        if spot is None:
            raise BuildError(f"{board.ota.name}: no room to tie the island's rings near {x}")
        taken.append(spot)
        for net, y in rings:
            stack(board, net, spot, y, "met1", "met4")

    # the array's ring to the island's p-tap at the left and the top; its dummies up
    ring = caps.ring()
    for index in range(3):
        y = snap(ring.bottom + (ring.height() - BRIDGE) * (index + 1) // 4)
        board.bridge(kdb.Box(-RING // 2, y, ring.left + RING // 2, y + BRIDGE))
        x = snap(ring.left + ring.width() * (index + 1) // 4)
        board.bridge(kdb.Box(x, ring.top - RING // 2, x + BRIDGE, height + RING // 2))
    dummy = spines(board, "AVSS")[0]
    board.rect("AVSS", "met4", dummy.left, dummy.top - tech.GRID_NM, dummy.right, vss_y)

    # top-plate switches down to the island's p-tap
    for role in TOP_ROW:
        ring = parts[role].ring()
        x = snap(ring.center().x - BRIDGE // 2)
        board.bridge(kdb.Box(x, -RING // 2, x + BRIDGE, ring.bottom + RING // 2))

    # pairs: nMOS rings across to the array's ring, pMOS rings up one AVDD trunk
    ys, xs = [], set()
    for nmos, pmos in plan.rows:
        ring = parts[nmos].ring()
        y = snap(ring.center().y - BRIDGE // 2)
        board.bridge(kdb.Box(caps.box.right - RING // 2, y, ring.left + RING // 2, y + BRIDGE))
        ring = parts[pmos].ring()
        xs.add(ring.left + RING // 2)
        ys.append(snap(ring.center().y))
        stack(board, "AVDD", ring.left + RING // 2, ys[-1], "met1", "met3")
    if len(xs) != 1:
        raise BuildError(f"{board.ota.name}: the pMOS rings do not line up")
    avdd_x = xs.pop()
    board.trunk("AVDD", avdd_x, min(ys), vdd_y)
    board.via3(avdd_x, vdd_y)

    # the OTA's lines up to the straps
    ota = parts["ota"]
    busy = ota_metal(board, "met3")
    for index in range(OTA_TIES):
        target = ota.box.left + ota.box.width() * (2 * index + 1) // (2 * OTA_TIES)
        for net, strap_y in (("AVSS", vss_y), ("AVDD", vdd_y)):
            line = board.port("ota", net)
            y = middle(line.bottom, line.top)

            def fits(value):
                column = kdb.Box(value - TRUNK // 2, y - TRUNK // 2, value + TRUNK // 2,
                                 strap_y + TRUNK // 2)
                return clear(board, net, "met3", column, busy)

            x = first(around(snap(target), line.left + PITCH, line.right - PITCH), fits)
            if x is None:
                raise BuildError(f"{board.ota.name}: no room for an {net} column over the OTA")
            board.trunk(net, x, y, strap_y)
            board.via3(x, y)
            board.via3(x, strap_y)
            target = x + PITCH


def ota_metal(board: Board, layer: str) -> kdb.Region:
    """The OTA's own shapes on one layer, in the cell's coordinates."""
    ota = board.parts["ota"]
    cell = board.ota.parts()["ota"]
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[layer])
    region = kdb.Region(layout.cell(cell.name).begin_shapes_rec(index))
    return region.moved(ota.box.left, ota.box.bottom).merged()


# ---- Cell --------------------------------------------------------------------


def route(integrator) -> tuple:
    """The board and the plan of an integrator, every part placed and every net wired."""
    board = Board(Circuit(integrator))
    plan = place(board)
    board.placed.append((DnwRing(plan.width / 1000, plan.height / 1000), 0, 0))
    wire_top_plates(board, plan)
    wire_bottom_plates(board, plan)
    right = wire_ota(board, plan)
    wire_supplies(board, plan, right)
    check(board)
    missing = [name for name in integrator.ports() if name not in board.ports]
    if missing:
        raise BuildError(f"{integrator.name}: no pin for {', '.join(missing)}")
    return board, plan


def draw_integrator(integrator) -> tuple:
    """(shapes, [(child, x, y)], [Port]) of an integrator, in its island's inner-box
    coordinates."""
    board, _ = route(integrator)
    return board.shapes, board.placed, [board.ports[name] for name in integrator.ports()]
