# Kit cell loaded in place of the sense amplifier

The first run of layout/sense_amp.tcl wrote a GDS whose top cell was an SRAM
sense amplifier with bit lines named bl and br, 3.4 um wide, and none of the
drawn devices. The Magic start-up file of the PDK puts the kit's libraries on
the search path, and one of them holds a cell named sense_amp, so the load
command read that cell instead of opening an empty one. Every shape of the
script was then painted into the kit's cell, and writeall left it unsaved
because it is read-only.

Fix: start_block in layout/common.tcl cuts the search path to build/layout
before the load and deletes the block's previous file, so each block script
starts from an empty cell of its own.
