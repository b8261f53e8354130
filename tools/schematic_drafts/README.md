# Schematic drafts

The first cut of each leaf schematic in cells/ was drafted with the scripts in this folder, which place
every device on a grid and connect its pins with net labels. The schematics in cells/ are the maintained
sources. They have been edited by hand since, so running a script again overwrites those edits, and the
build never runs them.

| Folder | Cells | Command, from this folder |
|---|---|---|
| osc | vco_cell, biasgen | `python3 gen_vco.py ../../../cells/vco_cell.sch` and `python3 gen_bias.py ../../../cells/biasgen.sch` |
| pump | pfd, pump | `python3 make_cells.py` |
| div | div2, divp, buffer | `python3 cells.py` |
