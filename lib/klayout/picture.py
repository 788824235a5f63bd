# klayout -b -r picture.py -rd lyp=sky130A.lyp -rd list=PICTURES.txt [-rd ppu=PIXELS_PER_UM]
#   PICTURES.txt: one picture a line, "GDS PNG [PINS]"
# A picture of a cell for its datasheet (lib/hulvet/datasheet.tcl, make pictures):
# the kit's layer colours and stipples (its .lyp), only the layers a reader of a
# standard cell looks at, so that the picture stays small and readable at 1:1:
# nwell, diff, tap, poly, licon, li1, mcon, met1 with the rails' labels (and via,
# met2..met4 for a block). PINS: lines "NAME X Y" (um, the cell's record): a cross
# and the pin's name at each li1 grid point, drawn on a layer of the picture only
# (never in the GDS). The image is ppu pixels per um plus a fixed margin, so every
# cell is drawn at one scale. One KLayout process draws the whole list.
import pya

try:
    ppu = float(ppu)
except NameError:
    ppu = 120.0

# the layers shown (GDS layer/datatype); every other layer of the .lyp is hidden
SHOWN = ["235/4", "64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44",
         "68/20", "68/44", "68/5", "69/20", "69/44", "70/20", "70/44", "71/20"]
PIN_LAYER = (255, 0)
LABEL_LAYER = (255, 1)
# li1 in the kit's .lyp is a pale stipple that vanishes on white: its outline is
# drawn in the kit's li1.pin colour so the pin layer reads at 1:1
OUTLINE = {"67/20": 0xbf4026}
# font 3 (sans): about 9 x 14 pixels a character
CHAR_PX, TEXT_PX = 9.5, 17.0
MARGIN_UM = 0.25


def read_pins(path):
    marks = []
    if path:
        with open(path) as f:
            for line in f:
                w = line.split()
                if len(w) == 3:
                    marks.append((w[0], float(w[1]), float(w[2])))
    return marks


def draw(gds, png, pins):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    marks = read_pins(pins)
    if marks:
        li = layout.layer(PIN_LAYER[0], PIN_LAYER[1])
        arm, half = 0.08, 0.006
        lb = layout.layer(LABEL_LAYER[0], LABEL_LAYER[1])
        for name, x, y in marks:
            # a cross of two thin bars, the name on a white label above and right of the point
            top.shapes(li).insert(pya.DBox(x - arm, y - half, x + arm, y + half))
            top.shapes(li).insert(pya.DBox(x - half, y - arm, x + half, y + arm))
            tx, ty = x + 0.04, y + 0.04
            top.shapes(lb).insert(pya.DBox(tx - 2.0 / ppu, ty - 3.0 / ppu, tx + (CHAR_PX * len(name) + 4.0) / ppu, ty + TEXT_PX / ppu))
            top.shapes(li).insert(pya.DText(name, pya.DTrans(pya.DVector(tx, ty))))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "3")
    view.set_config("apply-text-trans", "false")
    view.set_config("text-color", "#000000")
    view.load_layer_props(lyp)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        src = "%d/%d" % (p.source_layer, p.source_datatype)
        if src not in SHOWN:
            p.visible = False
        elif src in OUTLINE:
            p.frame_color = OUTLINE[src]
        it.next()
    if marks:
        lp = pya.LayerPropertiesNode()
        lp.source = "%d/%d@1" % LABEL_LAYER
        lp.name = "pin name labels"
        lp.fill_color = 0xffffff
        lp.frame_color = 0x000000
        lp.dither_pattern = 0
        view.insert_layer(view.end_layers(), lp)
        lp = pya.LayerPropertiesNode()
        lp.source = "%d/%d@1" % PIN_LAYER
        lp.name = "pins of the record"
        lp.fill_color = 0x000000
        lp.frame_color = 0x000000
        lp.dither_pattern = 0
        view.insert_layer(view.end_layers(), lp)
    m = MARGIN_UM
    view.zoom_box(pya.DBox(box.left - m, box.bottom - m, box.right + m, box.top + m))
    view.save_image(png, int(round((box.width() + 2 * m) * ppu)), int(round((box.height() + 2 * m) * ppu)))


with open(list) as f:
    for line in f:
        w = line.split()
        if w:
            draw(w[0], w[1], w[2] if len(w) > 2 else "")
