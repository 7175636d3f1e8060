# Adds the resistor marker layers that Magic leaves out of its GDS: EXTBlock (111/0) over
# every rppd and rhigh, and nSD (7/0) over every rhigh, both drawn as the bar's pSD.
# Run as: klayout -b -r layout/resistor_marks.py -rd input=IN.gds -rd output=OUT.gds
import pya

PSD, POLYRES = (14, 0), (128, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)

layout = pya.Layout()
layout.read(input)
psd, polyres = layout.layer(*PSD), layout.layer(*POLYRES)
extblock, nsd = layout.layer(*EXTBLOCK), layout.layer(*NSD)

marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    if cell.shapes(polyres).is_empty() or cell.shapes(psd).is_empty():
        raise SystemExit(f"resistor cell {cell.name} has no PolyRes or pSD")
    region = pya.Region(cell.shapes(psd))
    cell.shapes(extblock).insert(region)
    if kind == "rhigh":
        cell.shapes(nsd).insert(region)
    marked += 1

if marked == 0:
    raise SystemExit("no resistor cells found")
layout.write(output)
