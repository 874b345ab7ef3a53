import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(png, 450, 900)
