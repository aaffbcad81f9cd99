# ----------------------------------------------------------------------------
# plot_layout.py
# PNG of a drawn cell from its GDS, through KLayout
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tools/plot_layout.py -rd gds=GDS -rd png=PNG [-rd box=x1,y1,x2,y2] [-rd size=W,H]
import pya

gds = globals().get("gds", "build/layout/cdac.gds")
png = globals().get("png", "build/layout/cdac.png")
width, height = (int(value) for value in globals().get("size", "900,900").split(","))

# ---------------------------------------------------------------- layers shown
LAYERS = [
    ("nwell", 64, 20, "#8080ff", 1),
    ("diff", 65, 20, "#40c040", 2),
    ("poly", 66, 20, "#ff4040", 2),
    ("li", 67, 20, "#c080ff", 3),
    ("metal1", 68, 20, "#4060ff", 3),
    ("metal2", 69, 20, "#e0a000", 3),
    ("metal3", 70, 20, "#00a0a0", 3),
    ("capm", 89, 44, "#a0a0a0", 1),
    ("metal4", 71, 20, "#ff60ff", 3),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for name, number, datatype, colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.remove_unused_layers()
if "box" in globals():
    x1, y1, x2, y2 = (float(value) for value in box.split(","))
    view.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}")
