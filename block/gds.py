# Sampler GDS merge

import os
import sys

import klayout.db as db

# Read the arguments
if len(sys.argv) < 6:
    sys.exit("usage: gds.py TECH.lyt DESIGN.def TOP OUT.gds LEF... -- GDS...")
tech_file, def_file, top_name, out_file = sys.argv[1:5]
rest = sys.argv[5:]
if "--" not in rest:
    sys.exit("gds.py: no -- between the LEF and GDS lists")
lef_files, gds_files = rest[: rest.index("--")], rest[rest.index("--") + 1 :]

# Make LEF paths absolute, since the DEF reader takes them from the DEF's folder
lef_files = [os.path.abspath(path) for path in lef_files]
print(f"gds: {def_file} with {len(lef_files)} LEF and {len(gds_files)} GDS files")

# read the DEF with the kit's layer map
tech = db.Technology()
tech.load(tech_file)
options = tech.load_layout_options
options.lefdef_config.lef_files = lef_files
options.lefdef_config.read_lef_with_def = False
layout = db.Layout()
layout.read(def_file, options)
top = layout.cell(top_name)
if top is None:
    sys.exit(f"gds: {def_file} has no cell {top_name}")

# Empty every master that the DEF reader drew from LEF, keeping its vias
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
        cell.clear()

# fill the masters from the cells' GDS
for path in gds_files:
    print(f"gds: reading {path}")
    layout.read(path)

# Copy the top cell's tree alone into the written layout
merged = db.Layout()
merged.dbu = layout.dbu
merged.create_cell(top_name).copy_tree(top)

# refuse a master with no GDS
empty = sorted(cell.name for cell in merged.each_cell() if cell.is_empty())
if empty:
    sys.exit(f"gds: no GDS for {', '.join(empty)}")
merged.write(out_file)
print(f"gds: wrote {out_file} with {merged.cells()} cells")
