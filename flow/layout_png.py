import pya

# Metals of the ASAP7 GDS (layer/0) and the colours they are drawn in; everything else is hidden: the
# wells, fins and gates of 35,000 cells are a grey blur at this size, and the platform's colours are pale.
metal = {19: 0x3060ff, 20: 0xe03030, 30: 0x20a040, 40: 0xff9900, 50: 0x9040c0, 60: 0x00b0c0,
         70: 0xc0a000, 80: 0x808080, 90: 0x404040}

view = pya.LayoutView()
view.load_layout(gds, 0)                    # gds, lyp and png come from klayout's -rd
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    q = p.dup()
    q.visible = p.source_datatype == 0 and p.source_layer in metal
    if q.visible:
        q.fill_color = metal[p.source_layer]
        q.frame_color = metal[p.source_layer]
    view.set_layer_properties(it, q)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
