# Read stack split in two

To cut the read bit line's junction, RA was moved next to the shared RBL
contact and drawn with the generator's usual contact distance. Its drain then
reaches 0.145 um instead of 0.34 um beyond its gate, but the two devices of
the stack ended 0.1 um apart (diff/tap.3), which also left the stack node
open.

Fix: the script paints the diffusion between RA and RD, so the stack is one
strip with a contact beside each device. The RBL junction of a cell fell from
0.143 to 0.061 um2 (half of the shared drain).
