"""Datasheet picture of the drawn pg_integrator: reads build/layout/pg_integrator.gds with KLayout's
Python module and writes doc/plots/pg_integrator_layout.png (run by `make layout-plot`)."""
import sys
import klayout.db as db
import klayout.lay as lay

gds = "build/layout/pg_integrator.gds"
png = "doc/plots/pg_integrator_layout.png"
# sky130 GDS layers drawn, bottom up: nwell, diff, poly, li, met1..met4, capm
layers = [((64, 20), "#c8c8ff"), ((65, 20), "#40c040"), ((66, 20), "#d04040"), ((67, 20), "#a060c0"),
          ((68, 20), "#4060ff"), ((69, 20), "#ff60ff"), ((70, 20), "#40c0c0"), ((71, 20), "#e0a000"),
          ((89, 44), "#ff8000")]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
for (layer, datatype), colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 560)
print(f"wrote {png}")
