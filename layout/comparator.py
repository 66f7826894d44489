"""Alkrest comparator layout"""

import pathlib
import sys

import gdstk

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

SWAP = {"x": "y", "p": "q", "INP": "INN", "xb": "yb", "xbb": "ybb", "OUTP": "OUTN",
        "keep_pu": "keep_nu", "keep_pd": "keep_nd"}
SWAP.update({"OUTN@l": "OUTP@r", "VSS@l": "VSS@r"})
SWAP.update({value: key for key, value in SWAP.items()})
INTERNAL = {"keep_pu", "keep_nu", "keep_pd", "keep_nd", "nor_stack"}

TRACK = 0.4        # met1 track pitch
END = 0.29         # gate to diffusion end
RING = 0.41        # tap ring width
STRIP = 3.15       # strip start from the axis
EDGE = STRIP + 4.9 # inner half width of the core rings
AXIS_EDGE = 4.6    # inner half width of the axis ring

cell = gdstk.Cell("comparator")
segments = {}      # (net, y) -> met1 spans
edge = AXIS_EDGE   # inner half width of the ring being drawn
risers = []        # (net, x, port label y, low, high, extra ends, tracks)


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def track(net, y, x0, x1):
    segments.setdefault((net, grid(y)), []).append([min(x0, x1), max(x0, x1)])


def pitch(length):
    return length + (0.28 if length >= 0.2 else 0.33)


def length_of(island):
    gates = island[3]
    return 2 * END + len(gates) * island[1] + (len(gates) - 1) * (pitch(island[1]) - island[1])


def mirror(island):
    width, length, nets, gates, *flags = island
    return (width, length, [SWAP.get(n, n) for n in reversed(nets)],
            [SWAP.get(g, g) for g in reversed(gates)], *flags)


def line_up(islands, gap):
    """Place islands left to right, centred on the axis."""
    x = -(sum(length_of(i) for i in islands) + gap * (len(islands) - 1)) / 2
    placed = []
    for island in islands:
        placed.append((x,) + tuple(island))
        x += length_of(island) + gap
    return placed


def row(cursor, up, islands, sd_tracks, gate_tracks, inside=False):
    """Draw one row of MOS fingers with stubs to its met1 tracks; return the next free y."""
    sign = 1 if up else -1
    widest = max(i[1] for i in islands)
    sd_v = [(0.3 + TRACK * k) * (1 if inside else -1) for k in range(len(sd_tracks))]
    gate_v = [widest + 0.385 + TRACK * k for k in range(len(gate_tracks))]
    v_low = -0.13 if inside else sd_v[-1] - 0.13
    v_high = max(widest + 0.6, gate_v[-1] + 0.13)
    base = cursor - v_low if up else cursor + v_high

    def y(v):
        return base + sign * v

    def slot(net, tracks, places):
        for k, nets in enumerate(tracks):
            if net in nets:
                return places[k]
        sys.exit(f"layout: net {net} has no track in the row at y {base:.2f}")

    for x0, width, length, nets, gates, *flags in islands:
        dummy = "dummy" in flags
        gate_x = [x0 + END + length / 2 + i * pitch(length) for i in range(len(gates))]
        sd_x = ([x0 + 0.15] + [g + pitch(length) / 2 for g in gate_x[:-1]]
                + [gate_x[-1] + length / 2 + 0.14])
        box(DIFF, x0, y(0), gate_x[-1] + length / 2 + END, y(width))
        # Diffusion contacts and stubs
        count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-6))
        first = (width - (0.34 * count - 0.17)) / 2
        for j, (x, net) in enumerate(zip(sd_x, nets)):
            if net in INTERNAL:
                continue
            for k in range(count):
                square(LICON, x, y(first + 0.085 + 0.34 * k), 0.17)
            v = slot(net, sd_tracks, sd_v)
            low = min(first - 0.08, v - 0.085)
            high = max(first + 0.34 * count - 0.09, v + 0.085, low + 0.36)
            if dummy and j in (0, len(nets) - 1):
                high = width + 0.47
            box(LI, x - 0.085, y(low), x + 0.085, y(high))
            square(MCON, x, y(v), 0.17)
            track(net, y(v), x - 0.17, x + 0.17)
        # Gates and gate contacts
        pad = max(0.27, length)
        box(NPC, gate_x[0] - 0.185, y(width + 0.2), gate_x[-1] + 0.185, y(width + 0.57))
        for i, (x, net) in enumerate(zip(gate_x, gates)):
            box(POLY, x - length / 2, y(-0.13), x + length / 2, y(width + 0.3))
            box(POLY, x - pad / 2, y(width + 0.22), x + pad / 2, y(width + 0.55))
            square(LICON, x, y(width + 0.385), 0.17)
            if dummy and i in (0, len(gates) - 1):
                # Tie the end dummy's gate to its own outer diffusion
                outer = sd_x[0] if i == 0 else sd_x[-1]
                box(LI, min(x, outer) - 0.165, y(width + 0.3), max(x, outer) + 0.165, y(width + 0.47))
                continue
            v = slot(net, gate_tracks, gate_v)
            box(LI, x - 0.085, y(width + 0.22), x + 0.085, y(max(v + 0.085, width + 0.58)))
            square(MCON, x, y(v), 0.17)
            track(net, y(v), x - 0.17, x + 0.17)
    # Run supply tracks into the ring
    for k, nets in enumerate(sd_tracks):
        for net in nets & {"VSS", "VDDC"}:
            track(net, y(sd_v[k]), -edge - 0.2, edge + 0.2)
    print(f"layout: row of {len(islands)} islands at y {base:.2f}")
    return (y(v_high) if up else y(v_low)) + 0.35


