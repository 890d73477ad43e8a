# Render the drawn core to doc/ducat_core_layout.png with KLayout, headless
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "ducat_core.gds")
png = os.path.join(root, "doc", "ducat_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run the layout script first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Background layers and markers only clutter a small picture
hidden = ("areaid", "pr", "boundary", "prBoundary", "text", "label", "pin")
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if any(word in node.name.lower() for word in hidden):
        node.visible = False
    it.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
height = 1000
view.save_image(png, round(height * box.width() / box.height()) + 20, height)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
