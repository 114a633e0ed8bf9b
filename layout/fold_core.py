import klayout.db as db

# DEVICE SIZES
SIZE = {
    'cin': {'w': '48u', 'l': '48u'},
    'c2': {'w': '26u', 'l': '26u'},
    'tuning': {'w': '7u', 'l': '14u'},
    'gm_n': {'w': '50u', 'l': '0.3u', 'ng': '20'},
    'gm_p': {'w': '140u', 'l': '0.3u', 'ng': '20'},
    'gm_r': {'w': '0.5u', 'l': '23.11u', 'b': '7', 'ps': '0.18u'},  # 190 um folded in eight; same leff as the straight bar
    'switch': {'w': '5u', 'l': '0.13u', 'ng': '2'},
    'header': {'w': '600u', 'l': '0.3u', 'ng': '60'},  # each half
    'diode': {'w': '45u', 'l': '0.3u', 'ng': '5'},
    'copy': {'w': '4u', 'l': '2u', 'ng': '1'},
    'supply_cap': {'w': '30u', 'l': '30u'},  # each half
}
COPIES = 3

# QUAD ROW
# Each switch has one unit on either side of the centre line.
ROW = [  # unit, source node, gate, IF node
    ('dum1', None, None, None),
    ('a1', 'yp', 'lop', 'ifp'),
    ('b1', 'yp', 'lon', 'ifn'),
    ('c1', 'yn', 'lop', 'ifn'),
    ('d1', 'yn', 'lon', 'ifp'),
    ('d2', 'yn', 'lon', 'ifp'),
    ('c2', 'yn', 'lop', 'ifn'),
    ('b2', 'yp', 'lon', 'ifn'),
    ('a2', 'yp', 'lop', 'ifp'),
    ('dum2', None, None, None),
]
PITCH = 2.0  # unit pitch in the quad row
BUS = {'lop': 3.8, 'lon': 4.6, 'ifp': -1.0, 'yp': -1.8, 'yn': -2.6, 'ifn': -3.4}  # M2 buses against the row's active
RAIL = 1.2

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
LAYER = {name: layout.layer(number, 0) for name, number in
         [('poly', 5), ('m1', 8), ('m2', 10), ('nwell', 31), ('m5', 67), ('tm1', 126)]}
TEXT = {'m1': 8, 'm2': 10, 'tm1': 126}


def pcell(name, params):
    return layout.create_cell(name, 'SG13_dev', params)


def place(parent, cell, x, y, mirror=False):
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x, y)))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, bottom, top, count=1, rows=None):
    place(cell, pcell('via_stack', {'b_layer': bottom, 't_layer': top, 'vn_columns': count, 'vn_rows': rows or count}), x, y)


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


def label(cell, layer, name, x, y):
    cell.shapes(layout.layer(TEXT[layer], 25)).insert(db.DText(name, x, y))


# DEVICES
cin, c2 = pcell('cmim', SIZE['cin']), pcell('cmim', SIZE['c2'])
supply_cap, tuning = pcell('cmim', SIZE['supply_cap']), pcell('cmim', SIZE['tuning'])
nmos, pmos, resistor = pcell('nmos', SIZE['gm_n']), pcell('pmos', SIZE['gm_p']), pcell('rppd', SIZE['gm_r'])
header, diode, copy = pcell('pmos', SIZE['header']), pcell('pmos', SIZE['diode']), pcell('nmos', SIZE['copy'])
n_act, p_act = boxes(nmos, (1, 0))[0], boxes(pmos, (1, 0))[0]
n_strips, p_strips = boxes(nmos, (8, 0)), boxes(pmos, (8, 0))
fingers = boxes(nmos, (5, 0))
pads = boxes(resistor, (8, 0))
cin_box, c2_box, supply_box = cin.dbbox(), c2.dbbox(), supply_cap.dbbox()
supply_plate, tuning_plate = boxes(supply_cap, (126, 0))[0], boxes(tuning, (126, 0))[0]
head_act, head_strips, head_fingers = boxes(header, (1, 0))[0], boxes(header, (8, 0)), boxes(header, (5, 0))
diode_act, diode_strips, diode_fingers = boxes(diode, (1, 0))[0], boxes(diode, (8, 0)), boxes(diode, (5, 0))
copy_act, copy_strips, copy_fingers = boxes(copy, (1, 0))[0], boxes(copy, (8, 0)), boxes(copy, (5, 0))

