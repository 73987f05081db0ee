from .assembly import TOP_METAL2, Block
from .place import LayoutError

CELL = "tia_front"
PORTS = ("VDD", "VSS", "IN", "OUTP", "OUTN", "DF", "VBP")

# Spacing between cells, um
CHANNEL = 10.0  # left of each core group, for the VB1 and VB2 straps on TopMetal1
GAP = 8.0  # between a support cell and its core, for IN, F, G4 and the VB2 strap
BIAS_GAP = 8.0  # between the bias and the supports, for the VBP strap
SIDE = 4.0  # least space beside the stage and the filter

# Tracks in the gap above each support cell, um above the support's top
G4_TRACK, F_TRACK, VB2_TRACK = 1.0, 2.2, 4.0

STRAP = 2.0  # TopMetal1 strap width, um
WIDE_STRAP = 3.0  # VB1's, which carries M1's gate to its decoupling
VB1_COLUMN, VB2_COLUMN = 3.0, 7.5  # left of each support cell, um
RAIL = 4.0  # TopMetal2 stub width, um, as wide as the pad of two TopVia2
SPINE = 4.0


def group(block, core, support, x, y):
    """A support cell with its core above it, left edges aligned; the core's origin height."""
    block.place(support, "core_support", x, y)
    block.place(core, "tia_core", x, block.top(support) + GAP)
    return block.bottom(core)


def core_nets(block, core, support, names):
    """IN, F and G4 between a core and its support cell, on Metal5 across the gap."""
    gap = block.top(support)
    into, feedback, gate = names

    # IN along the left edges
    core_in = block.land(into, core, "IN", count=3)
    support_in = block.land(into, support, "IN", count=3)
    block.wire(into, [support_in, (support_in[0], core_in[1]), core_in])

    # F and G4 drop to their tracks, then run left to the support's trunks
    core_f = block.land(feedback, core, "F")
    support_f = block.land(feedback, support, "F", along=2.4)
    block.wire(feedback, [core_f, (core_f[0], gap + F_TRACK), (support_f[0], gap + F_TRACK), support_f])
    core_g4 = block.land(gate, core, "G4")
    support_g4 = block.land(gate, support, "G4", along=1.4)
    block.wire(gate, [core_g4, (core_g4[0], gap + G4_TRACK), (support_g4[0] + 3.0, gap + G4_TRACK),
                      (support_g4[0] + 3.0, support_g4[1]), support_g4])
    block.label_port(into, core, "IN")
    for net, point in ((feedback, core_f), (gate, core_g4)):
        block.label(net, point)


def channel_straps(block, core, support, vb1, x):
    """VB1 from the core to its support cell, and the VB2 column, on TopMetal1 left of the support cell."""
    vb1_column, vb2_column = x - VB1_COLUMN, x - VB2_COLUMN
    gap = block.top(support)

    # VB1: Metal5 across the gap, TopMetal1 down the channel
    core_vb1 = block.land(vb1, core, "VB1", count=6)
    support_vb1 = block.land(vb1, support, "VB1", along=-0.3, count=3, across=True)
    turn = gap - 2.0
    block.wire(vb1, [core_vb1, (vb1_column, core_vb1[1]), (vb1_column, turn)], width=1.2)
    block.up(vb1, (vb1_column, turn), columns=2, rows=2)
    block.wire(vb1, [(vb1_column, turn), (vb1_column, support_vb1[1])], width=WIDE_STRAP, layer="TopMetal1")
    block.up(vb1, (vb1_column, support_vb1[1]), columns=2)
    block.wire(vb1, [(vb1_column, support_vb1[1]), support_vb1], width=0.8)
    block.label(vb1, core_vb1)

    # VB2 column from the gap strap down to the support's trunk
    support_vb2 = block.land("VB2", support, "VB2", along=-0.3, count=3, across=True)
    block.wire("VB2", [(vb2_column, gap + VB2_TRACK), (vb2_column, support_vb2[1])], width=STRAP, layer="TopMetal1")
    block.up("VB2", (vb2_column, support_vb2[1]), columns=2)
    block.wire("VB2", [(vb2_column, support_vb2[1]), support_vb2], width=0.8)
    return vb2_column


def escape(block, net, part, port, offset, supply, along=0.0):
    """A drop offset um in x and y from a port's landing, where the stack keeps clear of the cell's MIM units."""
    landing = block.land(net, part, port, along=along, count=4)
    point = (landing[0] + offset[0], landing[1] + offset[1])
    block.wire(net, [landing, (point[0], landing[1]), point], width=0.8)
    drop(block, net, point, supply)


def drop(block, net, point, supply):
    """A stack from a Metal5 point up to TopMetal2, noted for the supply rails."""
    block.up(net, point, columns=2, rows=2)
    block.up2(net, point, columns=2)
    supply.setdefault(net, []).append(point)


