import glob
import os

import pya

# ARGUMENTS from klayout -rd. KLayout exits 0 on sys.exit, so errors are raised.
names = globals()
for name in ("def_file", "gds_dir", "tech_lef", "layer_map", "out"):
    if name not in names:
        raise RuntimeError(f"gds: -rd {name}=... is missing")

cells = pya.Layout()
for path in sorted(glob.glob(f"{gds_dir}/ovphi__*.gds")):
    cells.read(path)

options = pya.LoadLayoutOptions()
config = options.lefdef_config
# The reader takes relative paths from the DEF's folder
config.map_file = os.path.abspath(layer_map)
config.lef_files = [os.path.abspath(path) for path in [tech_lef] + sorted(glob.glob("lef/*.lef"))]
config.read_lef_with_def = False
config.macro_layouts = [cells]
layout = pya.Layout()
layout.read(def_file, options)

layout.write(os.path.abspath(out))
print(f"gds: {out} with {layout.top_cell().child_instances()} instances")