# HEIGHTS
# The inverters and capacitors sit on the vss rail, the header row above them all under the
# vdd rail, and the copies under the header's gate bar on the centre line.
y_n = 2.0  # NMOS active bottom
y_gap = y_n + n_act.height()
y_p = y_gap + 1.6
y_gate, y_drain = y_gap + 0.45, y_gap + 1.0
y_vgm = y_p + p_act.top + 0.6  # inverter sources and well
y_cin = 2.0 - cin_box.bottom
y_c2 = y_drain - 2.5
y_supply = y_c2
y_tuning = 13.0
tuning_top = y_tuning + tuning.dbbox().top
y_head = max(y_cin + cin_box.top, y_supply + supply_box.top, tuning_top + 2.4 + copy_act.height()) + 1.2
y_copy = y_head - 1.2 - copy_act.height()
y_copy_tap = y_copy - 1.75
y_hgate = y_head - 0.45
y_bus = y_head + head_act.center().y  # vgm bus over the header drains
y_head_tap = y_head + head_act.top + 0.8
HEIGHT = y_head_tap + RAIL - 0.1

# ONE SIDE: CIN, TRANSCONDUCTOR, SUPPLY CAPACITOR, C2, HEADER HALF
side = layout.create_cell('fold_side')
x_cin = 0.6
place(side, cin, x_cin, y_cin)
x_inp = x_cin + cin_box.right + 1.0
x_res = x_inp + 1.4
place(side, resistor, x_res, y_drain - pads[0].center().y)
x_inv = x_res + resistor.dbbox().right + 2.4
place(side, nmos, x_inv, y_n)
place(side, pmos, x_inv, y_p)

# input on Metal2, from the Cin bottom plate to the gates and the resistor
rect(side, 'm5', x_cin + cin_box.right - 0.1, y_gate - 0.35, x_inp + 0.4, y_gate + 0.35)
via(side, x_inp, y_gate, 'Metal2', 'Metal5', 2)
x_a = x_res + pads[0].center().x
via(side, x_a, y_drain, 'Metal1', 'Metal2')
rect(side, 'm2', x_inp, y_gate - 0.15, x_inv - 0.6, y_gate + 0.15)
rect(side, 'm2', x_a - 0.15, y_gate - 0.15, x_a + 0.15, y_drain)
rect(side, 'poly', x_inv - 0.9, y_gap + 0.25, x_inv + fingers[-1].right, y_gap + 0.65)
for finger in fingers:
    rect(side, 'poly', x_inv + finger.left, y_gap, x_inv + finger.right, y_p)
via(side, x_inv - 0.6, y_gate, 'GatPoly', 'Metal1')
rect(side, 'm1', x_inv - 0.8, y_gate - 0.15, x_inv - 0.4, y_gate + 0.15)
via(side, x_inv - 0.6, y_gate, 'Metal1', 'Metal2')

# drains and the resistor on Metal1; NMOS sources to vss, PMOS sources to the vgm bar
x_out = x_inv + n_act.right + 3.0
rect(side, 'm1', x_res + pads[-1].left, y_drain - 0.15, x_out, y_drain + 0.15)
for number, (low, high) in enumerate(zip(n_strips, p_strips)):
    if number % 2:
        rect(side, 'm1', x_inv + low.left, y_gap - 0.1, x_inv + low.right, y_p + 0.1)
    else:
        rect(side, 'm1', x_inv + low.left, RAIL - 0.2, x_inv + low.right, y_n + 0.1)
        rect(side, 'm1', x_inv + high.left, y_p + p_act.top - 0.1, x_inv + high.right, y_vgm + 0.2)

