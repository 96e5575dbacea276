# ----------------------------------------------------------------------------
# ota_layout.py           Floor plan and wiring of the OTA cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from sislay import tech
from sislay.cell import BuildError, Port, drawing
from sislay.geometry import Shapes, via_pad, via_stack
from sislay.primitives import DnwRing
from sislay.primitives.dnw import TAP_TO_WELL, WELL_IN, WELL_OUT
from sislay.primitives.guard_ring import RING_WIDTH
from sislay.tech import nm, rule

# ---- Floor plan (nm) -------------------------------------------------------

CLEAR = 1000                # parts to the inner edge of the DNW ring's p-tap
GAP = 1500                  # part outline to part outline
CMS_INSET = 10000           # CMFB pair's left edge to the CMS trunk, which lands on its gate A
STEP_IN = 1000              # CMFB tail set in from the pair, so that CT lands on its source bus
RING = nm(RING_WIDTH)
DNW_BAND = RING + TAP_TO_WELL + WELL_IN + WELL_OUT      # inner edge to the ring's outline
DNW_EDGE = RING + TAP_TO_WELL + WELL_IN                 # inner edge to the DNW itself
PAIR_CLEAR = DNW_EDGE + rule("dnwell_nwell_space")      # inner edge to the pair's n-well
NTAP_MIDDLE = RING + TAP_TO_WELL + (WELL_IN + WELL_OUT) // 2

# ---- Wires (nm) ------------------------------------------------------------

TRUNK = 400                 # met3 verticals
LINE = 400                  # met4 horizontals
PITCH = 750                 # trunk to trunk, line to line
CUT2 = rule("via2_size")
CUT3 = rule("via3_size")
PAD2_X = CUT2 + 2 * rule("m2_enc_via2_one")
PAD2_Y = CUT2 + 2 * rule("m2_enc_via2")
REACH = 400                 # bus end to the trunk that takes it
LAND = 3000                 # bus end to a trunk that lands on the bus
PAIR_TRUNK = 150            # pair outline to the XB trunk, clear of the pair's source ties
BUS = rule("via_size") + 2 * rule("m2_enc_via")
RUN_PITCH = 500             # met2 runs across the bottom-plate spines
VIA1_REACH = rule("via_size") // 2 + rule("m2_enc_via_one")
SUPPLY_GAP = 300            # AVSS line to AVDD line over the DNW band
PIN = 1000                  # length of a pin at the cell's edge
BRIDGE = 1000               # met1 strap between two rings on one supply
SIDE = 1000                 # a supply trunk to other nets' met3 and to the ends of its buses
SINK_TIES = 20000           # AVSS trunks along the sinks, one in this length
RING_TIES = 10000           # cuts down to the DNW ring over the caps, one in this length

assert PITCH >= TRUNK + rule("m3_space") and PITCH >= LINE + rule("m4_space")
assert REACH >= rule("m2_space") + PAD2_X // 2
assert TRUNK >= CUT2 + 2 * rule("m3_enc_via2") and TRUNK >= CUT3 + 2 * rule("m3_enc_via3_one")
assert LINE >= CUT3 + 2 * rule("m4_enc_via3")


@dataclass
class Part:
    """A placed part: outline, ports and nets in the cell's coordinates."""
    role: str
    box: kdb.Box
    ports: dict             # name -> box
    layers: dict            # name -> metal
    nets: dict              # name -> net

    def ring(self) -> kdb.Box:
        """Outer edge of the part's own guard ring."""
        top = self.ports["B"]
        return kdb.Box(top.left, self.box.bottom + (self.box.top - top.top), top.right, top.top)

    def source_bottom(self) -> kdb.Box:
        """A pair's second source bus, the mirror of S about its device row."""
        middle = self.ports["GA"].center().y + self.ports["GB"].center().y
        top = self.ports["S"]
        return kdb.Box(top.left, middle - top.top, top.right, middle - top.bottom)


@dataclass
class Wire:
    net: str
    layer: str
    box: kdb.Box