def riser(net, x, port=None, low=-1e9, high=1e9, reach=(), tracks=None):
    """Join the met1 tracks of a net between low and high, or the tracks given, with a met2 riser at x."""
    risers.append((net, x, port, low, high, reach, tracks))


def only(net, low, high, pick):
    ys = [y for (name, y) in segments if name == net and low <= y <= high]
    if not ys:
        sys.exit(f"layout: net {net} has no track from y {low:.2f} to {high:.2f}")
    return (net, pick(ys))


def base(net):
    return net.split("@")[0]


def pair_riser(net, x, port=None, low=-1e9, high=1e9, reach=()):
    riser(net, x, port, low, high, reach)
    riser(SWAP[net], -x, port, low, high, reach)


def ring(y0, y1, n_type, net):
    """Draw a tap ring with li, met1 and implants; an n ring also draws the n-well."""
    x0, x1 = -edge - RING, edge + RING
    outer = gdstk.rectangle((x0, y0), (x1, y1))
    inner = gdstk.rectangle((x0 + RING, y0 + RING), (x1 - RING, y1 - RING))
    for layer in (TAP, LI, MET1):
        cell.add(*gdstk.boolean(outer, inner, "not", layer=layer[0], datatype=layer[1]))
    grown = gdstk.rectangle((x0 - 0.125, y0 - 0.125), (x1 + 0.125, y1 + 0.125))
    shrunk = gdstk.rectangle((x0 + RING + 0.125, y0 + RING + 0.125), (x1 - RING - 0.125, y1 - RING - 0.125))
    implant, fill = (NSDM, PSDM) if n_type else (PSDM, NSDM)
    cell.add(*gdstk.boolean(grown, shrunk, "not", layer=implant[0], datatype=implant[1]))
    box(fill, x0 + RING + 0.125, y0 + RING + 0.125, x1 - RING - 0.125, y1 - RING - 0.125)
    if n_type:
        box(NWELL, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    # Contacts along each side
    middle = RING / 2
    for k in range(int((x1 - x0 - 1.0) / 0.5) + 1):
        for yc in (y0 + middle, y1 - middle):
            square(LICON, x0 + 0.5 + 0.5 * k, yc, 0.17)
            square(MCON, x0 + 0.5 + 0.5 * k, yc, 0.17)
    for k in range(int((y1 - y0 - 1.4) / 0.5) + 1):
        for xc in (x0 + middle, x1 - middle):
            square(LICON, xc, y0 + 0.7 + 0.5 * k, 0.17)
            square(MCON, xc, y0 + 0.7 + 0.5 * k, 0.17)
    print(f"layout: {'n' if n_type else 'p'}-tap ring on {net} from y {y0:.2f} to {y1:.2f}")


def axis(islands):
    """Place the axis devices with a free lane at zero between the last two islands."""
    gap, x, placed = 0.6, -0.3, []
    for island in reversed(islands[:-1]):
        x -= length_of(island)
        placed.insert(0, (x,) + tuple(island))
        x -= gap
    return placed + [(0.3,) + tuple(islands[-1])]


# Axis PMOS: enable inverter, clock NOR and buffers in their own n-well
AXIS_SD, AXIS_GATES = [{"enb", "eval0", "evalb"}, {"eval"}], [{"EN", "CLK"}, {"enb", "eval0"}, {"evalb"}]
axis_p = axis([(0.84, 0.15, ["VDDC", "enb"], ["EN"]),
               (1.68, 0.15, ["VDDC", "nor_stack", "eval0"], ["enb", "CLK"]),
               (0.84, 0.15, ["evalb", "VDDC"], ["eval0"]),
               (1, 0.15, ["VDDC", "eval", "VDDC"], ["evalb"] * 2)])
axis_n = axis([(0.42, 0.15, ["VSS", "enb"], ["EN"]),
               (0.42, 0.15, ["eval0", "VSS", "eval0"], ["enb", "CLK"]),
               (0.42, 0.15, ["evalb", "VSS"], ["eval0"]),
               (0.5, 0.15, ["eval", "VSS"], ["evalb"])])
axis_bottom = 0.0
cursor = row(axis_bottom + RING + 0.4, True, axis_p, AXIS_SD + [{"VDDC"}], AXIS_GATES)
axis_top = cursor + 0.1 + RING
ring(axis_bottom, axis_top, True, "VDDC")
edge = EDGE

# Core NMOS: axis NMOS, tail, input pair, NMOS latch and the strip's NMOS
core_bottom = axis_top + 1.0
cursor = row(core_bottom + RING + 0.4, False, axis_n, AXIS_SD + [{"VSS"}], AXIS_GATES)
tail = (1, 0.15, ["VSS", "tail", "VSS"], ["eval"] * 2)
cursor = row(cursor, False, line_up([tail], 0), [{"tail"}, {"VSS"}], [{"eval"}], inside=True)

# Tie each end dummy's gate and outer diffusion to VSS on a short track from the ring, not to p or q,
# which would carry the dummy gates and which Magic would give the whole node's diffusion a second time.
pair = (2, 0.5, ["VSS@l", "p", "tail", "q", "tail", "p", "VSS@r"], ["VSS", "INP", "INN", "INN", "INP", "VSS"], "dummy")
cursor = row(cursor, False, line_up([pair], 0), [{"q"}, {"tail"}, {"p"}, {"VSS@l", "VSS@r"}], [set(), {"INN"}, {"INP"}],
             inside=True)
cursor = row(cursor, True, line_up([mirror(pair)], 0), [{"p"}, {"tail"}, {"q"}, {"VSS@l", "VSS@r"}], [set(), {"INP"}, {"INN"}],
             inside=True)
for net, y in list(segments):
    if net in ("VSS@l", "VSS@r"):
        segments[(net, y)].append([-EDGE - 0.2, -EDGE] if net == "VSS@l" else [EDGE, EDGE + 0.2])


def strip(side, inner):
    """Place the x side from inner outwards to the left, mirrored on the y side."""
    gap, x, placed = 0.6, -inner, []
    for island in side:
        x -= length_of(island)
        placed.insert(0, (x,) + tuple(island))
        x -= gap
    return placed + [(-i[0] - length_of(i[1:]),) + tuple(mirror(i[1:])) for i in reversed(placed)]


# Keep the latch tracks clear of the input tracks, which only the pair's side faces
latch_bottom = cursor = cursor + 1.0
latch_n = [(1, 0.3, ["p", "x"], ["y"]), (1, 0.3, ["q", "y", "q"], ["x", "x"]), (1, 0.3, ["x", "p"], ["y"])]
strip_n = strip([(0.42, 0.15, ["xbb", "VSS", "xb"], ["xb", "x"]),
                 (0.5, 0.15, ["OUTN@l", "VSS"], ["xb"]),
                 (0.42, 0.15, ["VSS", "keep_pd", "OUTP"], ["OUTN@l", "xbb"])], STRIP)
half = len(strip_n) // 2
# Order the tracks so that x and y, and p and q, carry equal capacitance
cursor = row(cursor, True, strip_n[:half] + line_up(latch_n, 0.3) + strip_n[half:],
             [{"p", "OUTN", "OUTN@l"}, {"x", "yb", "ybb"}, {"VSS"}, {"y", "xb", "xbb"}, {"q", "OUTP", "OUTP@r"}],
             [{"xb", "yb"}, {"x", "ybb", "OUTN@l", "OUTP@r"}, {"y", "xbb"}])
core_top = cursor + 0.1 + RING
ring(core_bottom, core_top, False, "VSS")

# PMOS latch between the reset switches, with the strip's PMOS, in one n-well row
well_bottom = core_top + 1.0
cursor = well_bottom + RING + 0.4
reset = (0.42, 0.15, ["p", "VDDC", "x"], ["eval", "eval"])
latch_p = (1, 0.3, ["y", "VDDC", "x", "VDDC", "y"], ["x", "y", "y", "x"])
strip_p = strip([(0.84, 0.15, ["xbb", "VDDC", "xb"], ["xb", "x"]),
                 (1, 0.15, ["OUTP", "VDDC"], ["xbb"]),
                 (0.42, 0.15, ["OUTN@l", "keep_nu", "VDDC"], ["OUTP", "xb"])], STRIP)
# Keep eval between the y and x gate tracks. Its coupling into x and y sets the mean offset,
# 0.75 mV here against 6 mV with eval beside the latch.
cursor = row(cursor, False, strip_p[:half] + line_up([reset, latch_p, mirror(reset)], 0.3) + strip_p[half:],
             [{"x", "yb", "ybb"}, {"y", "xb", "xbb"}, {"p", "q", "OUTP", "OUTN", "OUTN@l", "OUTP@r"}, {"VDDC"}],
             [{"y", "xbb"}, {"eval"}, {"x", "ybb"}, {"xb", "yb"}, {"OUTN"}, {"OUTP"}])
well_top = cursor + 0.1 + RING
ring(well_bottom, well_top, True, "VDDC")


# Risers
def level(net, pick):
    return pick(y for (name, y) in segments if name == net)


def pins(islands):
    first = {island[3][0]: island[0] + 0.15 for island in islands}
    last = {island[3][-1]: island[0] + length_of(island[1:]) - 0.15 for island in islands}
    return first, last


axis_first, axis_last = pins(axis_p)
strip_first, strip_last = pins(strip_p)
riser("eval", 0.0)
riser("enb", axis_last["enb"])
riser("EN", axis_p[1][0] - 0.3, axis_bottom - 0.8)
riser("CLK", axis_p[2][0] - 0.3, axis_bottom - 0.8)
riser("eval0", axis_last["eval0"])
riser("evalb", axis_first["evalb"])

# Give matched risers equal lengths over the pair
riser("tail", -0.78, reach=[level("tail", max) + TRACK])
riser("tail", 0.78, reach=[level("tail", max) + TRACK])
pair_riser("p", -1.95, reach=[level("p", min)])
pair_riser("INP", -2.75, reach=[max(level("INP", max), level("INN", max)), level("INP", min) - 0.4])
for net in ("INP", "INN"):
    cell.add(gdstk.Label(net, (grid(2.75 if net == "INN" else -2.75), grid(level("INP", min) - 0.4)),
                         layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
pair_riser("x", -1.0, low=latch_bottom)
pair_riser("xbb", strip_first["xbb"])
pair_riser("xb", strip_last["xb"])
pair_riser("OUTP", strip_first["OUTP"], level("OUTP", max))

# Join each far copy of an output to the output's crossing track
# A net named net@l or net@r is an output on the far side, so each output crosses the core once and the
# latch outputs xb and yb, which switch on every evaluation, stay on their own side.
outer = strip_p[0][0] - 0.05
for side, copy, home in ((outer, "OUTN@l", "OUTN"), (-outer, "OUTP@r", "OUTP")):
    keys = [key for key in segments if key[0] == copy]
    riser(copy, side, tracks=keys + [only(home, well_bottom, well_top, min)])

# Join the two VDDC rings at both sides
for side in (-1, 1):
    x = side * (AXIS_EDGE + RING / 2)
    track("VDDC", axis_top - RING / 2, x - 0.2, x + 0.2)
    track("VDDC", well_bottom + RING / 2, x - 0.2, x + 0.2)
    riser("VDDC", x, high=well_bottom + RING)

met2 = []
for net, x, port, low, high, reach, tracks in risers:
    keys = tracks or [(name, y) for (name, y) in segments if name == net and low <= y <= high]
    if not keys or any(key not in segments for key in keys):
        sys.exit(f"layout: riser {net} joins no track")
    for key in keys:
        segments[key].append([x - 0.17, x + 0.17])
        square(VIA, x, key[1], 0.15)
    ys = [y for _, y in keys]
    ends = ys + list(reach) + ([port] if port is not None else [])
    low, high = min(ends), max(ends)
    box(MET2, x - 0.13, low - 0.17, x + 0.13, high + 0.17)
    met2.append((base(net), x, low - 0.17, high + 0.17))
    if port is not None:
        cell.add(gdstk.Label(net, (grid(x), grid(port)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    print(f"layout: riser {net} at x {x:.2f} joins {len(ys)} tracks")

# Check the spacing of the risers
for k, (n0, x0, low0, high0) in enumerate(met2):
    for n1, x1, low1, high1 in met2[k + 1:]:
        if n0 != n1 and abs(x0 - x1) < 0.4 and low0 < high1 + 0.14 and low1 < high0 + 0.14:
            sys.exit(f"layout: risers {n0} and {n1} meet at x {x0:.2f} and {x1:.2f}")

# Draw met1 tracks and check their spacing
by_y = {}
for (net, y), spans in segments.items():
    a, b = min(s[0] for s in spans), max(s[1] for s in spans)
    box(MET1, a, y - 0.13, b, y + 0.13)
    by_y.setdefault(y, []).append((a, b, net))
for y, spans in by_y.items():
    spans.sort()
    for (a0, b0, n0), (a1, b1, n1) in zip(spans, spans[1:]):
        if base(n0) != base(n1) and a1 - b0 < 0.14:
            sys.exit(f"layout: tracks {n0} and {n1} meet at y {y:.2f}, x {a1:.2f}")
print(f"layout: {sum(len(s) for s in by_y.values())} met1 tracks, {len(risers)} risers")

# Label the supplies on their rings
cell.add(gdstk.Label("VSS", (0, core_top - RING / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
cell.add(gdstk.Label("VDDC", (0, well_top - RING / 2), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

# Write the GDS
library = gdstk.Library("alkrest", unit=1e-6, precision=1e-9)
library.add(cell)
output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
(left, bottom), (right, top) = cell.bounding_box()
print(f"layout: wrote {output}, {right - left:.2f} by {top - bottom:.2f} um")
