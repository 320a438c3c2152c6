# Picture of a drawn cell: klayout -zz -r scripts/layout_png.py -rd cell=ota2 -rd gds=... -rd png=...
import pya

# layers shown, bottom first: (layer, datatype, colour, dither pattern)
SHOWN = [
    (64, 20, 0x8080ff, 0, "nwell"),
    (65, 20, 0x00a000, 0, "diffusion"),
    (65, 44, 0x00a000, 0, "tap"),
    (66, 20, 0xff2020, 0, "poly"),
    (67, 20, 0xb060ff, 1, "locali"),
    (68, 20, 0x3070ff, 1, "metal1"),
    (69, 20, 0xff60c0, 1, "metal2"),
    (70, 20, 0x20c0c0, 1, "metal3"),
    (89, 44, 0xe0a000, 5, "mimcap"),
    (71, 20, 0x909000, 5, "metal4"),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.clear_layers()
for layer, datatype, colour, pattern, name in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    raise SystemExit(f"layout_png: no cell {cell} in {gds}")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_box(top.dbbox().enlarged(1.0, 1.0))
view.save_image(png, 900, 760)
print(f"layout_png: {png}")