@dataclass
class Board:
    """The parts, wires and ports of one OTA as they are drawn."""
    ota: object
    shapes: Shapes = field(default_factory=Shapes)
    placed: list = field(default_factory=list)
    parts: dict = field(default_factory=dict)
    wires: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)

    # ---- Placement ---------------------------------------------------------

    def put(self, role: str, x: int, y: int) -> Part:
        """Place a part with its outline's lower left corner at x, y."""
        part = self.ota.parts()[role]
        drawn = drawing(part)
        dx, dy = drawn.shift
        self.placed.append((part, x + dx, y + dy))
        nets = dict(zip(part.ports(), self.ota.connections()[role]))
        ports = {port.name: port.box.moved(x, y) for port in drawn.ports}
        layers = {port.name: port.layer for port in drawn.ports}
        self.parts[role] = Part(role, part.outline().moved(x, y), ports, layers, nets)
        return self.parts[role]

    def port(self, role: str, net: str, index: int = 0) -> kdb.Box:
        """The bus of a part that carries net; index picks among several."""
        names = [name for name, found in self.parts[role].nets.items() if found == net]
        if len(names) <= index:
            raise BuildError(f"{self.ota.name}: {role} has no port on {net}")
        return self.parts[role].ports[names[index]]

    # ---- Wires -------------------------------------------------------------

    def rect(self, net: str, layer: str, x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
        box = self.shapes.rect(layer, x1, y1, x2, y2)
        if layer in ("met2", "met3", "met4"):
            self.wires.append(Wire(net, layer, box))
        return box

    def trunk(self, net: str, x: int, *ys) -> kdb.Box:
        """A met3 vertical at x through every y given, with room for a cut at each end."""
        return self.rect(net, "met3", x - TRUNK // 2, min(ys) - TRUNK // 2, x + TRUNK // 2,
                         max(ys) + TRUNK // 2)

    def line(self, net: str, y: int, *xs, width: int = LINE) -> kdb.Box:
        """A met4 horizontal at y through every x given."""
        return self.rect(net, "met4", min(xs) - LINE // 2, y - width // 2, max(xs) + LINE // 2,
                         y + width - width // 2)

    def join(self, net: str, box: kdb.Box, *others):
        """met2 over several buses of one net, and the space between them."""
        whole = kdb.Box(box)
        for other in others:
            whole += other
        return self.rect(net, "met2", whole.left, whole.bottom, whole.right, whole.top)

    def extend(self, net: str, bus: kdb.Box, x: int) -> kdb.Box:
        """A bus drawn on past its end to x at its own height; returns the whole run."""
        if x > bus.right:
            self.rect(net, "met2", bus.right - tech.GRID_NM, bus.bottom, x, bus.top)
            return kdb.Box(bus.left, bus.bottom, x, bus.top)
        self.rect(net, "met2", x, bus.bottom, bus.left + tech.GRID_NM, bus.top)
        return kdb.Box(x, bus.bottom, bus.right, bus.top)

    # ---- Cuts --------------------------------------------------------------

    def drop(self, net: str, bus: kdb.Box, x: int, grow: str = "both") -> int:
        """A via2 from a horizontal met2 bus to a trunk at x; returns its y.

        The met2 pad is taller than a bus and grows to the side named by grow
        ("up", "down" or "both"), which must be clear of other met2 beside the bus.
        """
        if not bus.left + PAD2_X // 2 <= x <= bus.right - PAD2_X // 2:
            raise BuildError(f"{self.ota.name}: via2 of {net} at x = {x} is off its bus {bus}")
        if grow == "up":
            low = bus.bottom
        elif grow == "down":
            low = bus.top - PAD2_Y
        else:
            low = (bus.bottom + bus.top - PAD2_Y) // 2
            low -= low % tech.GRID_NM
        self.rect(net, "met2", x - PAD2_X // 2, low, x + PAD2_X // 2, low + PAD2_Y)
        cut = low + (PAD2_Y - CUT2) // 2
        self.shapes.rect("via2", x - CUT2 // 2, cut, x + CUT2 // 2, cut + CUT2)
        return cut + CUT2 // 2

    def stub(self, net: str, bus: kdb.Box, x: int) -> int:
        """A bus run on past its end to a trunk at x, with its via2, or the via2 alone where
        the trunk stands over the bus; returns its y."""
        if bus.left + PAD2_X // 2 <= x <= bus.right - PAD2_X // 2:
            return self.drop(net, bus, x)
        end = x + PAD2_X // 2 if x > bus.right else x - PAD2_X // 2
        return self.drop(net, self.extend(net, bus, end), x)

    def via3(self, x: int, y: int):
        """A via3 where a trunk crosses a met4 line."""
        self.shapes.rect("via3", x - CUT3 // 2, y - CUT3 // 2, x + CUT3 // 2, y + CUT3 // 2)

    def via1(self, net: str, x: int, y: int, vertical=("met1",)):
        for layer, box in via_pad(self.shapes, "met1", "met2", x, y, vertical).items():
            if layer == "met2":
                self.wires.append(Wire(net, layer, box))

    def stack(self, net: str, x: int, y: int, top: str = "met3"):
        """Cuts from a ring's met1 up to a trunk or a line at one point."""
        for layer, box in via_stack(self.shapes, "met1", top, x, y, vertical=("met3",)).items():
            if layer in ("met2", "met3", "met4"):
                self.wires.append(Wire(net, layer, box))

    def bridge(self, box: kdb.Box):
        """met1 between two rings of one supply."""
        self.shapes.add("met1", box)

    def pin(self, name: str, layer: str, box: kdb.Box, use: str = "SIGNAL"):
        self.ports[name] = Port(name, layer, box, use)


# ---- Floor plan ------------------------------------------------------------


@dataclass
class Plan:
    """The DNW ring's inner box, from 0, 0."""
    width: int
    height: int


def middle(low: int, high: int) -> int:
    """The grid point at or below halfway between two coordinates."""
    value = (low + high) // 2
    return value - value % tech.GRID_NM


def local(board: Board, role: str, name: str) -> kdb.Box:
    """A port of a part in the part's own outline coordinates."""
    part = board.ota.parts()[role]
    return next(port.box for port in drawing(part).ports if port.name == name)


def size(board: Board, role: str) -> kdb.Box:
    return board.ota.parts()[role].outline()


def place(board: Board) -> Plan:
    """Sinks along the bottom, the caps above them at the left, four rows at the right.

    The rows right of the caps hold, from the bottom: the sources at the right
    and the cascode feed at the left; the sense at the left and a stack at the
    right (drivers with their resistor and the steered sources, loads, biases);
    the CMFB pair, its load and the tail; the CMFB tail and the cascode bias.
    The input pair ties its well to its source, so it stands outside the DNW,
    left of it, with its drain B at the height of the sinks' X2 tap.

    The cell is as wide as the sinks, or as the caps and the sense's row where
    that row is the longer. The sources move left from the right end where the
    steered sources reach past them, so that their taps lie under ZA and ZB.
    """
    sinks = board.put("sinks", CLEAR, CLEAR)
    caps = board.put("caps", CLEAR, sinks.box.top + GAP)
    left, base = caps.box.right + GAP, caps.box.bottom
    right = max(sinks.box.right, left + row_length(board) + 2 * PITCH)
    width = right + CLEAR

    # sense at the left; drivers, their resistor and the steered sources, loads, biases,
    # clear of the output trunks at the right
    row = base + size(board, "sources").height() + GAP
    sense = board.put("sense", left, row)
    stack = right - 2 * PITCH
    drivers = board.put("drivers", stack - size(board, "drivers").width(), row)
    rs = board.put("rs", drivers.box.left - GAP - size(board, "rs").width(), row)
    steered = board.put("steered", rs.box.left - GAP - size(board, "steered").width(), row)
    top = max(drivers.box.top, rs.box.top, steered.box.top)

    # sources at the right, or further left where the steered sources reach past them,
    # so that ZA's trunk stands over the taps; the cascode feed at the left
    za_x, _ = z_trunks(board)
    tap = local(board, "sources", "X1")
    sources_x = min(right - size(board, "sources").width(), za_x - PAD2_X // 2 - tap.left)
    board.put("sources", sources_x, base)
    board.put("ncasfeed", left, base)

    loads = board.put("loads", stack - size(board, "loads").width(), top + GAP)
    pcas_x = stack - size(board, "pcasbias").width()
    nbias = board.put("nbias", pcas_x - GAP - size(board, "nbias").width(), loads.box.top + GAP)
    pcas = board.put("pcasbias", pcas_x, aligned(board, nbias, "pcasbias"))

    # CMFB pair over the sense, its load, the tail; the CMFB tail and the cascode bias
    row = max(sense.box.top, nbias.box.top, pcas.box.top) + GAP
    cms_x = sense.ports["B1"].right + REACH
    cmpair = board.put("cmpair", cms_x - CMS_INSET, row)
    cmload = board.put("cmload", cmpair.box.right + GAP, aligned(board, cmpair, "cmload"))
    board.put("tail", cmload.box.right + GAP, row)
    cmtail = board.put("cmtail", cmpair.box.left + STEP_IN,
                       max(cmpair.box.top, cmload.box.top) + GAP)
    board.put("ncasbias", cmtail.box.right + GAP, cmtail.box.bottom)

    # the input pair, outside the DNW
    pair_y = sinks.ports["X2"].bottom - local(board, "pair", "DB").bottom
    board.put("pair", -PAIR_CLEAR - size(board, "pair").width(), pair_y)

    apart(board)
    inside = kdb.Box()
    for part in board.parts.values():
        if part.role != "pair":
            inside += part.box
    if inside.right > right:
        raise BuildError(f"{board.ota.name}: the parts reach past the plan's right end")
    return Plan(width, inside.top + CLEAR)


def row_length(board: Board) -> int:
    """The sense, the steered sources, rs and the drivers side by side, GAP apart."""
    roles = ("sense", "steered", "rs", "drivers")
    return sum(size(board, role).width() for role in roles) + (len(roles) - 1) * GAP


def apart(board: Board):
    """Every two parts' outlines at least CLEAR apart."""
    placed = list(board.parts.values())
    for index, one in enumerate(placed):
        for two in placed[index + 1:]:
            gap = max(two.box.left - one.box.right, one.box.left - two.box.right,
                      two.box.bottom - one.box.top, one.box.bottom - two.box.top)
            if gap < CLEAR:
                raise BuildError(f"{board.ota.name}: {one.role} and {two.role} overlap or lie "
                                 f"closer than {CLEAR / 1000:g} um")


def aligned(board: Board, nmos: Part, role: str) -> int:
    """y of a pMOS pair beside an nMOS one with their drain buses B at one height."""
    return nmos.ports["DB"].bottom - local(board, role, "DB").bottom


def free_rows(board: Board, role: str, layer: str, x1: int, x2: int) -> list:
    """(bottom, top) of the heights where a part has no shape on a layer between x1 and x2."""
    part = board.parts[role]
    shift = part.box.p1
    used = kdb.Region()
    for box in drawing(board.ota.parts()[role]).shapes.boxes.get(layer, []):
        box = box.moved(shift.x, shift.y)
        if box.right > x1 and box.left < x2:
            used.insert(kdb.Box(x1, box.bottom, x2, box.top))
    free = kdb.Region(kdb.Box(x1, part.box.bottom, x2, part.box.top)) - used.merged()
    return sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in free.each())


# ---- Inputs ----------------------------------------------------------------


def wire_inputs(board: Board):
    """XA and XB from the pair to the sinks' taps and the top plates of Cc; INP, INN, TAIL.

    The pair's drain B lies at the height of the sinks' X2 tap, so XB is one
    straight met2 run; XA climbs on a trunk beside it. Both trunks reach the
    top-plate spines of Cc on met3 under the spines, the only met3 at the array;
    the half with the farther spine takes the nearer trunk, so both runs match.
    """
    pair, sinks, caps = board.parts["pair"], board.parts["sinks"], board.parts["caps"]
    xb_x = pair.box.right + PAIR_TRUNK
    xa_x = xb_x + PITCH
    spine = board.port("caps", "XA")
    rows = [(max(low, spine.bottom), high)
            for low, high in free_rows(board, "caps", "met3", xb_x, spine.right)]
    row_y = next(low for low, high in rows if high - low >= 3 * PITCH) + PITCH

    # XA: the pair's drain A and the sinks' X1 tap meet on the inner trunk, whose run to
    # the farther spine (Cc A's) is the lower one
    y_drain = board.stub("XA", board.port("pair", "XA"), xa_x)
    y_tap = board.stub("XA", board.port("sinks", "XA"), xa_x)
    board.trunk("XA", xa_x, y_tap, y_drain, row_y)
    to_spine(board, "XA", xa_x, row_y)

    # XB: one met2 run, the outer trunk up to the upper run, over the end of XA's trunk
    drain = board.port("pair", "XB")
    tap = board.port("sinks", "XB")
    run = board.rect("XB", "met2", drain.right - tech.GRID_NM, drain.bottom,
                     tap.left + tech.GRID_NM, drain.top)
    high = row_y + PITCH
    board.trunk("XB", xb_x, board.drop("XB", run, xb_x), high)
    to_spine(board, "XB", xb_x, high)

    # INP and INN: the gate buses run out to the cell's left edge
    for net in ("INP", "INN"):
        gate = board.port("pair", net)
        run = board.extend(net, gate, pair.box.left)
        board.pin(net, "met2", kdb.Box(run.left, run.bottom, run.left + PIN, run.top))

    # TAIL: over the sinks on met4, then up at the tail's left end
    tail = board.parts["tail"]
    source = pair.ports["S"]
    down_x = source.left + LAND
    up_x = tail.ports["DA"].left - REACH
    line_y = sinks.ports["S"].top + 2 * PITCH
    y_source = board.drop("TAIL", source, down_x, "up")
    board.trunk("TAIL", down_x, line_y, y_source)
    board.line("TAIL", line_y, down_x, up_x)
    board.via3(down_x, line_y)
    board.via3(up_x, line_y)
    ys = [board.stub("TAIL", board.port("tail", "TAIL", index), up_x) for index in (0, 1)]
    board.trunk("TAIL", up_x, line_y, *ys)


def to_spine(board: Board, net: str, x: int, y: int):
    """met3 from a trunk at x to the net's top-plate spine of the MiM array, and a via3."""
    spine = board.port("caps", net)
    board.rect(net, "met3", x - TRUNK // 2, y - TRUNK // 2, spine.center().x + TRUNK // 2,
               y + TRUNK // 2)
    board.via3(spine.center().x, y)


# ---- First stage -------------------------------------------------------------


def wire_first_stage(board: Board):
    """YA and YB from both mirrors to the drivers' gates; ZA and ZB to the steered sources.

    Each mirror has IN between its two outputs. Both trunks stand over the
    right ends of the mirrors' buses, A's the outer one, at the right end of
    the drivers' gate buses. ZA and ZB run out at the steered sources' left end,
    ZA's the outer trunk, and down onto the sources' taps, which place() puts
    under both trunks; the mirrors' outputs run on to the right where the
    sources stop short of the drivers.
    """
    sinks, sources = board.parts["sinks"], board.parts["sources"]
    ya_x = board.port("drivers", "YA").right - PAD2_X // 2
    yb_x = ya_x - PITCH
    ys = {"YA": [], "YB": []}
    for mirror in (sinks, sources):
        ys["YA"].append(board.stub("YA", mirror.ports["OUT1"], ya_x))
        ys["YB"].append(board.stub("YB", mirror.ports["OUT2"], yb_x))
    ys["YA"].append(board.drop("YA", board.port("drivers", "YA"), ya_x, "down"))
    ys["YB"].append(board.drop("YB", board.port("drivers", "YB"), yb_x, "up"))
    twins(board, ("YA", ya_x, ys["YA"]), ("YB", yb_x, ys["YB"]))

    # steered drains out to the left and down to the sources' taps. The drain buses
    # have a bus on either side, so their cuts stand past the buses' end.
    za_x, zb_x = z_trunks(board)
    ys = {net: [board.stub(net, board.port("steered", net), x),
                board.drop(net, board.port("sources", net), x)]
          for net, x in (("ZA", za_x), ("ZB", zb_x))}
    twins(board, ("ZA", za_x, ys["ZA"]), ("ZB", zb_x, ys["ZB"]))


def z_trunks(board: Board) -> tuple:
    """x of the ZA and ZB trunks, past the left end of the steered sources' drain buses."""
    zb_x = board.parts["steered"].ports["DB"].left - REACH
    return zb_x - PITCH, zb_x


def twins(board: Board, *trunks):
    """Trunks of the two halves of a net pair, drawn over one common span.

    The half whose buses lie closer together runs on past its last cut, so
    that both trunks cross the same buses and carry the same met3.
    """
    ys = [y for _, _, heights in trunks for y in heights]
    for net, x, _ in trunks:
        board.trunk(net, x, *ys)


# ---- Outputs -----------------------------------------------------------------


def wire_outputs(board: Board, edge: int):
    """OUTP and OUTN: Cc's bottom plates and the sense resistor at the left, the drivers
    and loads at the right, joined by two met4 lines whose right ends are the pins.

    The trunks at either end stand between two parts' rings, clear of both. The
    sense's end A2 lies between its two ends on CMS, so a met2 bar on CMS runs
    over A1 too, and both A ends run out to the left to their trunks.
    """
    caps, sense, feed = board.parts["caps"], board.parts["sense"], board.parts["ncasfeed"]
    drivers, loads = board.parts["drivers"], board.parts["loads"]

    # left trunks, between the caps' ring and the sense's
    n_left = middle(caps.box.right, sense.box.left) - PITCH // 2
    p_left = n_left + PITCH
    y_n = feed.box.top + RUN_PITCH
    y_p = y_n + RUN_PITCH
    if y_p + PAD2_Y > sense.box.bottom:
        raise BuildError(f"{board.ota.name}: no room for OUTP and OUTN under the sense")

    # bottom plates: each output's two spines, met2 over the spines
    for net, y, x_trunk in (("OUTN", y_n, n_left), ("OUTP", y_p, p_left)):
        spines = [box for name, box in caps.ports.items()
                  if name.startswith("BOT") and caps.nets[name] == net]
        first = min(spine.center().x for spine in spines)
        run = board.rect(net, "met2", first - VIA1_REACH, y - BUS // 2, x_trunk + PAD2_X // 2,
                         y + BUS // 2)
        for spine in spines:
            board.via1(net, spine.center().x, y)
        board.drop(net, run, x_trunk)

    # right trunks: drains of the drivers and the loads run out to the right, past their rings
    n_right = max(drivers.box.right, loads.box.right) + PITCH // 2
    p_right = n_right + PITCH
    rows = {"OUTN": [], "OUTP": []}
    for role in ("drivers", "loads"):
        rows["OUTN"].append(board.stub("OUTN", board.port(role, "OUTN"), n_right))
        rows["OUTP"].append(board.stub("OUTP", board.port(role, "OUTP"), p_right))

    # lines across, above the loads' source B
    line_n = loads.ports["DB"].top + 3 * PITCH
    line_p = line_n + PITCH
    for net, y, x_left, x_right, y_left in (("OUTN", line_n, n_left, n_right, y_n),
                                            ("OUTP", line_p, p_left, p_right, y_p)):
        end = sense.ports["A2" if net == "OUTN" else "A1"]
        board.trunk(net, x_left, y_left, y, board.stub(net, end, x_left))
        board.trunk(net, x_right, y, *rows[net])
        line = board.line(net, y, x_left, edge - LINE // 2)
        board.via3(x_left, y)
        board.via3(x_right, y)
        board.pin(net, "met4", kdb.Box(edge - PIN, line.bottom, edge, line.top))

    # SR: the resistor's end A joins the drivers' lower source bus at one height
    end = board.port("rs", "SR")
    source = drivers.source_bottom()
    if end.bottom != source.bottom:
        raise BuildError(f"{board.ota.name}: rs and the drivers' sources are not level")
    board.rect("SR", "met2", end.right - tech.GRID_NM, end.bottom, source.left + tech.GRID_NM,
               end.top)


# ---- Common-mode feedback ----------------------------------------------------


def wire_cmfb(board: Board, top_edge: int):
    """CMS from the sense's midpoints to the CMFB gate and the sense caps' top plates;
    VCMC, CD2 and CT around the CMFB pair; VCM up to the cell's top edge."""
    caps, sinks, sense = board.parts["caps"], board.parts["sinks"], board.parts["sense"]
    cmpair, cmload, cmtail = board.parts["cmpair"], board.parts["cmload"], board.parts["cmtail"]

    # CMS: the sense caps' top spines reach down below the array on met4
    line_y = middle(sinks.box.top, caps.box.bottom)
    cms_x = sense.ports["B1"].right + REACH
    spines = [box for name, box in caps.ports.items()
              if name.startswith("TOP") and caps.nets[name] == "CMS"]
    for spine in spines:
        board.rect("CMS", "met4", spine.left, line_y - LINE // 2, spine.right, spine.bottom + LINE)
    board.line("CMS", line_y, min(spine.center().x for spine in spines), cms_x)
    board.via3(cms_x, line_y)
    ys = [line_y]
    for name in ("B1", "B2"):
        ys.append(board.stub("CMS", sense.ports[name], cms_x))
    end = sense.ports["A1"]
    bar = board.rect("CMS", "met2", end.left, end.top + rule("m2_space"), end.right,
                     end.top + rule("m2_space") + end.height())
    ys.append(board.stub("CMS", bar, cms_x))
    ys.append(board.drop("CMS", cmpair.ports["GA"], cms_x, "down"))
    board.trunk("CMS", cms_x, *ys)

    # CD2: the CMFB pair's drain B runs straight into the load's joined B buses
    board.join("CD2", cmload.ports["DB"], cmload.ports["GB"])
    drain = cmpair.ports["DB"]
    board.rect("CD2", "met2", drain.right - tech.GRID_NM, drain.bottom,
               cmload.ports["DB"].left + tech.GRID_NM, drain.top)

    # VCMC: a trunk between the pair and the load
    vcmc_x = cmpair.ports["DA"].right + REACH
    bar = board.join("VCMC", cmload.ports["DA"], cmload.ports["GA"])
    high = board.stub("VCMC", cmpair.ports["DA"], vcmc_x)
    low = board.drop("VCMC", board.extend("VCMC", bar, vcmc_x - PAD2_X // 2), vcmc_x)
    board.trunk("VCMC", vcmc_x, low, high)
    steered = board.parts["steered"]
    gate_x = steered.ports["GB"].left + LAND
    board.line("VCMC", low, vcmc_x, gate_x)
    board.via3(vcmc_x, low)
    board.via3(gate_x, low)
    board.trunk("VCMC", gate_x, low, board.drop("VCMC", steered.ports["GB"], gate_x, "up"),
                board.drop("VCMC", steered.ports["GA"], gate_x, "down"))

    # CT: both drains of the CMFB tail run out to the left, over the pair's source bus
    ct_x = cmtail.ports["DA"].left - REACH
    ys = [board.stub("CT", cmtail.ports[name], ct_x) for name in ("DA", "DB")]
    ys.append(board.drop("CT", cmpair.ports["S"], ct_x, "up"))
    board.trunk("CT", ct_x, *ys)

    # VCM: the pair's gate B straight up to the top edge
    vcm_x = cmpair.ports["GB"].left + LAND
    low = board.drop("VCM", cmpair.ports["GB"], vcm_x, "up")
    trunk = board.trunk("VCM", vcm_x, low, top_edge - TRUNK // 2)
    board.pin("VCM", "met3", kdb.Box(trunk.left, top_edge - PIN, trunk.right, top_edge))


# ---- Bias --------------------------------------------------------------------


def wire_bias(board: Board, top_edge: int):
    """VBP, VBPC, VBNC and IBIAS between the mirrors and the bias pairs."""
    parts = board.parts
    sinks, sources, loads = parts["sinks"], parts["sources"], parts["loads"]
    nbias, pcas, ncas, feed, tail = (parts[role] for role in
                                     ("nbias", "pcasbias", "ncasbias", "ncasfeed", "tail"))

    # VBPC: nbias drain B straight into pcasbias' joined B buses, one trunk to the sources' CG
    upper = board.join("VBPC", pcas.ports["DA"], pcas.ports["GA"])
    bar = board.join("VBPC", pcas.ports["DB"], pcas.ports["GB"])
    drain = nbias.ports["DB"]
    board.rect("VBPC", "met2", drain.right - tech.GRID_NM, drain.bottom, bar.left + tech.GRID_NM,
               drain.top)
    gate = sources.ports["CG"]
    vbpc_x = middle(max(gate.left, bar.left), min(gate.right, bar.right))
    board.trunk("VBPC", vbpc_x, board.drop("VBPC", gate, vbpc_x, "down"),
                board.drop("VBPC", bar, vbpc_x), board.drop("VBPC", upper, vbpc_x))

    # VBP: the nbias drain A down to the loads' gates and the sources' IN
    vbp_x = nbias.ports["DA"].right + REACH
    line_y = board.stub("VBP", nbias.ports["DA"], vbp_x)
    board.trunk("VBP", vbp_x, line_y,
                board.drop("VBP", loads.ports["GA"], vbp_x, "down"),
                board.drop("VBP", loads.ports["GB"], vbp_x, "up"),
                board.drop("VBP", sources.ports["IN"], vbp_x))

    # VBP to the tail's and the feed's gates, a line at the height of the nbias drain A
    feed_x = feed.ports["GA"].left + LAND
    board.trunk("VBP", feed_x, board.drop("VBP", feed.ports["GB"], feed_x, "up"),
                board.drop("VBP", feed.ports["GA"], feed_x, "down"), line_y)
    tail_x = tail.ports["GB"].right - LAND
    board.trunk("VBP", tail_x, board.drop("VBP", tail.ports["GB"], tail_x, "up"),
                board.drop("VBP", tail.ports["GA"], tail_x, "down"), line_y)
    board.line("VBP", line_y, feed_x, tail_x, vbp_x)
    for x in (feed_x, tail_x, vbp_x):
        board.via3(x, line_y)

    # VBNC: the feed's drains out to the right and down to the sinks' CG; the cascode
    # bias' joined buses down to the sinks' CG too
    cg = sinks.ports["CG"]
    vbnc_x = feed.ports["DA"].right + REACH
    ys = [board.stub("VBNC", feed.ports[name], vbnc_x) for name in ("DA", "DB")]
    ys.append(board.drop("VBNC", cg, vbnc_x, "down"))
    board.trunk("VBNC", vbnc_x, *ys)
    upper = board.join("VBNC", ncas.ports["DA"], ncas.ports["GA"])
    lower = board.join("VBNC", ncas.ports["DB"], ncas.ports["GB"])
    ncas_x = upper.left + LAND
    board.trunk("VBNC", ncas_x, board.drop("VBNC", cg, ncas_x, "down"),
                board.drop("VBNC", lower, ncas_x), board.drop("VBNC", upper, ncas_x))

    # IBIAS: the sinks' IN, the nbias gates, the CMFB tail's gates, up to the top edge
    ibias_x = nbias.ports["GA"].right - LAND
    cmtail = parts["cmtail"]
    line_y = middle(cmtail.ports["GB"].top, cmtail.ports["GA"].bottom)
    trunk = board.trunk("IBIAS", ibias_x, board.drop("IBIAS", sinks.ports["IN"], ibias_x),
                        board.drop("IBIAS", nbias.ports["GA"], ibias_x, "down"),
                        board.drop("IBIAS", nbias.ports["GB"], ibias_x, "up"),
                        top_edge - TRUNK // 2)
    board.pin("IBIAS", "met3", kdb.Box(trunk.left, top_edge - PIN, trunk.right, top_edge))
    tail_x = cmtail.ports["GB"].right - LAND
    board.trunk("IBIAS", tail_x, board.drop("IBIAS", cmtail.ports["GB"], tail_x, "up"),
                board.drop("IBIAS", cmtail.ports["GA"], tail_x, "down"), line_y)
    board.line("IBIAS", line_y, tail_x, ibias_x)
    board.via3(tail_x, line_y)
    board.via3(ibias_x, line_y)


# ---- Supplies ------------------------------------------------------------------


def tie(board: Board, net: str, role: str, x: int, sides=("bottom", "top")) -> list:
    """Cuts from a part's supply buses and ring up to a trunk at x; returns their heights.

    A pair's source has a bus above and one below its row; a mirror's is its
    bottom bus. Ring sides are tied where the trunk crosses them.
    """
    part = board.parts[role]
    ring = part.ring()
    ys = []
    for side in sides:
        y = ring.bottom + RING // 2 if side == "bottom" else ring.top - RING // 2
        board.stack(net, x, y)
        ys.append(y)
    if part.nets.get("S") == net:
        if "GA" in part.ports:
            ys.append(board.drop(net, part.ports["S"], x, "up"))
            ys.append(board.drop(net, part.source_bottom(), x, "down"))
        else:
            ys.append(board.drop(net, part.ports["S"], x, "down"))
    return ys


def tie_ends(board: Board, net: str, role: str, top: str = "both", bottom: str = "both",
             names=("S",)):
    """A pair's source buses (or a resistor's end) on to its ring sides at either end.

    top and bottom name the ends ("left", "right", "both" or "") where the upper
    and the lower bus are tied.
    """
    part = board.parts[role]
    ring = part.ring()
    buses = [(part.ports[names[0]], top)]
    if "GA" in part.ports:
        buses.append((part.source_bottom(), bottom))
    for bus, ends in buses:
        for end in ("left", "right"):
            if ends not in (end, "both"):
                continue
            x = ring.left + RING // 2 if end == "left" else ring.right - RING // 2
            reach = x - VIA1_REACH if end == "left" else x + VIA1_REACH
            board.extend(net, bus, reach)
            board.via1(net, x, bus.center().y)


def supply_trunk(board: Board, net: str, x: int, roles: list, line_y: int,
                 sides=("bottom", "top")):
    """One trunk at x from the parts it ties up to a supply line."""
    ys = [line_y]
    for role in roles:
        ys += tie(board, net, role, x, sides)
    board.trunk(net, x, *ys)
    board.via3(x, line_y)


def free_column(board: Board, net: str, roles: list, line_y: int) -> int:
    """x of a trunk over the source buses of every part named, up or down to line_y, as
    near the middle of their common span as the met3 drawn so far allows (the net's own
    too, so that two trunks of one supply keep apart)."""
    low = max(board.parts[role].ports["S"].left for role in roles) + SIDE
    high = min(board.parts[role].ports["S"].right for role in roles) - SIDE
    bottom = min(board.parts[role].ring().bottom for role in roles)
    top = max(board.parts[role].ring().top for role in roles)
    y1, y2 = min(bottom, line_y) - TRUNK, max(top, line_y) + TRUNK
    others = kdb.Region()
    for wire in board.wires:
        if wire.layer == "met3":
            others.insert(wire.box)
    others = others.merged()
    start = middle(low, high)
    for step in range(0, (high - low) // tech.GRID_NM):
        offset = (step + 1) // 2 * tech.GRID_NM * (1 if step % 2 else -1)
        x = start + offset
        if low <= x <= high:
            keep = kdb.Box(x - TRUNK // 2 - SIDE, y1, x + TRUNK // 2 + SIDE, y2)
            if others.interacting(kdb.Region(keep)).is_empty():
                return x
    raise BuildError(f"{board.ota.name}: no room for the {net} trunk over {', '.join(roles)}")


def bridges(board: Board, first: str, second: str, count: int = 2):
    """met1 straps across the gap between two parts' rings, at count places."""
    one, two = board.parts[first].ring(), board.parts[second].ring()
    if one.right < two.left or two.right < one.left:
        low, high = (one, two) if one.right < two.left else (two, one)
        span = (max(one.bottom, two.bottom), min(one.top, two.top))
        for index in range(count):
            y = span[0] + (span[1] - span[0]) * (index + 1) // (count + 1)
            y -= y % tech.GRID_NM
            board.bridge(kdb.Box(low.right - RING // 2, y, high.left + RING // 2, y + BRIDGE))
    else:
        low, high = (one, two) if one.top < two.bottom else (two, one)
        span = (max(one.left, two.left), min(one.right, two.right))
        for index in range(count):
            x = span[0] + (span[1] - span[0]) * (index + 1) // (count + 1)
            x -= x % tech.GRID_NM
            board.bridge(kdb.Box(x, low.top - RING // 2, x + BRIDGE, high.bottom + RING // 2))


def wire_supplies(board: Board, plan: Plan):
    """AVSS and AVDD lines over the DNW ring, and every part tied to its supply.

    The DNW ring's inner p-tap and the p-tap rings of the nMOS parts and passives
    join on met1 where they face each other; the rest reach the lines on trunks.
    """
    width, height = plan.width, plan.height
    parts = board.parts
    # AVSS over the p-tap at the top and the whole band at the bottom, AVDD over the n-well
    low = board.rect("AVSS", "met4", -DNW_BAND, -DNW_BAND, width + DNW_BAND, 0)
    high = board.rect("AVSS", "met4", -DNW_BAND, height - RING, width + DNW_BAND,
                      height + RING + TAP_TO_WELL)
    vdd = board.rect("AVDD", "met4", -DNW_BAND, high.top + SUPPLY_GAP, width + DNW_BAND,
                     height + DNW_BAND)
    vss_y = middle(high.bottom, high.top)
    vdd_y = middle(vdd.bottom, vdd.top)
    board.pin("AVDD", "met4", vdd, "POWER")
    board.pin("AVSS", "met4", high, "GROUND")

    # the sinks: trunks from the bottom line through the DNW's p-tap to their source bus
    sinks = parts["sinks"]
    source = sinks.ports["S"]
    bottom_y = middle(low.bottom, low.top)
    count = max(2, source.width() // SINK_TIES)
    for index in range(count):
        x = source.left + SIDE + (source.width() - 2 * SIDE) * index // (count - 1)
        x -= x % tech.GRID_NM
        board.stack("AVSS", x, -RING // 2)
        supply_trunk(board, "AVSS", x, ["sinks"], bottom_y, sides=("bottom",))

    # a met3 strap over the DNW ring's right side joins the two AVSS lines
    strap = board.rect("AVSS", "met3", width + 400, bottom_y - 400, width + DNW_BAND - 400,
                       vss_y + 400)
    for y in (bottom_y, vss_y):
        for x in range(strap.left + 200, strap.right - 300, 400):
            board.via3(x + CUT3 // 2, y)

    # the DNW ring's p-tap and n-tap under their lines, over the caps where no trunk runs
    caps = parts["caps"]
    for x in range(caps.box.left + LAND, caps.box.right - LAND, RING_TIES):
        board.stack("AVSS", x, height + RING // 2, "met4")
        board.stack("AVDD", x, height + NTAP_MIDDLE, "met4")

    # rings that face each other, and the DNW's p-tap
    dnw = kdb.Box(-RING, -RING, width + RING, height + RING)
    for role, count in (("caps", 3), ("sinks", 1)):
        ring = parts[role].ring()
        for index in range(count):
            y = ring.bottom + (ring.height() - BRIDGE) * (index + 1) // (count + 1)
            y -= y % tech.GRID_NM
            board.bridge(kdb.Box(dnw.left + RING // 2, y, ring.left + RING // 2, y + BRIDGE))
    ring = caps.ring()
    for index in range(3):
        x = ring.left + ring.width() * (index + 1) // 4
        x -= x % tech.GRID_NM
        board.bridge(kdb.Box(x, ring.top - RING // 2, x + BRIDGE, dnw.top - RING // 2))
    for role in ("sinks", "drivers"):
        ring = parts[role].ring()
        y = (ring.bottom + ring.top - BRIDGE) // 2
        y -= y % tech.GRID_NM
        board.bridge(kdb.Box(ring.right - RING // 2, y, dnw.right - RING // 2, y + BRIDGE))
    for first, second in (("caps", "sense"), ("sense", "cmpair"), ("cmpair", "cmtail"),
                          ("cmtail", "ncasbias"), ("rs", "drivers"), ("ncasfeed", "sources"),
                          ("cmload", "tail")):
        bridges(board, first, second)

    # the dummy caps' bottom spine, the one next to the array, down to the array's ring
    spine = min((box for box in drawing(board.ota.parts()["caps"]).shapes.boxes["met1"]
                 if box.height() > caps.box.height() // 2), key=lambda box: box.left)
    spine = spine.moved(caps.box.left, caps.box.bottom)
    board.bridge(kdb.Box(spine.left, caps.ring().bottom + RING // 2, spine.right,
                         spine.bottom + tech.GRID_NM))

    # sources tied to rings where no trunk crosses them
    tie_ends(board, "AVSS", "ncasbias")
    tie_ends(board, "AVSS", "nbias", top="left", bottom="left")
    tie_ends(board, "AVSS", "cmtail", top="right", bottom="right")
    tie_ends(board, "AVSS", "rs", names=("B1",))
    tie_ends(board, "AVDD", "ncasfeed", top="left", bottom="left")

    # trunks up to the lines
    for net, roles, y in (("AVDD", ["sources", "steered", "loads"], vdd_y),
                          ("AVDD", ["sources", "loads", "pcasbias"], vdd_y),
                          ("AVDD", ["tail"], vdd_y),
                          ("AVDD", ["cmload"], vdd_y),
                          ("AVSS", ["nbias"], vss_y)):
        supply_trunk(board, net, free_column(board, net, roles, y), roles, y)


# ---- Checks ------------------------------------------------------------------

SPACE = {"met2": rule("m2_space"), "met3": rule("m3_space"), "met4": rule("m4_space")}


def check(board: Board):
    """Wires of different nets on one metal keep their spacing, the parts' buses
    included, and no met3 or met4 of the wiring reaches over the MiM plates."""
    by_net = {}
    for wire in board.wires:
        by_net.setdefault((wire.layer, wire.net), kdb.Region()).insert(wire.box)
    for part in board.parts.values():
        for name, box in part.ports.items():
            by_net.setdefault((part.layers[name], part.nets[name]), kdb.Region()).insert(box)
    keys = sorted(by_net)
    for index, (layer, net) in enumerate(keys):
        if layer not in SPACE:
            continue
        mine = by_net[layer, net].merged()
        for other_layer, other in keys[index + 1:]:
            if other_layer != layer:
                continue
            near = mine.separation_check(by_net[layer, other].merged(), SPACE[layer])
            touch = mine & by_net[layer, other]
            if not near.is_empty() or not touch.is_empty():
                where = (near.bbox() if not near.is_empty() else touch.bbox()).center()
                raise BuildError(f"{board.ota.name}: {layer} of {net} and {other} meet near "
                                 f"({where.x / 1000:.3f}, {where.y / 1000:.3f}) um")

    caps = board.parts["caps"]
    plates = kdb.Region()
    for box in drawing(board.ota.parts()["caps"]).shapes.boxes["capm"]:
        plates.insert(box.moved(caps.box.left, caps.box.bottom))
    keep = plates.bbox().enlarged(rule("capm_m3_space"), rule("capm_m3_space"))
    for wire in board.wires:
        if wire.layer in ("met3", "met4") and wire.box.overlaps(keep):
            raise BuildError(f"{board.ota.name}: {wire.layer} of {wire.net} over the MiM array "
                             f"at {wire.box}")


# ---- Cell --------------------------------------------------------------------


def draw_ota(ota) -> tuple:
    """(shapes, [(child, x, y)], [Port]) of an OTA, in the DNW's inner-box coordinates."""
    board = Board(ota)
    plan = place(board)
    top, right = plan.height + DNW_BAND, plan.width + DNW_BAND
    board.placed.append((DnwRing(plan.width / 1000, plan.height / 1000), 0, 0))
    wire_inputs(board)
    wire_first_stage(board)
    wire_outputs(board, right)
    wire_cmfb(board, top)
    wire_bias(board, top)
    wire_supplies(board, plan)
    check(board)
    return board.shapes, board.placed, [board.ports[name] for name in ota.ports()]