# well tap on vgm
ntap = pcell('ntap1', {'w': '1u', 'l': '1u'})
x_ntap, y_ntap = x_inv + p_act.right + 0.8, y_p + p_act.center().y - 0.5
place(side, ntap, x_ntap, y_ntap)
# The well reaches 1 um past the tap, so the tap's buried layer lies inside the one the deck derives.
well = pmos.dbbox().moved(x_inv, y_p) + ntap.dbbox().moved(x_ntap, y_ntap).enlarged(1.0, 0)
rect(side, 'nwell', well.left, well.bottom, well.right, well.top)
rect(side, 'm1', x_ntap + 0.1, y_ntap + 0.5, x_ntap + 0.9, y_vgm + 0.2)
rect(side, 'm1', x_inv + p_strips[0].left, y_vgm - 0.2, x_ntap + 0.9, y_vgm + 0.2)
place(side, pcell('ptap1', {'w': '%gu' % n_act.width(), 'l': '0.8u'}), x_inv, 0.2)

# supply capacitor, top plate on vgm over the inverter, bottom plate down to the vss rail
x_supply = x_out + 1.0 - supply_box.left
place(side, supply_cap, x_supply, y_supply)
via(side, x_ntap + 0.5, y_vgm, 'Metal1', 'TopMetal1', 2)
rect(side, 'tm1', x_ntap - 0.32, y_vgm - 0.82, x_supply + supply_plate.left + 1.0, y_vgm + 0.82)
rect(side, 'm5', x_supply + supply_box.left + 1.0, RAIL / 2 - 0.31, x_supply + supply_box.right - 1.0, y_supply + supply_box.bottom + 0.1)
for share in (0.2, 0.5, 0.8):
    via(side, x_supply + supply_box.left + share * supply_box.width(), RAIL / 2, 'Metal1', 'Metal5', 2)

# output under the supply capacitor on Metal2, up to the C2 top plate between the two capacitors
x_xp = x_supply + supply_box.right + 1.5
x_c2 = x_xp + 1.5 - c2_box.left
via(side, x_out, y_drain, 'Metal1', 'Metal2')
rect(side, 'm2', x_out, y_drain - 0.15, x_xp, y_drain + 0.15)
via(side, x_xp, y_drain, 'Metal2', 'TopMetal1', 2)
place(side, c2, x_c2, y_c2)
rect(side, 'tm1', x_xp - 0.82, y_drain - 0.82, x_c2 + 1.0, y_drain + 0.82)
side_right = x_c2 + c2_box.right
middle = side_right + 1.5 + (len(ROW) * PITCH) / 2 + 1.0
width = 2 * middle

# header half across the top, drains on the vgm bus over its active, sources up to the vdd rail
x_head = middle - diode.dbbox().width() / 2 - 1.0 - header.dbbox().right
place(side, header, x_head, y_head)
for number, strip in enumerate(head_strips):
    if number % 2:
        via(side, x_head + strip.center().x, y_bus, 'Metal1', 'Metal2', 1, 2)
    else:
        rect(side, 'm1', x_head + strip.left, y_head + head_act.top - 0.1, x_head + strip.right, y_head_tap + 0.5)
for finger in head_fingers:
    rect(side, 'poly', x_head + finger.left, y_head - 0.65, x_head + finger.right, y_head)
rect(side, 'poly', x_head + head_fingers[0].left - 0.9, y_head - 0.65, middle, y_head - 0.25)
rect(side, 'm1', x_head + head_fingers[0].left - 0.8, y_hgate - 0.15, middle, y_hgate + 0.15)
for x in (x_head + head_fingers[0].left - 0.6, x_head + header.dbbox().right + 0.5):
    via(side, x, y_hgate, 'GatPoly', 'Metal1')
head_tap = pcell('ntap1', {'w': '%gu' % head_act.width(), 'l': '1u'})
place(side, head_tap, x_head + head_act.left, y_head_tap)
well = header.dbbox().moved(x_head, y_head) + head_tap.dbbox().moved(x_head + head_act.left, y_head_tap).enlarged(1.0, 0)
rect(side, 'nwell', well.left, well.bottom, middle, well.top)

# vgm from the supply capacitor's top plate up to the bus, which runs on across the diode
x_riser = x_supply + supply_plate.right - 1.0
rect(side, 'tm1', x_riser - 0.82, y_supply + supply_plate.top - 1.0, x_riser + 0.82, y_bus)
via(side, x_riser, y_bus, 'Metal2', 'TopMetal1', 2)
rect(side, 'm2', min(x_riser - 0.35, x_head + head_act.left), y_bus - 0.5, middle, y_bus + 0.5)

