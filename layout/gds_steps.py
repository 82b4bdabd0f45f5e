# Run with klayout -zz -r layout/gds_steps.py -rd step=npn|marks -rd source=... -rd target=...
import pya

step = globals().get("step")
source = globals().get("source")
target = globals().get("target")


def npn_cells(target):
    """The kit's npn13G2 PCell as plain cells, because Magic's own npn generator is refused by the deck."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    for emitters in (10, 1):
        variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
        static = layout.convert_cell_to_static(variant.cell_index())
        layout.cell(static).name = f"npn13G2_{emitters}"
    layout.cleanup()
    layout.write(target)


def resistor_marks(source, target):
    """Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so LVS would see no resistor."""
    layout = pya.Layout()
    layout.read(source)
    poly = layout.layer(5, 0)
    extblock = layout.layer(111, 0)
    nsd = layout.layer(7, 0)
    for cell in layout.each_cell():
        if cell.name.startswith(("rppd", "rhigh")):
            mark = cell.bbox_per_layer(poly).enlarged(200, 180)
            cell.shapes(extblock).insert(mark)
            if cell.name.startswith("rhigh"):
                cell.shapes(nsd).insert(mark)
    layout.write(target)


if step == "npn":
    npn_cells(target)
elif step == "marks":
    resistor_marks(source, target)
else:
    raise RuntimeError(f"unknown step {step!r}")
