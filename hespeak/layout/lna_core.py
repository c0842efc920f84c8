"""Layout of lna_core from the sizing file, with the kit's SG13_dev PCells."""

import klayout.db as db

from .geometry import CUTS, METAL, VIA1, VIA2, Canvas, instance_box, instance_pins, instance_ring, instance_texts, snap, um

TM1_PIN = (126, 2)
TM2_PIN = (134, 2)
M1_PIN = (8, 2)
IND_TEXT = (27, 25)
IND = (27, 0)
M5 = (67, 0)
TM1 = (126, 0)
CONT = (6, 0)

# The coil row's leads end at COIL_ROW_Y. The tap rows on TopMetal2 run just below them,
# and everything under those is placed from the sizes.
COIL_ROW_Y = 120.0
COIL_GAP = 4.0
TAP_ROW_Y = COIL_ROW_Y - 7.0
CAP_TOP_Y = COIL_ROW_Y - 8.0
DEVICE_Y = COIL_ROW_Y - 38.0
RFIN_Y = COIL_ROW_Y - 60.0


def coil_terminals(canvas, instance):
    """Lead boxes of a coil PCell, as name -> (level, box)."""
    texts = instance_texts(canvas, instance, IND_TEXT)
    leads = [(6, box) for box in instance_pins(canvas, instance, TM1_PIN)]
    leads += [(7, box) for box in instance_pins(canvas, instance, TM2_PIN)]
    found = {}
    for name, point in texts.items():
        for level, box in leads:
            if box.left <= point.x <= box.right and box.bottom - 0.01 <= point.y <= box.top + 0.01:
                found[name] = (level, box)
    return found


def place_coil(canvas, kind, coil, left):
    params = {"w": um(coil.w_um), "s": um(coil.s_um), "d": um(coil.d_um), "nr_r": coil.turns}

    # subE takes a Python bool: the PCell tests it for truth, so the strings "0" and "False"
    # would etch as well. A plain coil keeps the kit's default.
    if coil.etched:
        params["subE"] = True
    probe = canvas.pcell(kind, params, 0.0, COIL_ROW_Y)
    half = instance_box(canvas, probe, IND).width() / 2
    probe.delete()
    instance = canvas.pcell(kind, params, left + half, COIL_ROW_Y)
    return instance, left + 2 * half