# TOP CELL
top = layout.create_cell('fold_core')
place(top, side, 0, 0)
place(top, side, width, 0, mirror=True)
rect(top, 'm1', 0, 0, width, RAIL)
rect(top, 'm1', 0, HEIGHT - RAIL, width, HEIGHT)

# QUAD
switch = pcell('nmos', SIZE['switch'])
act, strips, gates = boxes(switch, (1, 0))[0], boxes(switch, (8, 0)), boxes(switch, (5, 0))
x_row = middle - ((len(ROW) - 1) * PITCH + act.width()) / 2
y_row = 6.0
inner = (x_row + PITCH - 0.2, x_row + (len(ROW) - 2) * PITCH + act.width() + 0.2)
x_y = {'yp': side_right + 0.9, 'yn': width - side_right - 0.9}  # C2 bottom plates down to the buses
for net in BUS:
    left, right = inner
    if net in x_y:
        left, right = min(left, x_y[net]), max(right, x_y[net])
        edge = side_right - 0.7 if net == 'yp' else width - side_right + 0.7
        rect(top, 'm5', edge, y_row + BUS[net] - 0.3, x_y[net], y_row + BUS[net] + 0.3)
        via(top, x_y[net], y_row + BUS[net], 'Metal2', 'Metal5', 2)
    rect(top, 'm2', left, y_row + BUS[net] - 0.2, right, y_row + BUS[net] + 0.2)
    label(top, 'm2', net, left + 0.6 if net.endswith('p') else right - 0.6, y_row + BUS[net])

for number, (unit, source, gate, drain) in enumerate(ROW):
    x = x_row + number * PITCH
    place(top, switch, x, y_row)
    x_gate, y_contact = x + act.center().x, y_row + act.top + 0.38
    rect(top, 'poly', x + gates[0].left, y_row + act.top + 0.1, x + gates[-1].right, y_row + act.top + 0.55)
    via(top, x_gate, y_contact, 'GatPoly', 'Metal1')
    place(top, pcell('ptap1', {'w': '%gu' % act.width(), 'l': '0.8u'}), x, 0.2)
    if gate is None:  # dummy, every terminal on vss
        rect(top, 'm1', x + strips[0].left, RAIL - 0.2, x + strips[-1].right, y_row + 0.1)
        rect(top, 'm1', x_gate - 0.13, y_row + act.top - 0.1, x_gate + 0.13, y_contact + 0.08)
        continue
    # Every riser and every strip crosses the whole stack of buses, so each net of a pair sees the same crossings.
    rect(top, 'm1', x_gate - 0.13, y_contact - 0.08, x_gate + 0.13, y_row + max(BUS.values()))
    via(top, x_gate, y_row + BUS[gate], 'Metal1', 'Metal2')
    for index, strip in enumerate(strips):
        net = source if index % 2 else drain
        rect(top, 'm1', x + strip.left, y_row + 0.1, x + strip.right, y_row + min(BUS.values()))
        via(top, x + strip.center().x, y_row + BUS[net], 'Metal1', 'Metal2')

# TUNING CAPACITORS
# Bottom plates on yp and yn, dropped onto the bus ends beside C2; top plates joined on the
# centre line and taken down to the vss rail and up to the copies' tap.
x_tuning = side_right + 1.2
for net, x in (('yp', x_tuning), ('yn', width - x_tuning - tuning.dbbox().left - tuning.dbbox().right)):
    place(top, tuning, x, y_tuning)
    rect(top, 'm5', x_y[net] - 0.3, y_row + BUS[net], x_y[net] + 0.3, y_tuning)
x_plate = x_tuning + tuning_plate.right - 1.0
rect(top, 'tm1', x_plate, y_tuning + tuning_plate.bottom, width - x_plate, y_tuning + tuning_plate.top)
rect(top, 'tm1', middle - 1.0, RAIL / 2 - 1.0, middle + 1.0, y_copy_tap + 0.4)
via(top, middle, RAIL / 2, 'Metal1', 'TopMetal1', 2)

