# RVSS switch redrawn narrow, straps left at the old widths

This note belongs to attempt 5 of the note on read energy, which is not in
the product.

When the line driver's NMOS was halved (two fingers of 1.0 um) and the
predriver narrowed to 0.42 and 0.84 um, only the widths in
layout/rvss_switch.tcl were changed. Each device stayed centred on its old
row, so its edges moved in by half the change in width, while the poly block
between the devices and the supply, LIFT_B and RVSS straps stayed where the
wider devices had ended. The slice then failed both checks (signoff run of the slice on the working copy of attempt 5, 25 December
2026): the gates of XPD and the drains of the predriver no longer
reached the poly block and the LIFT_B contact, the source straps of XPI and
XNI ended short of their devices, and the poly and metal 1 spacing rules and
the local interconnect area rule failed where the old poly block, LIFT_B
contact and strap ends came close to the moved edges. The offset bench could
not start either, because its initial conditions name nets that the
extraction only has after LVS has matched them.

Fix: each narrowed device is placed so that the edge facing the poly block
keeps its old position (3.33 um for XPI, 4.34 um for XNI and XPD), and the
source straps and the RVSS vias follow the new centres. DRC and LVS of the
slice pass (a second signoff run of the slice on the same copy).