class Rfnmos:
    """An rfnmos PCell with its source, drain and gate strips brought out."""

    def __init__(self, canvas, mos, x, y):
        finger = mos.w_um / mos.ng
        params = {"w": um(mos.w_um), "ws": um(finger), "ng": str(mos.ng), "l": um(mos.l_um)}
        self.canvas = canvas
        self.instance = canvas.pcell("rfnmos", params, x, y)
        self.x, self.y = x, y
        self.ng = mos.ng

        # Metal2 strips of the PCell, source and drain in turn from the bottom
        self.strips = sorted(instance_pins(canvas, self.instance, (10, 0)), key=lambda box: box.bottom)
        if len(self.strips) != mos.ng + 1:
            raise RuntimeError(f"rfnmos with {mos.ng} fingers drew {len(self.strips)} Metal2 strips")
        bounds = instance_box(canvas, self.instance, (1, 0))
        self.ring, self.ring_hole = instance_ring(canvas, self.instance, METAL[1])
        self.width = bounds.right - x + 0.03
        self.height = bounds.top - y + 0.03
        self.strip_right = self.strips[0].right - x
        self.source_bar = (x + 1.5, x + 2.1)
        self.drain_bar = (x + self.strip_right - 0.8, x + self.strip_right - 0.2)

    def strip(self, index):
        return self.strips[index].bottom, self.strips[index].top

    def _bar(self, bar, first, top):
        left, right = bar
        bottom = self.strip(first)[0]
        self.canvas.metal(3, left, bottom, right, top)
        for index in range(first, self.ng + 1, 2):
            strip_bottom, strip_top = self.strip(index)
            centre = (left + right) / 2
            middle = (strip_bottom + strip_top) / 2
            self.canvas.box(VIA2, centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)

    def source(self, top):
        """Metal3 bar over the source strips, from the lowest strip up to top."""
        self._bar(self.source_bar, 0, top)

    def drain(self, top):
        """Metal3 bar over the drain strips, from the lowest drain strip up to top."""
        self._bar(self.drain_bar, 1, top)

    def source_to_ring(self):
        """Tie the source bar to the PCell's own guard ring at its bottom side."""
        left, right = self.source_bar
        canvas = self.canvas
        canvas.metal(3, left, self.y + 0.05, right, self.strip(0)[1])
        canvas.metal(2, left - 0.05, self.y + 0.05, right + 0.05, self.y + 0.33)
        # one row of cuts across the bar; the strap is too low for the cut helper's enclosure
        _, size, space, _, _ = CUTS[1]
        count = max(1, int((right - left - 0.12 + space) // (size + space)))
        start = snap(left + (right - left - (count * (size + space) - space)) / 2)
        for index in range(count):
            cut = start + index * (size + space)
            canvas.box(VIA2, cut, self.y + 0.095, cut + size, self.y + 0.095 + size)
            canvas.box(VIA1, cut, self.y + 0.095, cut + size, self.y + 0.095 + size)

    def tie_below(self, side_bottom, side_top):
        """Metal2 strap from the guard ring's bottom side down to a Metal1 ring side below it."""
        canvas = self.canvas
        left, right = self.ring_hole.left, self.source_bar[0] - 0.3
        canvas.metal(2, left, side_bottom, right, self.ring_hole.bottom)
        canvas.cuts(1, left, side_bottom, right, side_top)
        canvas.cuts(1, left, self.ring.bottom, right, self.ring_hole.bottom)

    def tie_left(self, side_left, side_right):
        """Metal2 strap from the guard ring's left side across to a Metal1 ring side left of it."""
        canvas = self.canvas
        middle = (self.ring_hole.bottom + self.ring_hole.top) / 2
        bottom, top = middle - 1.0, middle + 1.0
        canvas.metal(2, side_left, bottom, self.ring_hole.left, top)
        canvas.cuts(1, side_left, bottom, side_right, top)
        canvas.cuts(1, self.ring.left, bottom, self.ring_hole.left, top)

    def gate(self, exit_left, exit_right, bottom):
        """Metal2 bar on the gate ring's bottom side and an exit down to bottom."""
        canvas = self.canvas
        bar_left, bar_right = self.x + 2.6, self.x + self.strip_right - 1.0
        canvas.metal(2, bar_left, self.y + 0.72, bar_right, self.y + 1.00)
        cut = bar_left + 0.1
        while cut + 0.19 <= bar_right - 0.1:
            canvas.box(VIA1, cut, self.y + 0.765, cut + 0.19, self.y + 0.955)
            cut += 0.41
        canvas.metal(2, self.x + exit_left, bottom, self.x + exit_right, self.y + 1.00)


def ptap(canvas, x, y, width, length):
    return canvas.pcell("ptap1", {"w": um(width), "l": um(length)}, x, y)


def ring_length(canvas, wanted):
    """Shortest ptap1 length from wanted up whose contacts sit 0.11 um or more from its ends."""
    length = snap(wanted)
    for _ in range(40):
        probe = ptap(canvas, 0.0, -1000.0, 1.0, length)
        contacts = instance_box(canvas, probe, CONT)
        probe.delete()
        if contacts.bottom - (-1000.0) >= 0.11 and (-1000.0 + length) - contacts.top >= 0.11:
            return length
        length = snap(length + 0.01)
    raise RuntimeError(f"no ptap1 length near {wanted} um keeps its contacts off the ends")


def guard_ring(canvas, left, bottom, right, top):
    """Closed ptap ring of 1 um wide ptap1 segments; returns its outer box."""
    side = ring_length(canvas, top - bottom)
    top = bottom + side
    span = ring_length(canvas, right - left + 2.0)
    right = left + span - 2.0
    ptap(canvas, left - 1.0, bottom - 1.0, span, 1.0)
    ptap(canvas, left - 1.0, top, span, 1.0)
    ptap(canvas, left - 1.0, bottom, 1.0, side)
    ptap(canvas, right, bottom, 1.0, side)

    # Metal1 over the whole ring, since the segments' own Metal1 leaves notches at the corners
    for box in ((left - 1.0, bottom - 1.0, right + 1.0, bottom), (left - 1.0, top, right + 1.0, top + 1.0),
                (left - 1.0, bottom - 1.0, left, top + 1.0), (right, bottom - 1.0, right + 1.0, top + 1.0)):
        canvas.metal(1, box[0] + 0.03, box[1] + 0.03, box[2] - 0.03, box[3] - 0.03)
    return db.DBox(left - 1.0, bottom - 1.0, right + 1.0, top + 1.0)


def mim(canvas, cap, x, y):
    instance = canvas.pcell("cmim", {"w": um(cap.w_um), "l": um(cap.l_um)}, x, y)
    return instance_box(canvas, instance, TM1), instance_box(canvas, instance, M5)


def resistor(canvas, kind, res, x, y):
    """Vertical rppd or rhigh whose body starts at y; returns its bottom and top pads."""
    instance = canvas.pcell(kind, {"w": um(res.w_um), "l": um(res.l_um)}, x, y)
    pads = sorted(instance_pins(canvas, instance, M1_PIN), key=lambda box: box.bottom)
    return pads[0], pads[-1]


def tm2_to_tm1(canvas, left, bottom, right, top):
    canvas.metal(6, left, bottom, right, top)
    canvas.metal(7, left, bottom, right, top)
    canvas.cuts(6, left, bottom, right, top)


def strip_under(plate):
    """Where a bottom plate's way down to the VSS rail starts: its right 4 um."""
    return db.DBox(plate.right - 5.0, plate.bottom, plate.right - 1.0, plate.bottom)


# Only the lead's own metal may reach into the coil's IND outline. The kit's LVS takes a coil's
# width and turns from the TopMetal2 inside IND, so a TopMetal2 landing on a TopMetal1 lead there
# reads as a one-micron winding.
def lead_down(canvas, level, lead, bottom, to_level):
    """A coil lead carried down to bottom on to_level, through TopVia2 under the outline if need be."""
    if level == to_level:
        canvas.metal(level, lead.left, bottom, lead.right, COIL_ROW_Y + 1.0)
        return
    canvas.metal(level, lead.left, COIL_ROW_Y - 5.0, lead.right, COIL_ROW_Y + 1.0)
    canvas.metal(to_level, lead.left, bottom, lead.right, COIL_ROW_Y)
    tm2_to_tm1(canvas, lead.left, COIL_ROW_Y - 5.0, lead.right, COIL_ROW_Y)


DRAWN_ARRANGEMENTS = ("paper order", "gate on tap", "input autotransformer")


def draw(sizing, cell="lna_core"):
    if sizing.arrangement not in DRAWN_ARRANGEMENTS:
        raise ValueError(f"the layout cannot draw the {sizing.arrangement} arrangement yet")
    autotransformer = sizing.arrangement == "input autotransformer"
    gate_on_tap = sizing.arrangement == "gate on tap"
    if sizing.ctap is not None and not autotransformer:
        raise ValueError("the layout draws a centre-tap capacitor only in the input autotransformer")
    canvas = Canvas(cell)

    # coil row, the make-up coil between the input and output coils
    left = 0.0
    if autotransformer:
        pad_coil, right = place_coil(canvas, "inductor2", sizing.lpad, left)
        left = right + COIL_GAP
    l34, right = place_coil(canvas, "inductor3", sizing.l34, left)
    if sizing.lm is not None:
        makeup, right = place_coil(canvas, "inductor2", sizing.lm, right + COIL_GAP)
    l12, right = place_coil(canvas, "inductor3", sizing.l12, right + COIL_GAP)
    ll, right = place_coil(canvas, "inductor2", sizing.ll, right + COIL_GAP)
    input_leads = coil_terminals(canvas, l34)
    output_leads = coil_terminals(canvas, l12)
    load_leads = coil_terminals(canvas, ll)
    lead_top = COIL_ROW_Y + 1.0

    # RFIN, on the pad coil in the autotransformer and on the input coil otherwise. A one-turn
    # pad coil has both leads on TopMetal2, so RFIN then drops to TopMetal1 below the tap row.
    grounded = []
    if autotransformer:
        pad_leads = coil_terminals(canvas, pad_coil)
        rfin, pad_out = pad_leads["LA"][1], pad_leads["LB"][1]
        rfin_level = pad_leads["LA"][0]
        via_bottom = TAP_ROW_Y - 6.0
        canvas.metal(rfin_level, rfin.left, via_bottom, rfin.right, lead_top)
        if rfin_level == 7:
            tm2_to_tm1(canvas, rfin.left, via_bottom, rfin.right, via_bottom + 4.0)
        canvas.metal(6, rfin.left, RFIN_Y, rfin.right, via_bottom + 4.0)

        # pad capacitor beside RFIN, away from the input coil
        cpad_top, cpad_bottom = mim(canvas, sizing.cpad, rfin.left - 4.0 - sizing.cpad.w_um, via_bottom - 2.0 - sizing.cpad.l_um)
        canvas.metal(6, cpad_top.right - 2.0, via_bottom - 4.0, rfin.right, via_bottom - 2.0)
        canvas.metal(6, cpad_top.right - 2.0, cpad_top.top - 2.0, cpad_top.right, via_bottom - 2.0)
        grounded.append(strip_under(cpad_bottom))
    else:
        rfin = input_leads["LA"][1]
        canvas.metal(6, rfin.left, RFIN_Y, rfin.right, lead_top)
    canvas.label(6, "RFIN", rfin.left, RFIN_Y, rfin.right, RFIN_Y + 4.0)

    # One input capacitor sits under the input coil's far lead, growing away from RFIN, and the
    # other hangs from its centre tap. Gate on tap swaps them: the gate is fed from the tap.
    far_mim, tap_mim = (sizing.cf, sizing.cb) if gate_on_tap else (sizing.cb, sizing.cf)
    far = input_leads["LB"][1]
    far_top, far_bottom = mim(canvas, far_mim, far.left - 2.0, CAP_TOP_Y - far_mim.l_um)
    canvas.metal(6, far.left, far_top.top - 2.0, far.right, lead_top)

    tap = input_leads["LC"][1]
    tap_top, tap_bottom = mim(canvas, tap_mim, far_bottom.right + 3.6, TAP_ROW_Y - 4.0 - tap_mim.l_um)
    tab_centre = tap_top.center().x
    canvas.metal(7, tap.left, TAP_ROW_Y, tap.right, lead_top)
    canvas.metal(7, tap.left, TAP_ROW_Y, tab_centre + 5.0, TAP_ROW_Y + 4.0)
    canvas.metal(6, tab_centre - 5.0, tap_top.top - 1.0, tab_centre + 5.0, TAP_ROW_Y + 4.0)
    tm2_to_tm1(canvas, tab_centre - 5.0, TAP_ROW_Y, tab_centre + 5.0, TAP_ROW_Y + 4.0)
    cb_bottom, cf_bottom = (tap_bottom, far_bottom) if gate_on_tap else (far_bottom, tap_bottom)

    # pad coil onto the same tap row, over the input coil's grounded lead, and the
    # centre-tap capacitor hung from that row between the two coils
    if autotransformer:
        pad_level = pad_leads["LB"][0]
        canvas.metal(pad_level, pad_out.left, TAP_ROW_Y, pad_out.right, lead_top)
        if pad_level == 6:
            tm2_to_tm1(canvas, pad_out.left, TAP_ROW_Y, pad_out.right, TAP_ROW_Y + 4.0)
        canvas.metal(7, pad_out.left, TAP_ROW_Y, tap.right, TAP_ROW_Y + 4.0)
        if sizing.ctap is not None:
            ctap_top, ctap_bottom = mim(canvas, sizing.ctap, pad_out.right + 4.0, TAP_ROW_Y - 4.0 - sizing.ctap.l_um)
            if ctap_bottom.right + 3.0 > input_leads["LA"][1].left:
                raise ValueError("the centre-tap capacitor does not fit between the pad coil and the input coil")
            ctap_tab = ctap_top.center().x
            canvas.metal(6, ctap_tab - 3.0, ctap_top.top - 1.0, ctap_tab + 3.0, TAP_ROW_Y + 4.0)
            tm2_to_tm1(canvas, ctap_tab - 3.0, TAP_ROW_Y, ctap_tab + 3.0, TAP_ROW_Y + 4.0)
            grounded.append(strip_under(ctap_bottom))

    # M2's drain lands on the make-up coil when there is one, and on the output coil otherwise
    if sizing.lm is not None:
        makeup_leads = coil_terminals(canvas, makeup)
        drain_level, drain_lead = makeup_leads["LA"]
    else:
        drain_level, drain_lead = output_leads["LA"]

    # cascode pair, M2's drain under that lead
    m2 = Rfnmos(canvas, sizing.m2, 0.0, DEVICE_Y)
    m2_x = snap(drain_lead.center().x - (m2.drain_bar[0] + m2.drain_bar[1]) / 2)
    m2.instance.delete()
    m2 = Rfnmos(canvas, sizing.m2, m2_x, DEVICE_Y)

    # M1 left of M2 inside the ptap ring
    probe = Rfnmos(canvas, sizing.m1, 0.0, DEVICE_Y)
    m1_width, m1_height = probe.width, probe.height
    probe.instance.delete()
    m1_x = snap(m2_x - 0.5 - 2.0 - m1_width)
    m1 = Rfnmos(canvas, sizing.m1, m1_x, DEVICE_Y)
    ring = guard_ring(canvas, m1_x - 1.0, DEVICE_Y - 1.0, m1_x + m1_width + 1.0, DEVICE_Y + m1_height + 1.0)
    if max(cb_bottom.right, cf_bottom.right) + 10.0 > ring.left:
        raise ValueError("the input capacitors reach the cascode pair; the coil row must be spread")

    # PCell guard ring ties, M1 from below and M2 from its left
    # Keep these on Metal2. A Metal1 tie makes a PCell ring part of the outer ring's polygon, and
    # the kit's LVS (KLayout 0.30) can split that polygon with the PCell ring's hole filled in,
    # which shorts the transistor's gate and drain to VSS.
    m1.tie_below(ring.bottom, ring.bottom + 1.0)
    m2.tie_left(ring.right - 1.0, ring.right)

    # M1 source to ground, M1 drain to M2's source
    link_bottom, link_top = DEVICE_Y + 6.6, DEVICE_Y + 7.2
    m1.source(m1.strip(m1.ng)[1])
    m1.source_to_ring()
    m1.drain(link_top)
    m2.source(link_top)
    canvas.metal(3, m1.drain_bar[0], link_bottom, m2.source_bar[1], link_top)

    # M2 drain up to its coil lead, which a one-turn make-up coil has on TopMetal2
    stack_left, stack_right = drain_lead.center().x - 1.0, drain_lead.center().x + 1.0
    m2.drain(DEVICE_Y + 8.6)
    canvas.stack(3, 6, stack_left, DEVICE_Y + 6.6, stack_right, DEVICE_Y + 8.6)
    lead_down(canvas, drain_level, drain_lead, DEVICE_Y + 6.6, 6)

    # make-up coil's far lead across to the output coil's first lead on the tap row
    if sizing.lm is not None:
        makeup_out_level, makeup_out = makeup_leads["LB"]
        output_in_level, output_in = output_leads["LA"]
        lead_down(canvas, makeup_out_level, makeup_out, TAP_ROW_Y, 7)
        lead_down(canvas, output_in_level, output_in, TAP_ROW_Y, 7)
        canvas.metal(7, makeup_out.left, TAP_ROW_Y, output_in.right, TAP_ROW_Y + 4.0)

    # M1 gate net (G1) on Metal5 under the input capacitors and the ring
    g1_y = snap(min(cb_bottom.bottom, cf_bottom.bottom, ring.bottom) - 8.0)
    m1.gate(4.0, 6.0, g1_y - 1.8)
    canvas.stack(2, 5, m1_x + 3.5, g1_y - 0.5, m1_x + 6.5, g1_y + 2.5)
    canvas.metal(5, cb_bottom.right - 6.0, g1_y, m1_x + 6.5, g1_y + 2.0)
    canvas.metal(5, cb_bottom.right - 6.0, g1_y, cb_bottom.right - 2.0, cb_bottom.bottom + 0.5)

    # bias feed below the gate stack
    rb_x = m1_x + 5.0 - sizing.rb.w_um / 2
    rb_bottom, rb_top = resistor(canvas, "rhigh", sizing.rb, rb_x, g1_y - 2.5 - sizing.rb.l_um)
    centre = rb_top.center()
    canvas.metal(2, m1_x + 4.0, rb_top.bottom, m1_x + 6.0, g1_y - 1.8)
    canvas.box(VIA1, centre.x - 0.095, centre.y - 0.095, centre.x + 0.095, centre.y + 0.095)
    vb_bottom = rb_bottom.bottom - 4.0
    canvas.metal(1, rb_bottom.left, vb_bottom, rb_bottom.right, rb_bottom.top)
    canvas.label(1, "VB", rb_bottom.left, vb_bottom, rb_bottom.right, vb_bottom + 2.0)

    # output DC block under the output coil's second lead, growing away from M2
    nout = output_leads["LB"][1]
    cout_top, cout_bottom = mim(canvas, sizing.cout, nout.left - 2.0, CAP_TOP_Y - sizing.cout.l_um)
    canvas.metal(6, nout.left, cout_top.top - 2.0, nout.right, lead_top)

    # drain capacitor on M2's drain lead, growing away from the output DC block; its way down
    # to the rail runs between the drain lead and COUT, clear of M2's drain stack and gate exit
    if sizing.cdrain is not None:
        cdrain_top, cdrain_bottom = mim(canvas, sizing.cdrain, drain_lead.right + 2.0 - sizing.cdrain.w_um,
                                        CAP_TOP_Y - sizing.cdrain.l_um)
        way = db.DBox(drain_lead.right + 1.0, cdrain_bottom.bottom - 3.0, drain_lead.right + 3.0, cdrain_bottom.bottom)
        if way.right + 1.0 > cout_bottom.left:
            raise ValueError("the drain capacitor's way to VSS does not fit between the output coil's leads")
        canvas.metal(5, cdrain_bottom.right - 2.0, way.bottom, way.right, cdrain_bottom.bottom + 0.5)
        grounded.append(way)
    rfout = nout.center().x
    rfout_bottom = cout_bottom.bottom - 12.0
    canvas.metal(5, rfout - 2.0, rfout_bottom, rfout + 2.0, cout_bottom.bottom + 0.5)
    canvas.label(5, "RFOUT", rfout - 2.0, rfout_bottom, rfout + 2.0, rfout_bottom + 3.0)

    # feedback resistor beside the output DC block, fed from a tab of its top plate
    rf_x = cout_bottom.right + 4.0
    rf_right = rf_x + sizing.rf.w_um + 1.5
    tab_bottom = cout_top.top - 6.0
    rf_bottom, rf_top = resistor(canvas, "rppd", sizing.rf, rf_x, tab_bottom - 4.0 - sizing.rf.l_um)
    canvas.metal(6, cout_top.right - 2.0, tab_bottom, rf_right, tab_bottom + 4.0)
    canvas.stack(1, 6, rf_x - 1.0, rf_top.bottom, rf_right, tab_bottom + 4.0)
    canvas.stack(1, 4, rf_x - 1.0, rf_bottom.bottom - 4.0, rf_right, rf_bottom.top)

    # NRF on Metal4 back to the feedback DC block, under the gate stack and the bias feed
    nrf_y = snap(min(g1_y - 6.0, vb_bottom - 4.0, rf_bottom.bottom - 8.0))
    nrf_left = cf_bottom.left + 1.0
    canvas.metal(4, rf_x - 1.0, nrf_y, rf_x + 1.0, rf_bottom.bottom - 4.0)
    canvas.metal(4, nrf_left, nrf_y, rf_x + 1.0, nrf_y + 2.0)
    canvas.metal(4, nrf_left, nrf_y, nrf_left + 2.0, cf_bottom.bottom + 4.5)
    canvas.stack(4, 5, nrf_left, cf_bottom.bottom + 0.5, nrf_left + 4.0, cf_bottom.bottom + 4.5)

    # tap of the output coil to the series peaking coil
    tapout = output_leads["LC"][1]
    peaking = load_leads["LA"][1]
    canvas.metal(7, tapout.left, TAP_ROW_Y, tapout.right, lead_top)
    canvas.metal(7, tapout.left, TAP_ROW_Y, peaking.right, TAP_ROW_Y + 4.0)
    canvas.metal(6, peaking.left, TAP_ROW_Y, peaking.right, lead_top)
    canvas.cuts(6, peaking.left, TAP_ROW_Y, peaking.right, TAP_ROW_Y + 4.0)

    # decoupling row beside the feedback resistor
    supply = load_leads["LB"][1]
    bank = []
    for index in range(sizing.cdec.count):
        x = rf_right + 6.0 + index * (sizing.cdec.w_um + 6.0)
        bank.append(mim(canvas, sizing.cdec, x, TAP_ROW_Y - 4.0 - sizing.cdec.l_um))
    bank_left, bank_right = bank[0][1].left, bank[-1][1].right

    # bottom plates on a Metal5 bus, through the damping resistor
    damp_y = snap(bank[0][1].bottom - 8.0)
    canvas.metal(5, bank_left, damp_y, bank_right, damp_y + 3.0)
    for top_plate, bottom_plate in bank:
        canvas.metal(5, bottom_plate.left + 2.0, damp_y, bottom_plate.left + 6.0, bottom_plate.bottom + 0.5)
    damp_bottom, damp_top = resistor(canvas, "rppd", sizing.rdec, bank_left + 2.0, damp_y - 6.0 - sizing.rdec.l_um)
    canvas.stack(1, 5, damp_top.left, damp_top.bottom, damp_top.right, damp_y + 3.0)

    # undamped bypass capacitor right of the bank, its bottom plate straight to the rail
    bypass_top, bypass_bottom = mim(canvas, sizing.cbyp, bank_right + 6.0, TAP_ROW_Y - 4.0 - sizing.cbyp.l_um)
    grounded.append(strip_under(bypass_bottom))

    # VSS rail of substrate ties along the bottom
    rail_y = snap(min(nrf_y, damp_bottom.bottom, vb_bottom, rfout_bottom) - 8.0)
    rail_left = snap(min([ring.left - 1.0] + [strip.left - 1.0 for strip in grounded]))
    if autotransformer:
        ground = input_leads["LA"][1]
        rail_left = snap(min(rail_left, ground.left - 2.0))
    ptap(canvas, rail_left, rail_y, snap(bypass_bottom.right + 2.0 - rail_left), 2.0)
    # M1's source current returns this way, so the strap is stacked three metals high
    canvas.stack(1, 3, ring.left - 3.0, rail_y + 1.0, ring.left + 1.0, ring.bottom + 0.5)
    canvas.metal(1, damp_bottom.left, rail_y + 1.0, damp_bottom.right, damp_bottom.top)
    canvas.label(1, "VSS", rail_left + 0.5, rail_y + 0.3, rail_left + 3.0, rail_y + 1.7)

    # input coil's far end and the small capacitors' bottom plates down to the rail
    if autotransformer:
        canvas.metal(6, ground.left, rail_y, ground.right, lead_top)
        canvas.stack(1, 6, ground.left, rail_y, ground.right, rail_y + 2.0)
    for strip in grounded:
        canvas.metal(5, strip.left, rail_y, strip.right, strip.bottom + 0.5)
        canvas.stack(1, 5, strip.left, rail_y, strip.right, rail_y + 2.0)

    # VDD bus on TopMetal2: peaking coil, every decoupling capacitor and M2's gate
    bus_bottom, bus_top = rail_y - 10.0, rail_y - 5.0
    bus_right = max(supply.right, bypass_top.center().x + 2.5)
    canvas.metal(7, m2_x + 2.5, bus_bottom, bus_right, bus_top)
    canvas.metal(6, supply.left, bus_bottom, supply.right, lead_top)
    canvas.cuts(6, supply.left, bus_bottom, supply.right, bus_top)
    canvas.label(6, "VDD", supply.left, bus_top + 2.0, supply.right, bus_top + 5.0)
    for top_plate, bottom_plate in bank + [(bypass_top, bypass_bottom)]:
        centre = top_plate.center().x
        canvas.metal(6, centre - 2.5, bus_bottom, centre + 2.5, top_plate.bottom + 1.0)
        canvas.cuts(6, centre - 2.5, bus_bottom, centre + 2.5, bus_top)
    m2.gate(3.0, 5.0, bus_bottom)
    canvas.stack(2, 7, m2_x + 2.5, bus_bottom, m2_x + 5.5, bus_top)

    return canvas