# DIODE
# On the centre line between the header halves, in their well; drains down to the gate strap.
x_diode = middle - diode.dbbox().center().x
place(top, diode, x_diode, y_head)
for number, strip in enumerate(diode_strips):
    if number % 2:
        rect(top, 'm1', x_diode + strip.left, y_hgate, x_diode + strip.right, y_head + 0.1)
    else:
        rect(top, 'm1', x_diode + strip.left, y_head + diode_act.top - 0.1, x_diode + strip.right, y_head_tap + 0.5)
for finger in diode_fingers:
    rect(top, 'poly', x_diode + finger.left, y_head - 0.65, x_diode + finger.right, y_head)

# COPIES
# A row under the diode, mirrored about the centre line: drains up to hgate, sources down to
# their tap, gates on one bar brought out as nbias at both ends.
copy_box = copy.dbbox()
copy_pitch = copy_box.width() + 1.0
row_left = middle - (COPIES * copy_pitch - 1.0) / 2
row_right = width - row_left
for number in range(COPIES):
    x = row_left + number * copy_pitch
    mirror = number < COPIES // 2
    place(top, copy, x + copy_box.left + copy_box.right if mirror else x, y_copy, mirror)
    shift = (lambda u, x=x: x + copy_box.left + copy_box.right - u) if mirror else (lambda u, x=x: x + u)
    for index, strip in enumerate(copy_strips):
        if index % 2:
            rect(top, 'm1', shift(strip.left), y_copy + copy_act.top - 0.1, shift(strip.right), y_hgate)
        else:
            rect(top, 'm1', shift(strip.left), y_copy_tap + 0.4, shift(strip.right), y_copy + 0.1)
    for finger in copy_fingers:
        rect(top, 'poly', shift(finger.left), y_copy - 0.65, shift(finger.right), y_copy)
rect(top, 'poly', row_left - 1.0, y_copy - 0.65, row_right + 1.0, y_copy - 0.25)
for x in (row_left - 0.6, row_right + 0.6):
    via(top, x, y_copy - 0.45, 'GatPoly', 'Metal1')
    rect(top, 'm1', x - 0.2, y_copy - 0.6, x + 0.2, y_copy - 0.3)
    via(top, x, y_copy - 0.45, 'Metal1', 'Metal2')
    rect(top, 'm2', x - 0.3, y_copy - 0.6, x + 0.3, y_copy - 0.3)
place(top, pcell('ptap1', {'w': '%gu' % round(row_right - row_left, 3), 'l': '0.8u'}), row_left, y_copy_tap)
via(top, middle, y_copy_tap + 0.4, 'Metal1', 'TopMetal1', 2)

# PORTS AND PROBED NETS
for net, sign in (('rfp', -1), ('rfn', 1)):
    label(top, 'tm1', net, middle + sign * (middle - x_cin - cin_box.center().x), y_cin + cin_box.center().y)
label(top, 'm1', 'vss', middle, RAIL / 2)
label(top, 'm1', 'vdd', middle, HEIGHT - RAIL / 2)
label(top, 'm2', 'nbias', row_right + 0.6, y_copy - 0.45)
label(top, 'm2', 'vgm', middle, y_bus)
label(top, 'm1', 'hgate', middle, y_hgate)

layout.write('build/gds/fold_core.gds')


# PICTURE
# klayout -zz -rd picture=doc/layout.png -r layout/fold_core.py
if 'picture' in globals():
    import os
    import klayout.lay as lay
    # the whole core above; below at twice the size, the rfp side's transconductor with the quad,
    # and the clamp's centre with the copies, the diode and the inner ends of the header
    sheet = layout.create_cell('sheet')
    sheet.insert(db.DCellInstArray(top.cell_index(), db.DTrans(0, 0)))
    x_sheet = 0.0
    for window in (db.DBox(x_inv - 2.0, 0, middle + 12.0, 15.0), db.DBox(middle - 16.0, y_copy_tap - 1.0, middle + 16.0, HEIGHT)):
        detail = layout.clip(top.cell_index(), window)
        sheet.insert(db.DCellInstArray(detail, db.DCplxTrans(2.0, 0, False, x_sheet - 2.0 * window.left, -4.0 - 2.0 * window.top)))
        x_sheet += 2.0 * window.width() + 6.0
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.select_cell(sheet.cell_index(), 0)
    view.load_layer_props(os.path.expandvars('$KLAYOUT_PATH/tech/sg13g2.lyp'))
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1600, 700)
