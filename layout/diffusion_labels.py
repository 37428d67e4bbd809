# ---------------------------------------------------------------------------
# diffusion_labels.py  Move diffusion net names onto the drawing layer
# ---------------------------------------------------------------------------
# Magic writes a label on diffusion as text on 65/6, and the kit's GDS
# input attaches such text to no shape, so the labelled islands would come
# back with position names. Text on 65/20 attaches to the island.
# Run as: klayout -b -r layout/diffusion_labels.py -rd source=RAW -rd target=GDS

import klayout.db as db

source = globals().get("source")
target = globals().get("target")
if not source or not target:
    raise SystemExit("diffusion_labels.py: give -rd source=FILE -rd target=FILE")

layout = db.Layout()
layout.read(source)
label_layer = layout.layer(65, 6)
drawing_layer = layout.layer(65, 20)
moved = 0
for cell in layout.each_cell():
    for shape in list(cell.shapes(label_layer).each()):
        if shape.is_text():
            cell.shapes(drawing_layer).insert(shape.text)
            shape.delete()
            moved += 1
if moved == 0:
    raise SystemExit(f"diffusion_labels.py: {source} has no diffusion label")
layout.write(target)
print(f"diffusion labels moved = {moved}")
