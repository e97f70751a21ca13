# Stale start-up cell in the layout folder

Magic's `load` reads a cell from the current folder when a file of that name is there. An early version of `layout/hueptat_startup.tcl` saved every cell with `writeall`, so `hueptat_startup.mag` stayed in `build/layout`, and each later run loaded it and drew the new layout over the old one. The GDS then held both, and a DRC or LVS result said nothing about the script as written.

The script no longer saves cells, and `start_cell` in `layout/primitives.tcl` deletes the cell's `.mag` file before it loads the cell, so every run of every cell script starts from an empty cell. It leaves the other files in `build/layout` alone, because the core's script writes there too. After the change, the layout was rebuilt from an empty `build/layout` and checked again.