def rails(block, supply):
    """A VDD rail along the top and a VSS rail along the bottom on TopMetal2, each drop joined to its rail by a stub."""
    margin = SPINE / 2 + 1.0
    for net, rail in (("VDD", block.top(*block.parts) + margin), ("VSS", block.bottom(*block.parts) - margin)):
        points = supply[net]
        block.wire(net, [(min(x for x, _ in points), rail), (max(x for x, _ in points), rail)], width=SPINE, layer="TopMetal2")
        for x, y in points:
            block.wire(net, [(x, y), (x, rail)], width=RAIL, layer="TopMetal2")
        block.label(net, (points[0][0], rail), layer="TopMetal2")


def floorplan(block):
    """Two core groups mirrored about the pair's axis, the stage between them, the bias under the main group."""
    # BIAS AND MAIN GROUP
    block.place("XBIAS", "bias", CHANNEL, 0)
    main_x = CHANNEL
    base = block.top("XBIAS") + BIAS_GAP
    core_y = group(block, "XMAIN", "XSUPM", main_x, base)

    # STAGE BESIDE THE MAIN CORE'S OUTPUT
    stage = block.load("tia_stage")
    stage_width = (stage[0][2] - stage[0][0]) / 1000
    spacing = max(SIDE, (block.width("XSUPM") + CHANNEL - block.width("XMAIN") - stage_width) / 2)
    out = block.port("XMAIN", "OUT")[0]
    inp = stage[1]["INP"][1]
    block.place("XSTAGE", "tia_stage", block.right("XMAIN") + spacing, out[1] / 1000 - ((inp[1] + inp[3]) / 2 - stage[0][1]) / 1000)

    # DUMMY GROUP, MIRRORED ABOUT THE STAGE
    axis = (block.left("XSTAGE") + block.right("XSTAGE")) / 2
    dummy_x = 2 * axis - block.right("XMAIN")
    group(block, "XDUM", "XSUPD", dummy_x, base)
    block.place("XIND", "dummy_input", dummy_x + 2.0, block.top("XDUM") + SIDE)

    # FILTER BESIDE THE DUMMY CORE'S OUTPUT
    filtering = block.load("dummy_filter")
    out = block.port("XDUM", "OUT")[0]
    into = filtering[1]["IN"][1]
    block.place("XFILT", "dummy_filter", block.right("XDUM") + 2 * SIDE, out[1] / 1000 - ((into[1] + into[3]) / 2 - filtering[0][1]) / 1000)

    # CORE NETS
    core_nets(block, "XMAIN", "XSUPM", ("IN", "FM", "G4M"))
    core_nets(block, "XDUM", "XSUPD", ("IND", "FD", "G4D"))
    channel_straps(block, "XMAIN", "XSUPM", "VB1M", main_x)
    dummy_column = channel_straps(block, "XDUM", "XSUPD", "VB1D", dummy_x)
    main_column = main_x - VB2_COLUMN
    strap = block.top("XSUPM") + VB2_TRACK

    # VB2 STRAP ACROSS BOTH GAPS
    ends = []
    for core in ("XMAIN", "XDUM"):
        landing = block.land("VB2", core, "VB2", along=-2.0, count=6)
        block.wire("VB2", [landing, (landing[0], strap)], width=1.2)
        block.up("VB2", (landing[0], strap), columns=2)
        ends.append(landing[0])
    block.wire("VB2", [(main_column, strap), (max(ends), strap)], width=STRAP, layer="TopMetal1")

    # BIAS: VB1 AND VB2 DOWN THE MAIN CHANNEL
    bias_vb1 = block.land("VB1M", "XBIAS", "VB1", count=2)
    support_vb1 = block.port("XSUPM", "VB1")[0][1] / 1000
    column = main_x - VB1_COLUMN
    block.wire("VB1M", [(column, support_vb1), (column, bias_vb1[1])], width=WIDE_STRAP, layer="TopMetal1")
    block.up("VB1M", (column, bias_vb1[1]))
    block.wire("VB1M", [(column, bias_vb1[1]), bias_vb1], width=0.8)
    bias_vb2 = block.land("VB2", "XBIAS", "VB2", count=2)
    support_vb2 = block.port("XSUPM", "VB2")[0][1] / 1000
    block.wire("VB2", [(main_column, support_vb2), (main_column, bias_vb2[1])], width=STRAP, layer="TopMetal1")
    block.up("VB2", (main_column, bias_vb2[1]))
    block.wire("VB2", [(main_column, bias_vb2[1]), bias_vb2], width=0.8)

    # VBP TO BOTH SUPPORT CELLS
    bias_vbp = block.land("VBP", "XBIAS", "VBP", along=-2.0)
    level = block.top("XBIAS") + BIAS_GAP / 2
    block.wire("VBP", [bias_vbp, (bias_vbp[0], level)])
    block.up("VBP", (bias_vbp[0], level))
    risers = []
    for support in ("XSUPM", "XSUPD"):
        landing = block.land("VBP", support, "VBP")
        riser = block.left(support) + 125.0
        block.up("VBP", (riser, level))
        block.wire("VBP", [(riser, level), (riser, landing[1]), landing])
        risers.append(riser)
    block.wire("VBP", [(bias_vbp[0], level), (max(risers), level)], width=STRAP, layer="TopMetal1")

    # STAGE REFERENCE
    bias_istg = block.land("ISTG", "XBIAS", "ISTG")
    iref = block.land("ISTG", "XSTAGE", "IREF")
    # the riser clears the bias cell's right edge, where VBP rises too
    riser = max(block.left("XSUPM") + 135.0, block.right("XBIAS") + 3.0)
    track = block.top("XSUPM") + 3.0
    beside = block.left("XSTAGE") - 2.0
    block.wire("ISTG", [bias_istg, (riser, bias_istg[1]), (riser, track), (beside, track), (beside, iref[1]), iref])

    # SIGNAL PATH
    outm = block.land("OUTM", "XMAIN", "OUT", count=2)
    inp = block.land("OUTM", "XSTAGE", "INP", count=2)
    block.wire("OUTM", [outm, (inp[0] - 1.0, outm[1]), (inp[0] - 1.0, inp[1]), inp])
    block.label("OUTM", outm)
    outd = block.land("OUTD", "XDUM", "OUT")
    into = block.land("OUTD", "XFILT", "IN")
    block.wire("OUTD", [outd, (into[0] - 1.0, outd[1]), (into[0] - 1.0, into[1]), into])
    block.label("OUTD", outd)

    # DF FROM THE FILTER ACROSS THE DUMMY CORE TO THE PAIR, ON TOPMETAL1 OVER THE CORE
    df = block.land("DF", "XFILT", "OUT", count=3)
    inn = block.land("DF", "XSTAGE", "INN", count=2)
    across = core_y + 25.0
    side = block.right("XDUM") + SIDE
    down = dummy_x - 9.0
    block.wire("DF", [df, (side, df[1])], width=0.8)
    block.up("DF", (side, df[1]), columns=2)
    block.wire("DF", [(side, df[1]), (side, across), (down, across)], width=STRAP, layer="TopMetal1")
    block.up("DF", (down, across), rows=2)
    block.wire("DF", [(down, across), (down, inn[1]), inn], width=0.8)
    block.label("DF", (down, inn[1]))

    # DUMMY INPUT CAPACITOR
    cdum = block.land("IND", "XIND", "IN")
    core_ind = block.land("IND", "XDUM", "IN", along=8.0)
    block.wire("IND", [cdum, (core_ind[0], cdum[1]), core_ind])

    # OUTPUTS AND PROBES
    for net, port in (("OUTP", "OUTP"), ("OUTN", "OUTN")):
        block.label(net, block.land(net, "XSTAGE", port))

    # SUPPLIES
    supply = {}
    for part in ("XMAIN", "XDUM"):
        drop(block, "VDD", block.land("VDD", part, "VDD", along=4.0, count=4), supply)
        drop(block, "VSS", block.land("VSS", part, "VSS", along=20.0, count=4), supply)
    for part in ("XSUPM", "XSUPD"):
        landing = block.land("VDD", part, "VDD", count=3, across=True)
        # The stub starts right of the landing, because CS's box begins just left of it
        block.wire("VDD", [(landing[0] + 0.3, landing[1]), (landing[0] + 4.0, landing[1])], width=0.8)
        drop(block, "VDD", (landing[0] + 4.0, landing[1]), supply)
        drop(block, "VSS", block.land("VSS", part, "VSS", along=138.0, count=4), supply)
    drop(block, "VDD", block.land("VDD", "XBIAS", "VDD", along=30.0, count=4), supply)
    drop(block, "VSS", block.land("VSS", "XBIAS", "VSS", along=2.0, count=4), supply)
    stage_vdd = block.land("VDD", "XSTAGE", "VDD", along=8.0, count=4)
    drop(block, "VDD", stage_vdd, supply)
    # The stage's VSS trunk moves with the pair's width, so its stack is set by the VDD stack rather than the trunk:
    # as high as their TopMetal2 stubs allow, which leaves it under the DF route and clear of the VB2 strap.
    stage_vss = block.land("VSS", "XSTAGE", "VSS", along=8.0, count=4)
    below = (stage_vss[0], stage_vdd[1] - RAIL - TOP_METAL2["space"] / 1000)
    block.wire("VSS", [stage_vss, below], width=0.8)
    drop(block, "VSS", below, supply)
    escape(block, "VDD", "XFILT", "VDD", (0.0, -3.0), supply, along=6.0)
    escape(block, "VSS", "XFILT", "VSS", (4.5, 0.0), supply)
    escape(block, "VSS", "XIND", "VSS", (0.0, -2.4), supply)
    rails(block, supply)

    # PROBE LABELS
    block.label("VB2", (main_column, strap), layer="TopMetal1")
    block.label("VBP", bias_vbp)
    block.label("ISTG", bias_istg)
    return axis


def build(sizes_path, gds_path, work):
    """The block from the cells built beside it; the sizes reach it through those cells alone."""
    block = Block(CELL, work.parent, gds_path.parent)
    floorplan(block)
    missing = sorted(set(PORTS) - {text for text, _, _ in block.labels})
    if missing:
        raise LayoutError(f"{CELL} has no label for its port {missing[0]}")
    return block.build(gds_path)
