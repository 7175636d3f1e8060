import pya

PSD, POLYRES = (14, 0), (128, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)

layout = pya.Layout()
layout.read(input)
psd, polyres = layout.layer(*PSD), layout.layer(*POLYRES)
extblock, nsd = layout.layer(*EXTBLOCK), layout.layer(*NSD)

# Magic's GDS has no EXTBlock over rppd and rhigh bars, and no nSD over rhigh, so neither
# the deck nor the extraction sees a resistor. Both are drawn here as the bar's pSD.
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
