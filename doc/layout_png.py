# Renders doc/layout.png (generated, committed) from build/layout/harvester_core.gds; run after make layout
import sys
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else "build/layout/harvester_core.gds")
view.max_hier()
view.zoom_fit()
view.save_image("doc/layout.png", 400, 900)
