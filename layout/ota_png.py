# ----------------------------------------------------------------------------
# ota_png.py   picture of the drawn OTA for the documents
# ----------------------------------------------------------------------------
# klayout -zz -r layout/ota_png.py -rd gds=GDS -rd png=PNG

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 1600, 640)
