import pya

# klayout -rd gds=... -rd png=... sets these; several GDS, separated by commas, are drawn side by
# side at one scale
GDS = globals().get('gds', 'build/layout/integrator.gds').split(',')
PNG = globals().get('png', 'doc/integrator_layout.png')
WIDTH, HEIGHT = 640, 860
ROW_HEIGHT = 520          # pixels of a picture of several layouts
GAP = 10.0                # um between them

# LAYERS as source, colour and stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ('31/0', 0xd8d8a0, 1),    # NWell
    ('1/0', 0x30a030, 0),     # Activ
    ('14/0', 0xc0a000, 1),    # pSD
    ('5/0', 0xd03030, 0),     # GatPoly
    ('8/0', 0x3050ff, 9),     # Metal1
    ('10/0', 0xe060e0, 10),   # Metal2
    ('30/0', 0x20b0b0, 11),   # Metal3
    ('50/0', 0xff8000, 12),   # Metal4
    ('67/0', 0x806040, 13),   # Metal5
    ('36/0', 0x404040, 3),    # MIM
    ('126/0', 0x9090ff, 14),  # TopMetal1
]

view = pya.LayoutView()
if len(GDS) == 1:
    view.load_layout(GDS[0], False)
else:
    layout = pya.Layout()
    figure = layout.create_cell('figure')
    x = 0.0
    for path in GDS:
        part = pya.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        bounds = cell.dbbox()
        figure.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - bounds.left, -bounds.bottom)))
        x += bounds.width() + GAP
    bounds = figure.dbbox()
    HEIGHT = ROW_HEIGHT
    WIDTH = int(HEIGHT * bounds.width() / bounds.height() * 1.05)
    view.show_layout(layout, False)
view.max_hier()
view.clear_layers()
for source, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = source
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = stipple
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, pya.DBox(), False)
print('wrote %s' % PNG)
