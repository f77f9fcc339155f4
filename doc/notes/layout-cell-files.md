# Cell files in build/layout

The first scripts saved each cell under a path, which renamed the cell after
the path and made tile.mag name its bitcells through "build/layout". Magic
took that path relative to the tile's own folder and could not read the
bitcells. Magic also reads the subcells of a placed cell only when they are
first needed, through the search path in force at that moment, so a script
that changes folder between placing the tile and extracting or writing it
loses the bitcells ("Cell bitcell couldn't be read").

With build/layout on the search path, load then found the previous run's
bitcell.mag, and the script drew the cell a second time over it. That file
had been rewritten by another session without its magscale line, with every
coordinate halved, so the two copies differed by 5 nm and the cell failed DRC
in some seventy places.

Fix: open_cell in layout/common.tcl deletes the cell's old file before it
loads the cell, keeps the working folder at the repository's root and puts
build/layout on the search path. write_cell saves the cell there under its
own name, so tile.mag names its bitcells without a path. A script that works
inside build/layout must stay there until its last cell is written, and
should save only its own cells, since a writeall also rewrites bitcell.mag
and tile.mag from its own session.
